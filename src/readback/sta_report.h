#pragma once

#include <map>
#include <string>
#include <string_view>

namespace wirco::readback {

// OpenSTA prints a net's capacitance as one value or as a range, min-max. It keeps capacitance in single
// precision, so the two ends of one wire's range can differ in the seventh digit.
struct CapacitanceRange {
    double min_ff = 0.0;
    double max_ff = 0.0;
};

// Wire capacitance of every net in fF, from the output of sta/spef_nets.tcl: a units line, then
// report_net of each net between begin and end lines. A warning or error of OpenSTA, a net reported twice,
// a range whose ends are out of order and any line that is not understood fail.
std::map<std::string, CapacitanceRange> parse_net_report(std::string_view output, std::string_view source);

// The end of the range farther from expected_ff in relative terms, the lower end on a tie
double farther_end(const CapacitanceRange& range, double expected_ff);

}  // namespace wirco::readback
