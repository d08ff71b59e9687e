#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <string_view>
#include <vector>

#include "calib/fit.h"
#include "calib/periods.h"
#include "calib/provenance.h"
#include "calib/points.h"
#include "report/hull.h"
#include "report/results.h"

namespace wirco::report {

// SETUP FROM THE PROJECT
struct ScribePair {
    double c_scale = 0.0;  // x nominal
    double r_scale = 0.0;  // x nominal
};

// Both options or neither. Fails naming the option when only one is given or a value is not a finite
// positive number.
std::optional<ScribePair> scribe_pair(const std::optional<std::string>& c_text,
                                      const std::optional<std::string>& r_text);

// The stage wire of one oscillator type
struct OscillatorWire {
    int type = 0;
    double length_um = 0.0;
    double width_um = 0.0;
};

// The layer's nominal per-um values at one width, from the tech LEF
struct WidthRc {
    double width_um = 0.0;
    double ohm_per_um = 0.0;
    double ff_per_um = 0.0;
};

struct FindingsSetup {
    std::vector<OscillatorWire> wires;  // one per calibrated type
    std::string layer;                  // the layer the scale factors apply to
    WidthRc minimum_width;              // the one value set_layer_rc carries
    std::vector<WidthRc> widths;        // every oscillator width
    std::optional<ScribePair> scribe;
    calib::Provenance provenance;
};

// FINDINGS
enum class CornerRole { none, max, min };

// Cmax and RCmax serve setup checks, Cmin and RCmin hold checks, and nominal neither. Fails on any other name.
CornerRole corner_role(std::string_view corner);
std::string_view role_name(CornerRole role);

struct CornerError {
    int type = 0;
    std::string corner;
    CornerRole role = CornerRole::none;
    double corner_ps = 0.0;
    double measured_ps = 0.0;
    double error_pct = 0.0;  // (D at corner - D_si) / D_si x 100
};

// A max corner is optimistic below silicon's period, a min corner above it, and nominal never.
bool optimistic(const CornerError& error);

// The optimistic error of largest size among the corners of the role, the first of equals in the given order
std::optional<CornerError> worst_optimistic(const std::vector<CornerError>& errors, CornerRole role);

struct LengthSlope {
    int from_type = 0;
    int to_type = 0;
    double from_um = 0.0;
    double to_um = 0.0;
    double slope_pct_per_mm = 0.0;
};

struct LongWireMargin {
    std::string corner;
    CornerRole role = CornerRole::none;
    int type = 0;  // the longest wire at the oscillators' least width
    double length_um = 0.0;
    double margin_pct = 0.0;  // that type's own signed period error
    bool optimistic = false;  // by the corner's role, as its period error
    std::vector<LengthSlope> slopes;  // between neighbouring lengths at that width only
};

// One margin per corner, in the order of the errors. Fails when a wire or an error it needs is missing.
std::vector<LongWireMargin> long_wire_margins(const std::vector<CornerError>& errors,
                                              const std::vector<OscillatorWire>& wires);

struct ScribeFinding {
    ScribePair pair;
    double distance = 0.0;  // from (C_si, R_si), x nominal
    double c_offset = 0.0;  // pair minus the calibrated point, x nominal
    double r_offset = 0.0;
    NearestCorners nearest;
};

struct Findings {
    CalibrationResult calibration;
    std::vector<calib::ScalePoint> corners;  // in the order of corner_periods.csv
    std::vector<CornerError> errors;         // type by type, corners in file order
    std::vector<std::pair<int, calib::SurfaceFit>> fits;
    FindingsSetup setup;

    // Left empty when the calibration raised a flag
    std::optional<NearestCorners> nearest;
    std::optional<HullVerdict> hull;
    std::vector<LongWireMargin> margins;
    std::optional<CornerError> worst_max;
    std::optional<CornerError> worst_min;
    std::optional<ScribeFinding> scribe;
    std::vector<std::string> verdict;
};

// The sources name the two files in messages.
Findings make_findings(const CalibrationResult& calibration, const std::vector<calib::CornerPeriod>& corner_periods,
                       const std::vector<std::pair<int, calib::SurfaceFit>>& fits, const FindingsSetup& setup,
                       const std::string& periods_source = "corner_periods.csv",
                       const std::string& fits_source = "fits.json");

std::string findings_markdown(const Findings& findings);
std::string findings_json(const Findings& findings);

// Reads calibration.json, corner_periods.csv and fits.json from folder and writes findings.md and
// findings.json there. Either file missing or garbled fails, naming it.
Findings write_findings(const std::filesystem::path& folder, const FindingsSetup& setup);

}  // namespace wirco::report
