#include "readback/sta_report.h"

#include <cmath>
#include <optional>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"
#include "common/text.h"
#include "common/tool_log.h"

namespace wirco::readback {

namespace {

double ff_per(const std::string& unit)
{
    if (unit == "fF")
        return 1.0;
    if (unit == "pF")
        return 1e3;
    fail("OpenSTA prints capacitance in {}, which is not read", unit);
}

// "0.1015904993" or "0.1015904993-0.1015905067". A minus sign after the exponent's e belongs to the number.
std::optional<CapacitanceRange> capacitance_range(std::string_view text)
{
    for (std::size_t at = 1; at < text.size(); ++at) {
        if (text[at] != '-' || text[at - 1] == 'e' || text[at - 1] == 'E')
            continue;
        const auto low = finite_number(text.substr(0, at));
        const auto high = finite_number(text.substr(at + 1));
        if (!low || !high)
            return std::nullopt;
        return CapacitanceRange{*low, *high};
    }
    const auto value = finite_number(text);
    if (!value)
        return std::nullopt;
    return CapacitanceRange{*value, *value};
}

}  // namespace

double farther_end(const CapacitanceRange& range, double expected_ff)
{
    const double low = std::abs(range.min_ff / expected_ff - 1);
    const double high = std::abs(range.max_ff / expected_ff - 1);
    return high > low ? range.max_ff : range.min_ff;
}

std::map<std::string, CapacitanceRange> parse_net_report(std::string_view output, std::string_view source)
{
    static const std::regex number_range{R"([0-9.eE+-]+(-[0-9.eE+-]+)?)"};
    static const std::regex count_line{R"( Number of (drivers|loads|pins): [0-9]+)"};
    static const std::regex pin_line{
        R"( \S+ (input|output|bidirect|tristate|internal)( port| \(\S+\)( [0-9.eE+-]+(-[0-9.eE+-]+)?)?))"};

    std::optional<double> scale;
    std::optional<std::string> net;
    std::optional<CapacitanceRange> wire_ff;
    bool named = false;
    std::map<std::string, CapacitanceRange> result;
    std::string step;

    std::istringstream stream{std::string(output)};
    int number = 0;
    for (std::string line; std::getline(stream, line);) {
        ++number;
        const std::string where = fmt::format("{}:{}", source, number);
        if (line.starts_with("Warning") || line.starts_with("Error") || line.find("[WARNING") == 0 ||
            line.find("[ERROR") == 0)
            fail("{}: OpenSTA reports{}: {}", where, step.empty() ? "" : " while " + step, line);
        const auto garbled = [&] { fail("{}: line not understood: {}", where, line); };
        if (const std::optional<std::string> activity = step_of(line); activity && !net) {
            step = *activity;
            continue;
        }

        // OUTSIDE A NET
        if (!net) {
            if (line.starts_with("units ") && !scale) {
                scale = ff_per(line.substr(6));
            } else if (line.starts_with("begin report_net ") && scale) {
                net = line.substr(17);
                wire_ff.reset();
                named = false;
                if (result.contains(*net))
                    fail("{}: net {} is reported twice", where, *net);
            } else if (!line.empty()) {
                garbled();
            }
            continue;
        }

        // REPORT OF ONE NET
        if (line == "end report_net " + *net) {
            if (!named || !wire_ff)
                fail("{}: the report of net {} gives no {}", where, *net, named ? "wire capacitance" : "net name");
            result[*net] = *wire_ff;
            net.reset();
            continue;
        }
        const auto value_after = [&](std::string_view label) -> std::optional<std::string> {
            if (!line.starts_with(label))
                return std::nullopt;
            return line.substr(label.size());
        };
        if (line.empty() || line == "Driver pins" || line == "Load pins" || std::regex_match(line, count_line) ||
            std::regex_match(line, pin_line)) {
            continue;
        }
        if (line == "Net " + *net && !named) {
            named = true;
        } else if (const auto pin = value_after(" Pin capacitance: ")) {
            if (!std::regex_match(*pin, number_range))
                garbled();
        } else if (const auto total = value_after(" Total capacitance: ")) {
            if (!std::regex_match(*total, number_range))
                garbled();
        } else if (const auto wire = value_after(" Wire capacitance: ")) {
            const auto range = capacitance_range(*wire);
            if (!range || wire_ff)
                garbled();
            wire_ff = CapacitanceRange{range->min_ff * *scale, range->max_ff * *scale};
            if (wire_ff->min_ff > wire_ff->max_ff)
                fail("{}: the wire capacitance of net {} runs from {} fF down to {} fF", where, *net, wire_ff->min_ff,
                     wire_ff->max_ff);
        } else {
            garbled();
        }
    }

    if (!scale)
        fail("{}: OpenSTA's output gives no capacitance unit", source);
    if (net)
        fail("{}: the report of net {} has no end", source, *net);
    if (result.empty())
        fail("{}: OpenSTA reported no net", source);
    return result;
}

}  // namespace wirco::readback
