#pragma once

#include <string>
#include <string_view>
#include <vector>

namespace wirco::readback {

// One report_dcalc of a stage arc, kept as printed for the arc reader
struct StageArcReport {
    std::string from_pin;  // x1/B
    std::string to_pin;    // x1/Y
    std::string text;
    int first_line = 0;    // of the text in the output
};

// What sta/sta_ring.tcl prints, in ps and fF
struct RingReport {
    std::string delay_calculator;
    double load_rise_ff = 0.0;
    double load_fall_ff = 0.0;
    int slew_passes = 0;  // 0 for slews given to the Tcl
    double slew_rise_ps = 0.0;
    double slew_fall_ps = 0.0;
    double traversal_rise_ps = 0.0;  // ring_in rising, ring_out falling
    double traversal_fall_ps = 0.0;  // ring_in falling, ring_out rising
    std::vector<StageArcReport> arcs;
    std::vector<std::string> unannotated;            // drivers whose nets have no parasitics (ports too)
    std::vector<std::string> partially_annotated;    // drivers whose nets have parasitics to some loads only

    double ring_path_ps() const { return (traversal_rise_ps + traversal_fall_ps) / 2; }
};

// A warning or error of OpenSTA, a line that is not understood, a unit other than ns or pF, a missing or repeated
// part, and a number that is not finite fail, naming source and line, and the step of the script before it.
RingReport parse_ring_report(std::string_view output, const std::string& source);

// abs(ring path / half-period - 1) in %
double ring_path_error_pct(double ring_path_ps, double period_ps);

}  // namespace wirco::readback
