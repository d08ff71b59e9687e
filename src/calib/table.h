#pragma once

#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace wirco::calib {

struct TableLine {
    int number = 0;     // from 1, comment lines counted
    std::string where;  // "source: line N", for messages
    std::string_view content;
};

struct CommentedTable {
    std::vector<std::string> comments;  // without the '#' and one blank after it
    std::optional<TableLine> header;
    std::vector<TableLine> rows;
};

// The lines of a CSV whose '#' comment lines may stand only before the header. A blank line and a
// comment after the header fail, naming the line, and so does a UTF-8 byte-order mark. The result points into text.
CommentedTable split_commented_table(std::string_view text, const std::string& source);

// The fields between commas, each stripped of blanks and tabs when trim is set
std::vector<std::string_view> split_fields(std::string_view line, bool trim);

std::string_view trim_blanks(std::string_view text);

}  // namespace wirco::calib
