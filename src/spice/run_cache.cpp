#include "spice/run_cache.h"

#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>
#include <vector>


#include "common/error.h"
#include "common/text.h"

namespace wirco::spice {

namespace {

namespace fs = std::filesystem;

constexpr std::string_view entry_title = "wirco run cache 1";

bool valid_result(const MeterResult& result)
{
    return std::isfinite(result.period_s) && result.period_s > 0.0 && std::isfinite(result.spread_ppm) &&
           result.spread_ppm >= 0.0 && result.cycles > 0;
}

std::string body_text(const std::string& digest, const MeterResult& result)
{
    return fmt::format("{}\nkey {}\nperiod_s {:.17g}\ncycles {}\nspread_ppm {:.17g}\n", entry_title, digest,
                       result.period_s, result.cycles, result.spread_ppm);
}

std::vector<std::string_view> split_lines(std::string_view text)
{
    std::vector<std::string_view> lines;
    std::size_t begin = 0;
    while (begin < text.size()) {
        std::size_t end = text.find('\n', begin);
        if (end == std::string_view::npos)
            end = text.size();
        lines.push_back(text.substr(begin, end - begin));
        begin = end + 1;
    }
    return lines;
}

template <typename Number>
bool parse_field(std::string_view line, std::string_view name, Number& value)
{
    if (line.size() <= name.size() + 1 || line.substr(0, name.size()) != name || line[name.size()] != ' ')
        return false;
    const std::string_view digits = line.substr(name.size() + 1);
    const auto [end, error] = std::from_chars(digits.data(), digits.data() + digits.size(), value);
    return error == std::errc() && end == digits.data() + digits.size();
}

// Returns an empty reason for a sound entry.
std::string check_entry(std::string_view text, const std::string& digest, MeterResult& result)
{
    if (text.empty() || text.back() != '\n')
        return "entry does not end with a newline";

    const auto lines = split_lines(text);
    if (lines.size() != 7)
        return fmt::format("entry has {} lines, 7 expected", lines.size());
    if (lines[0] != entry_title)
        return "entry title is wrong";
    if (lines[1] != "key " + digest)
        return "entry belongs to another key";
    if (!parse_field(lines[2], "period_s", result.period_s) || !parse_field(lines[3], "cycles", result.cycles) ||
        !parse_field(lines[4], "spread_ppm", result.spread_ppm))
        return "entry has an unparsed field";
    if (lines[6] != "end")
        return "entry has no end marker";

    const std::size_t body_length = static_cast<std::size_t>(lines[5].data() - text.data());
    if (lines[5] != "sha256 " + sha256_hex(text.substr(0, body_length)))
        return "entry checksum does not match";
    if (!valid_result(result))
        return "entry holds an impossible result";
    return {};
}

}  // namespace

// KEY
void CacheKey::add(std::string_view name, std::string_view value)
{
    if (name.empty())
        fail("cache key field name is empty");
    for (char c : name)
        if (c == ' ' || c == '\t' || c == '\n' || c == '\r')
            fail("cache key field name '{}' holds white space", name);

    text_ += fmt::format("{} {}\n", name, value.size());
    text_ += value;
    text_ += '\n';
}

std::string CacheKey::digest() const
{
    if (text_.empty())
        fail("cache key has no fields");
    return sha256_hex(text_);
}

// CACHE
RunCache::RunCache(std::filesystem::path folder, Access access) : folder_(std::move(folder)), access_(access)
{
    std::error_code error;
    if (read_only()) {
        if (!fs::is_directory(folder_, error))
            fail("the run cache {} that is to be read does not exist or is not a folder", folder_.string());
        return;
    }
    fs::create_directories(folder_, error);
    if (error || !fs::is_directory(folder_))
        fail("cannot create run cache folder {}: {}", folder_.string(), error.message());
}

std::filesystem::path RunCache::entry_path(const CacheKey& key) const
{
    return folder_ / (key.digest() + ".run");
}

std::optional<MeterResult> RunCache::load(const CacheKey& key, std::string* discarded) const
{
    const std::string digest = key.digest();
    const fs::path path = folder_ / (digest + ".run");

    std::error_code error;
    const fs::file_status status = fs::symlink_status(path, error);
    if (status.type() == fs::file_type::not_found)
        return std::nullopt;
    if (error)
        fail("cannot inspect run cache entry {}: {}", path.string(), error.message());

    std::string reason;
    MeterResult result;
    std::ifstream stream(path, std::ios::binary);
    if (!fs::is_regular_file(path, error) || !stream) {
        reason = "entry is not a readable file";
    } else {
        std::ostringstream content;
        content << stream.rdbuf();
        if (stream.bad())
            reason = "read error";
        else
            reason = check_entry(content.str(), digest, result);
    }
    stream.close();
    if (reason.empty())
        return result;

    if (read_only()) {
        if (discarded != nullptr)
            *discarded = fmt::format("{}: {} (kept, because this cache is only read)", path.string(), reason);
        return std::nullopt;
    }
    fs::remove_all(path, error);
    if (error)
        fail("cannot delete bad run cache entry {} ({}): {}", path.string(), reason, error.message());
    if (discarded != nullptr)
        *discarded = fmt::format("{}: {}", path.string(), reason);
    return std::nullopt;
}

void RunCache::store(const CacheKey& key, const MeterResult& result) const
{
    if (read_only())
        fail("the run cache {} is only read, and a run may not be stored in it", folder_.string());
    if (!valid_result(result))
        fail("refusing to cache an impossible result (period {} s, {} cycles, spread {} ppm)", result.period_s,
             result.cycles, result.spread_ppm);

    const std::string digest = key.digest();
    const std::string body = body_text(digest, result);
    const std::string text = fmt::format("{}sha256 {}\nend\n", body, sha256_hex(body));

    write_text(folder_ / (digest + ".run"), text);
}

}  // namespace wirco::spice
