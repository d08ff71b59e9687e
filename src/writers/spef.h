#pragma once

#include <string>
#include <vector>

#include "spice/oscillator.h"

namespace wirco::writers {

struct SpefHeader {
    std::string date;     // *DATE
    std::string version;  // *VERSION
    std::vector<std::string> comments;  // lines after the header, on where the values came from
};

// IEEE 1481 SPEF of the cut oscillator, in OHM and FF, with every stage wire's pi sections at
// (c_scale, r_scale) times their nominal values.
std::string spef_text(const spice::Oscillator& oscillator, const spice::CellLibrary& library, double c_scale,
                      double r_scale, const SpefHeader& header);

}  // namespace wirco::writers
