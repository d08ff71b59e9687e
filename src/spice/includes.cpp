#include "spice/includes.h"

#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"
#include "common/text.h"
#include "spice/sha256.h"

namespace wirco::spice {

namespace {

namespace fs = std::filesystem;

struct Reference {
    std::string name;     // as written, quotes removed
    std::string section;  // lower case, empty for .include
    int line = 0;
};

struct ParsedFile {
    std::vector<Reference> references;
    std::set<std::string> sections;  // lower case
};

char lower_char(char c)
{
    return (c >= 'A' && c <= 'Z') ? static_cast<char>(c - 'A' + 'a') : c;
}

bool starts_with_nocase(std::string_view text, std::string_view prefix)
{
    if (text.size() < prefix.size())
        return false;
    for (std::size_t i = 0; i < prefix.size(); ++i)
        if (lower_char(text[i]) != prefix[i])
            return false;
    return true;
}

bool is_blank(char c)
{
    return c == ' ' || c == '\t';
}

// ngspice accepts a name in single or double quotes, which may then hold spaces.
std::vector<std::string> arguments(std::string_view line, const std::string& source, int number)
{
    std::size_t at = 0;
    while (at < line.size() && !is_blank(line[at]))
        ++at;

    std::vector<std::string> words;
    while (true) {
        while (at < line.size() && is_blank(line[at]))
            ++at;
        if (at == line.size())
            return words;

        const char first = line[at];
        if (first == '"' || first == '\'') {
            const std::size_t close = line.find(first, at + 1);
            if (close == std::string_view::npos)
                fail("{}:{}: unterminated quote in '{}'", source, number, line);
            words.emplace_back(line.substr(at + 1, close - at - 1));
            at = close + 1;
        } else {
            const std::size_t begin = at;
            while (at < line.size() && !is_blank(line[at]))
                ++at;
            words.emplace_back(line.substr(begin, at - begin));
        }
    }
}

ParsedFile parse(std::string_view text, const std::string& source)
{
    ParsedFile parsed;
    int number = 0;
    std::size_t begin = 0;
    while (begin <= text.size()) {
        std::size_t end = text.find('\n', begin);
        if (end == std::string_view::npos)
            end = text.size();
        std::string_view line = text.substr(begin, end - begin);
        begin = end + 1;
        ++number;

        while (!line.empty() && is_blank(line.front()))
            line.remove_prefix(1);
        while (!line.empty() && (line.back() == '\r' || is_blank(line.back())))
            line.remove_suffix(1);

        // ngspice matches both keywords as prefixes, so .inc and .library count as well
        if (starts_with_nocase(line, ".inc")) {
            const auto words = arguments(line, source, number);
            if (words.empty() || words.front().empty())
                fail("{}:{}: .include without a file name", source, number);
            parsed.references.push_back({words.front(), "", number});
        } else if (starts_with_nocase(line, ".lib")) {
            const auto words = arguments(line, source, number);
            if (words.empty() || words.front().empty())
                fail("{}:{}: .lib without a file or section name", source, number);
            if (words.size() == 1)
                parsed.sections.insert(lower(std::string(words.front())));
            else
                parsed.references.push_back({words[0], lower(std::string(words[1])), number});
        }
    }
    return parsed;
}

fs::path resolve(const Reference& reference, const fs::path& folder, const std::string& source)
{
    std::string name = reference.name;

    // A leading $NAME is taken from the environment, as ngspice does for $PDK_ROOT and the like.
    if (name.front() == '$') {
        const std::size_t slash = name.find('/');
        const std::string variable = name.substr(1, slash == std::string::npos ? std::string::npos : slash - 1);
        const char* value = std::getenv(variable.c_str());
        if (variable.empty() || value == nullptr || *value == '\0')
            fail("{}:{}: {} names environment variable '{}', which is not set", source, reference.line,
                 reference.name, variable);
        name = std::string(value) + (slash == std::string::npos ? std::string() : name.substr(slash));
    }

    fs::path path(name);
    if (path.is_relative())
        path = folder / path;

    std::error_code error;
    if (!fs::is_regular_file(path, error))
        fail("{}:{} includes {}, which does not exist or is not a file (looked for {})", source,
             reference.line, reference.name, path.string());
    const fs::path canonical = fs::canonical(path, error);
    if (error)
        fail("{}:{}: cannot resolve {}: {}", source, reference.line, path.string(), error.message());
    return canonical;
}

class Walker {
public:
    void follow(const std::vector<Reference>& references, const fs::path& folder, const std::string& source)
    {
        for (const Reference& reference : references) {
            const fs::path target = resolve(reference, folder, source);
            visit(target);
            if (!reference.section.empty() && sections_.at(target).count(reference.section) == 0)
                fail("{}:{}: library {} has no section '{}'", source, reference.line, target.string(),
                     reference.section);
        }
    }

