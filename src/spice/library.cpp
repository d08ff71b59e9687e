#include "spice/library.h"

#include <fstream>
#include <sstream>

#include "common/error.h"
#include "common/text.h"

namespace wirco::spice {

namespace {

std::string unquote(const std::string& word)
{
    if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'') && word.back() == word.front())
        return word.substr(1, word.size() - 2);
    return word;
}

}  // namespace

std::string library_section(const std::filesystem::path& library, const std::string& section)
{
    std::ifstream stream(library);
    if (!stream)
        fail("cannot read the model library {}", library.string());
    const auto folder = std::filesystem::absolute(library).parent_path();

    std::string text;
    bool inside = false;
    bool closed = false;
    int number = 0;
    for (std::string line; std::getline(stream, line);) {
        ++number;
        std::istringstream words(line);
        std::string keyword;
        std::string name;
        words >> keyword >> name;
        keyword = lower(keyword);

        if (!inside) {
            if (keyword == ".lib" && lower(name) == lower(section) && !(words >> std::ws).good()) {
                if (closed)
                    fail("{}:{}: section {} is given twice", library.string(), number, section);
                inside = true;
            }
            continue;
        }
        if (keyword == ".endl") {
            inside = false;
            closed = true;
            continue;
        }
        if (keyword == ".lib")
            fail("{}:{}: a .lib line inside section {} is not followed", library.string(), number, section);
        if (keyword == ".include" || keyword == ".inc") {
            if (name.empty())
                fail("{}:{}: .include names no file", library.string(), number);
            std::filesystem::path file = unquote(name);
            if (file.is_relative())
                file = folder / file;
            if (!std::filesystem::is_regular_file(file))
                fail("{}:{}: {} does not exist", library.string(), number, file.string());
            text += ".include \"" + file.lexically_normal().string() + "\"\n";
            continue;
        }
        text += line + "\n";
    }
    if (inside)
        fail("{}: section {} has no .endl", library.string(), section);
    if (!closed)
        fail("{} has no section {}", library.string(), section);
    return text;
}

std::vector<IncludedFile> section_files(const std::filesystem::path& library, const std::string& section)
{
    return included_files_in_text(library_section(library, section), std::filesystem::absolute(library).parent_path());
}

}  // namespace wirco::spice
