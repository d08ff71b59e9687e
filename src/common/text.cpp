#include "common/text.h"

#include <atomic>
#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>

#include <unistd.h>

#include "common/error.h"

namespace wirco {

std::string read_text(const std::filesystem::path& path)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream || std::filesystem::is_directory(path))
        fail("cannot read {}", path.string());

    // The file's size is read in one piece, because a stream copy takes several times as long on the 12 MB kit
    // Liberty that every command reads. Whatever the file holds beyond that size is appended.
    std::error_code error;
    const auto size = std::filesystem::file_size(path, error);
    std::string text(error ? 0 : size, '\0');
    stream.read(text.data(), static_cast<std::streamsize>(text.size()));
    text.resize(static_cast<std::size_t>(stream.gcount()));
    if (stream.bad())
        fail("cannot read {}", path.string());
    stream.clear();
    std::stringstream rest;
    rest << stream.rdbuf();
    text += rest.str();
    return text;
}

void write_text(const std::filesystem::path& path, std::string_view text)
{
    if (path.has_parent_path())
        std::filesystem::create_directories(path.parent_path());
    // Unique per process and call, because worker processes and threads may share the folder.
    static std::atomic<unsigned> sequence{0};
    const auto temporary = path.string() + "." + std::to_string(::getpid()) + "." + std::to_string(sequence++) + ".tmp";
    {
        std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
        stream << text;
        stream.close();
        if (!stream) {
            std::error_code ignored;
            std::filesystem::remove(temporary, ignored);
            fail("cannot write {}", path.string());
        }
    }
    std::error_code error;
    std::filesystem::rename(temporary, path, error);
    if (error) {
        std::error_code ignored;
        std::filesystem::remove(temporary, ignored);
        fail("cannot write {}: {}", path.string(), error.message());
    }
}

std::string replace_all(std::string text, std::string_view from, std::string_view to)
{
    if (from.empty())
        return text;
    for (std::size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
    return text;
}

std::vector<std::string> words_of(std::string_view line)
{
    std::istringstream stream{std::string(line)};
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

std::optional<double> finite_number(std::string_view text)
{
    double value = 0.0;
    const char* end = text.data() + text.size();
    const auto [stop, status] = std::from_chars(text.data(), end, value);
    if (text.empty() || status != std::errc() || stop != end || !std::isfinite(value))
        return std::nullopt;
    return value;
}

std::optional<int> whole_number(std::string_view text)
{
    int value = 0;
    if (text.empty() || text.find_first_not_of("0123456789") != std::string_view::npos
        || std::from_chars(text.data(), text.data() + text.size(), value).ec != std::errc())
        return std::nullopt;
    return value;
}

double parse_number(const std::string& text, const std::string& where)
{
    // std::stod is not used, because it reads hexadecimal floats (0x1.37p+9) and skips leading blanks.
    double value = 0.0;
    const char* end = text.data() + text.size();
    const auto [stop, status] = std::from_chars(text.data(), end, value, std::chars_format::general);
    if (text.empty() || status != std::errc() || stop != end || !std::isfinite(value))
        fail("{}: '{}' is not a finite decimal number", where, text);
    return value;
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}  // namespace wirco
