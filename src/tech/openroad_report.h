#pragma once

#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

#include "tech/lef.h"

namespace wirco::tech {

// OPENROAD REPORT
// Reads what sta/layer_rc_lef.tcl and sta/layer_rc_written.tcl print and returns the full-precision values
// in ohm/um and fF/um, after holding them to the three-digit report_layer_rc table. A warning or error line
// of OpenROAD fails with its own message, and so does any other line that is not known. Messages name source.
std::vector<LayerRc> parse_layer_rc_report(std::string_view output, std::string_view source);

// WRITTEN LAYER RC
// The set_layer_rc lines of a written layer_rc.tcl, converted from kohm/um and pF/um to ohm/um and fF/um.
// Only comment lines, blank lines and lines of the form
//   set_layer_rc -layer NAME -resistance VALUE -capacitance VALUE
// are accepted, each value finite and positive.
std::vector<LayerRc> parse_layer_rc_script(std::string_view text, std::string_view source);

// The written layer_rc.tcl as both of its benches read it: parse_layer_rc_script, with every routing layer of
// the LEF exactly once. A layer left out would keep its LEF value in OpenROAD, as if the file had given it.
std::vector<LayerRc> read_layer_rc_file(const std::filesystem::path& path, const TechLef& lef);

// LAYER SET
// Fails, naming the layer and what, unless the set holds every one of the layers exactly once and no other.
void require_layers(const std::vector<LayerRc>& set, const std::vector<std::string>& layers, std::string_view what);

}  // namespace wirco::tech
