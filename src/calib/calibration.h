#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "calib/measured.h"
#include "calib/periods.h"
#include "calib/projection.h"

namespace wirco::calib {

// A reason not to write models from this calibration
struct Flag {
    std::string kind;  // bound, residual or range
    int type = 0;      // 0 for a bound
    int line = 0;      // of the measured file, 0 for a bound
    std::string message;
};

inline constexpr double residual_flag_pct = 2.0;
inline constexpr double range_low = 0.5;   // times the type's shortest corner period
inline constexpr double range_high = 2.0;  // times the type's longest corner period

struct Calibration {
    std::string measured_path;
    std::string measured_sha256;
    MeasuredFile measured;
    ProjectionRun projection;
    std::vector<Flag> flags;
};

std::vector<Flag> calibration_flags(const MeasuredFile& measured, const Projection& point,
                                    const std::vector<CornerPeriod>& corner_periods);

// The measured periods in ps by type, as the projection takes them
std::map<int, double> measured_periods(const MeasuredFile& measured);

std::string calibration_json(const Calibration& calibration);
std::string calibration_markdown(const Calibration& calibration);

}  // namespace wirco::calib
