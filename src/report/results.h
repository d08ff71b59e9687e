#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "calib/fit.h"

namespace wirco::report {

struct TypeResult {
    int type = 0;
    double measured_ps = 0.0;  // D_si
    double surface_ps = 0.0;
    double residual_ps = 0.0;
    double residual_pct = 0.0;
};

struct AxisSigma {
    double sigma = 0.0;      // x nominal
    double sigma_pct = 0.0;  // of the calibrated value
};

struct SpreadResult {
    std::string point;
    int samples = 0;
    int resamples = 0;
    AxisSigma c_si;
    AxisSigma r_si;
};

struct FlagResult {
    std::string kind;
    std::string message;
};

struct CalibrationResult {
    std::string measured;  // the measured CSV as the calibration was given it
    std::string measured_sha256;
    std::string samples;   // empty without samples
    double c_si = 0.0;     // x nominal
    double r_si = 0.0;     // x nominal
    std::vector<TypeResult> types;
    std::vector<FlagResult> flags;
    std::optional<SpreadResult> spread;
};

// Every missing or garbled field fails, naming source and the field.
CalibrationResult calibration_result_from_json(const std::string& text, const std::string& source);

// fits.json as the sweep writes it, one fit per type
std::vector<std::pair<int, calib::SurfaceFit>> fits_from_json(const std::string& text, const std::string& source);

}  // namespace wirco::report
