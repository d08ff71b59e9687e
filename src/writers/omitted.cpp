#include "writers/omitted.h"

#include <algorithm>
#include <sstream>

#include "common/error.h"
#include "common/text.h"

namespace wirco::writers {

std::vector<OmittedType> parse_omitted_types(std::string_view text, const std::string& source)
{
    std::vector<OmittedType> list;
    std::istringstream lines{std::string(text)};
    int number = 0;
    for (std::string line; std::getline(lines, line);) {
        ++number;
        const auto words = words_of(line);
        if (words.empty() || words.front().front() == '#')
            continue;

        const std::string& key = words.front();
        int type = 0;
        for (int candidate = 1; candidate <= 4; ++candidate)
            if (key == "spef-type" + std::to_string(candidate))
                type = candidate;
        if (type == 0)
            fail("{}:{}: '{}' is not spef-type1 to spef-type4", source, number, key);
        if (words.size() < 2)
            fail("{}:{}: {} is given without its measured error and reason", source, number, key);
        if (find_omitted(list, type) != nullptr)
            fail("{}:{}: {} is given twice", source, number, key);

        const std::size_t reason_at = line.find_first_not_of(" \t", line.find(key) + key.size());
        std::string reason = line.substr(reason_at);
        reason.erase(reason.find_last_not_of(" \t\r") + 1);
        list.push_back({type, reason});
    }
    return list;
}

std::vector<OmittedType> read_omitted_types(const std::filesystem::path& path)
{
    if (!std::filesystem::is_regular_file(path))
        fail("{} is missing, so it cannot tell which types the written models leave out", path.string());
    return parse_omitted_types(read_text(path), path.string());
}

const OmittedType* find_omitted(const std::vector<OmittedType>& list, int type)
{
    const auto found = std::ranges::find_if(list, [&](const OmittedType& entry) { return entry.type == type; });
    return found == list.end() ? nullptr : &*found;
}

}  // namespace wirco::writers