    void visit(const fs::path& file)
    {
        if (sections_.count(file) != 0)
            return;

        const std::string text = read_text(file);
        ParsedFile parsed = parse(text, file.string());
        sections_.emplace(file, std::move(parsed.sections));
        files_.push_back({file, sha256_hex(text)});
        follow(parsed.references, file.parent_path(), file.string());
    }

    std::vector<IncludedFile> files() && { return std::move(files_); }

private:
    std::map<fs::path, std::set<std::string>> sections_;  // also the set of visited files
    std::vector<IncludedFile> files_;
};

}  // namespace

std::vector<IncludedFile> included_files(const std::filesystem::path& spice_file)
{
    std::error_code error;
    if (!fs::is_regular_file(spice_file, error))
        fail("SPICE file {} does not exist or is not a file", spice_file.string());
    const fs::path canonical = fs::canonical(spice_file, error);
    if (error)
        fail("cannot resolve SPICE file {}: {}", spice_file.string(), error.message());

    Walker walker;
    walker.visit(canonical);
    return std::move(walker).files();
}

std::vector<IncludedFile> included_files_in_text(std::string_view text, const std::filesystem::path& folder)
{
    const ParsedFile parsed = parse(text, "deck text");
    Walker walker;
    walker.follow(parsed.references, folder, "deck text");
    return std::move(walker).files();
}

std::string key_name(const std::filesystem::path& canonical, const std::vector<KeyFolder>& folders)
{
    for (const KeyFolder& entry : folders) {
        std::error_code error;
        const fs::path folder = fs::weakly_canonical(entry.folder, error);
        if (error || folder.empty())
            continue;
        const fs::path relative = canonical.lexically_relative(folder);
        if (!relative.empty() && *relative.begin() != ".." && relative != ".")
            return entry.label + "/" + relative.generic_string();
    }
    return canonical.generic_string();
}

std::string text_for_key(std::string_view text, const std::filesystem::path& folder,
                         const std::vector<KeyFolder>& folders)
{
    const ParsedFile parsed = parse(text, "deck text");
    std::map<int, const Reference*> by_line;
    for (const Reference& reference : parsed.references)
        by_line[reference.line] = &reference;

    std::string keyed;
    int number = 0;
    std::size_t begin = 0;
    while (begin <= text.size()) {
        std::size_t end = text.find('\n', begin);
        const bool last = end == std::string_view::npos;
        if (last)
            end = text.size();
        const std::string_view line = text.substr(begin, end - begin);
        begin = end + 1;
        ++number;

        const auto found = by_line.find(number);
        if (found == by_line.end()) {
            keyed += line;
        } else {
            const Reference& reference = *found->second;
            const std::size_t start = line.find_first_not_of(" \t");
            const std::string_view keyword = line.substr(start, line.find_first_of(" \t", start) - start);
            keyed += fmt::format("{} \"{}\"", lower(std::string(keyword)),
                                 key_name(resolve(reference, folder, "deck text"), folders));
            if (!reference.section.empty())
                keyed += " " + reference.section;
        }
        if (!last)
            keyed += '\n';
    }
    return keyed;
}

}  // namespace wirco::spice
