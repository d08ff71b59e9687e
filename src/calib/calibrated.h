#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace wirco::calib {

// The point of a calibration.json, as the recovery bench and the benches of the written models read it
struct CalibratedPoint {
    double c_si = 0.0;               // x nominal
    double r_si = 0.0;               // x nominal
    std::vector<std::string> flags;  // kind of every flag the calibration raised
    std::string measured;            // the measured CSV as the calibration was given it, empty when not recorded
    std::string measured_sha256;     // empty when the result records none
};

// Fails, naming source, on text that is not a calibration result, a scale that is missing, null, not a number
// or not a finite positive factor, and a missing flags list or a flag without its kind.
CalibratedPoint calibrated_point_from_json(const std::string& json_text, const std::string& source);

// The same, read from a calibration.json that must exist.
CalibratedPoint read_calibrated_point(const std::filesystem::path& json_path);

}  // namespace wirco::calib
