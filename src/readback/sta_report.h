#pragma once

#include <map>
#include <string>
#include <string_view>

namespace wirco::readback {

// Wire capacitance of every net in fF, from the output of sta/spef_nets.tcl: a units line, then
// report_net of each net between begin and end lines. A warning or error of OpenSTA, a net reported twice
// and any line that is not understood fail.
std::map<std::string, double> parse_net_report(std::string_view output, std::string_view source);

}  // namespace wirco::readback
