#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <string_view>
#include <vector>

#include "calib/measured.h"
#include "calib/periods.h"
#include "calib/projection.h"
#include "calib/provenance.h"
#include "calib/samples.h"
#include "calib/spread.h"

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

// The measured CSV is written with four decimals, a rounding of at most 8.5e-8 of type I's 592 ps at the
// inside point. A period below 500 ps would need a wider match.
inline constexpr double median_match = 1e-7;  // relative

struct Calibration {
    std::string measured_path;  // as the provenance names it
    std::string measured_sha256;
    MeasuredFile measured;
    ProjectionRun projection;
    std::vector<Flag> flags;

    std::string samples_path;  // empty when no samples were given
    std::string samples_sha256;
    std::optional<ProjectionSpread> spread;
    Provenance provenance;
};

std::vector<Flag> calibration_flags(const MeasuredFile& measured, const Projection& point,
                                    const std::vector<CornerPeriod>& corner_periods);

// The measured periods in ps by type, as the projection takes them
std::map<int, double> measured_periods(const MeasuredFile& measured);

// Fails, naming the type and both values, when a measured period is not the median of that type's samples
// at the point, because a spread from samples that did not make the measured file would be taken as its own.
// Then fails when a row's samples column differs from the number of that type's samples at the point.
void check_sample_medians(const MeasuredFile& measured, const SamplesFile& samples, std::string_view point);

std::string calibration_json(const Calibration& calibration);
std::string calibration_markdown(const Calibration& calibration);

}  // namespace wirco::calib
