#pragma once

#include <filesystem>
#include <string>

#include "readback/spef_reader.h"
#include "writers/cut.h"

namespace wirco::readback {

// The written SPEF of a cut ring, as both benches of the SPEF read it: parse_spef, with a *DESIGN that names
// the ring's module and a *D_NET for exactly the ring's stage nets. A stage net without one would be timed
// with no wire at all.
SpefFile read_ring_spef(const std::filesystem::path& path, const writers::CutRing& ring);

// UNIT LINES
// A value more than twice or less than half the one expected is taken as a unit line that disagrees with
// the values, such as *C_UNIT 1 PF over values in fF.
inline constexpr double unit_suspect_factor = 2.0;
bool beyond_unit_factor(double ratio);

// Fails naming the unit line when net's resistance or capacitance is beyond the factor of the expected one.
void require_units_agree(const SpefFile& spef, const SpefNet& net, double expected_ohm, double expected_ff);

// "PATH:LINE *C_UNIT 1 FF and PATH:LINE *R_UNIT 1 OHM", for a message
std::string unit_lines(const SpefFile& spef);

}  // namespace wirco::readback
