#pragma once

#include <map>
#include <string>
#include <vector>

#include "calib/fit.h"
#include "calib/points.h"
#include "calib/samples.h"
#include "calib/spread.h"

namespace wirco::calib {

inline constexpr double recovery_bound_pct = 3.0;  // each axis, abs(recovered / hidden - 1)
inline constexpr double margin_needed_sigma = 3.0;

struct StudyType {
    int type = 0;
    double nominal_ps = 0.0;  // engine run with nominal devices at the hidden point
    double median_ps = 0.0;
    double bias_pct = 0.0;    // median against the nominal-device period
    double sigma_ps = 0.0;    // of the samples, n - 1 divisor
    double sigma_pct = 0.0;   // of the median
    ProjectionGain gain;      // at the median point
};

struct StudyAxis {
    std::string name;  // C or R
    double hidden = 0.0;
    double model_pct = 0.0;          // recovery from the nominal-device periods
    double bias_pct = 0.0;           // what the median bias adds to it
    double deterministic_pct = 0.0;  // recovery from the nominal-device periods times one plus each bias
    double noise_pct = 0.0;          // bootstrap sigma of the recovered axis, of the hidden value
    double noise_from_gains_pct = 0.0;  // gains times 1.2533 sigma / sqrt(n) per type, added in quadrature
    double margin_sigma = 0.0;       // (bound - abs(deterministic)) / noise
    double recovered_pct = 0.0;      // from the committed medians, as the recovery bench finds them
    double difference_sigma = 0.0;   // (recovered - deterministic) / noise
};

struct StudyPoint {
    ScalePoint hidden;
    int samples = 0;
    std::vector<StudyType> types;
    StudyAxis c;
    StudyAxis r;
};

// True when the margin to the recovery bound is at least margin_needed_sigma noise sigmas.
bool margin_holds(const StudyAxis& axis);

StudyPoint study_point(const std::map<int, SurfaceFit>& fits, const std::vector<ScalePoint>& starts,
                       const ScalePoint& hidden, const std::map<int, double>& nominal_ps,
                       const PointSamples& samples, const std::map<int, double>& committed_ps);

}  // namespace wirco::calib
