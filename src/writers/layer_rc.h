#pragma once

#include <string>
#include <vector>

#include "tech/lef.h"

namespace wirco::writers {

// set_layer_rc for every routing layer of the tech LEF at its minimum width, in kohm/um and pF/um, scaled
// by (c_scale, r_scale). provenance goes into the comment lines as it is given.
std::string layer_rc_tcl(const tech::TechLef& lef, double c_scale, double r_scale,
                         const std::vector<std::string>& provenance);

}  // namespace wirco::writers
