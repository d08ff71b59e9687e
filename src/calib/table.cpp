#include "calib/table.h"

#include <fmt/format.h>

#include "common/error.h"

namespace wirco::calib {

std::string_view trim_blanks(std::string_view text)
{
    const std::size_t first = text.find_first_not_of(" \t");
    if (first == std::string_view::npos)
        return {};
    return text.substr(first, text.find_last_not_of(" \t") - first + 1);
}

std::vector<std::string_view> split_fields(std::string_view line, bool trim)
{
    std::vector<std::string_view> fields;
    while (true) {
        const std::size_t comma = line.find(',');
        const std::string_view field = line.substr(0, comma);
        fields.push_back(trim ? trim_blanks(field) : field);
        if (comma == std::string_view::npos)
            return fields;
        line.remove_prefix(comma + 1);
    }
}

CommentedTable split_commented_table(std::string_view text, const std::string& source)
{
    // Spreadsheet tools often write one, and it would otherwise stick to the first column's name.
    if (text.starts_with("\xEF\xBB\xBF"))
        fail("{}: line 1: starts with a UTF-8 byte-order mark, which must be removed", source);

    CommentedTable table;
    for (int number = 1; !text.empty(); ++number) {
        const std::size_t newline = text.find('\n');
        std::string_view content = text.substr(0, newline);
        text.remove_prefix(newline == std::string_view::npos ? text.size() : newline + 1);
        if (content.ends_with('\r'))
            content.remove_suffix(1);
        TableLine line{number, fmt::format("{}: line {}", source, number), content};
        if (trim_blanks(content).empty())
            fail("{}: blank line", line.where);

        if (content.starts_with('#')) {
            if (table.header)
                fail("{}: '#' line after the header, comments may only stand before it", line.where);
            content.remove_prefix(content.starts_with("# ") ? 2 : 1);
            table.comments.emplace_back(content);
        } else if (!table.header) {
            table.header = std::move(line);
        } else {
            table.rows.push_back(std::move(line));
        }
    }
    return table;
}

}  // namespace wirco::calib
