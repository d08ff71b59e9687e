#pragma once

#include <string>

#include "spice/oscillator.h"

namespace wirco::writers {

// Structural Verilog of the cut oscillator with the kit's cell names, for OpenSTA
std::string cut_verilog(const spice::Oscillator& oscillator, const spice::CellLibrary& library);

}  // namespace wirco::writers
