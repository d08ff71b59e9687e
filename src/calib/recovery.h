#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "calib/points.h"

namespace wirco::calib {

// A hidden point against the point that a calibration of its stand-in recovered
struct Recovery {
    ScalePoint hidden;
    double c_si = 0.0;
    double r_si = 0.0;
    double c_error_pct = 0.0;        // abs(c_si / hidden C - 1), in percent
    double r_error_pct = 0.0;        // abs(r_si / hidden R - 1), in percent
    std::vector<std::string> flags;  // kind of every flag the calibration raised
};

// abs(recovered / hidden - 1) in percent
double recovery_error_pct(double recovered, double hidden);

// The recovered point of calibration.json text. The text must record expected_sha256 as the hash of its
// measured file, so that the result of another input is never read as this one's. source names the text in
// every error.
Recovery recovery_from_json(const std::string& json_text, const std::string& source,
                            const std::string& expected_sha256, const ScalePoint& hidden);

// The same, read from a calibration.json that must exist.
Recovery read_recovery(const std::filesystem::path& json_path, const std::string& expected_sha256,
                       const ScalePoint& hidden);

}  // namespace wirco::calib
