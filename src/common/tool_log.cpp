#include "common/tool_log.h"

#include <sstream>

namespace wirco {

namespace {

constexpr std::string_view step_mark = "while ";

}  // namespace

std::optional<std::string> step_of(std::string_view line)
{
    if (!line.starts_with(step_mark) || line.size() == step_mark.size())
        return std::nullopt;
    return std::string(line.substr(step_mark.size()));
}

std::optional<std::string> step_before(std::string_view output, int number)
{
    std::optional<std::string> step;
    std::istringstream stream{std::string(output)};
    int at = 0;
    for (std::string line; std::getline(stream, line) && ++at < number;)
        if (const auto found = step_of(line))
            step = found;
    return step;
}

std::string while_step(std::string_view output, int number)
{
    const std::optional<std::string> step = step_before(output, number);
    return step ? " while " + *step : std::string{};
}

std::optional<ToolLine> first_error_line(std::string_view output)
{
    std::istringstream stream{std::string(output)};
    int number = 0;
    for (std::string line; std::getline(stream, line);) {
        ++number;
        if (line.starts_with("Error") || line.starts_with("[ERROR"))
            return ToolLine{number, line};
    }
    return std::nullopt;
}

}  // namespace wirco
