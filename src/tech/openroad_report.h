#pragma once

#include <string_view>
#include <vector>

#include "tech/lef.h"

namespace wirco::tech {

// OPENROAD REPORT
// Reads what sta/layer_rc_lef.tcl and sta/layer_rc_written.tcl print and returns the full-precision values
// in ohm/um and fF/um, after holding them to the three-digit report_layer_rc table. A warning or error line
// of OpenROAD fails with its own message, and so does any other line that is not known. Messages name source.
std::vector<LayerRc> parse_layer_rc_report(std::string_view output, std::string_view source);

}  // namespace wirco::tech
