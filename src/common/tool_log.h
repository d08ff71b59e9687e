#pragma once

#include <optional>
#include <string>
#include <string_view>

namespace wirco {

// STEP LINES
// The bench scripts print a line "while ACTIVITY" (while reading SPEF PATH, while linking MODULE, ...) before
// each step, so that a tool's message can be tied to the input it was reading.
std::optional<std::string> step_of(std::string_view line);  // ACTIVITY, or nothing for another line

// The activity of the last step line before line number (from 1), or nothing when none comes before it
std::optional<std::string> step_before(std::string_view output, int number);

// " while ACTIVITY" of the step before line number, or an empty text when no step comes before it
std::string while_step(std::string_view output, int number);

// ERROR LINES
struct ToolLine {
    int number = 0;  // from 1
    std::string text;
};

// The first line that begins with "Error" or "[ERROR", which OpenSTA and OpenROAD print for an error
std::optional<ToolLine> first_error_line(std::string_view output);

}  // namespace wirco
