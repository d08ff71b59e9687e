#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "calib/bootstrap.h"
#include "calib/fit.h"
#include "calib/points.h"
#include "calib/projection.h"
#include "calib/samples.h"

namespace wirco::calib {

struct AxisSpread {
    double sigma = 0.0;      // x nominal
    double sigma_pct = 0.0;  // of the calibrated value
    double low = 0.0;        // 2.5 % percentile, x nominal
    double high = 0.0;       // 97.5 % percentile, x nominal
};

struct ProjectionSpread {
    std::string point;
    int samples = 0;
    int resamples = 0;
    std::uint64_t seed = 0;
    AxisSpread r_si;
    AxisSpread c_si;
};

// Bootstrap over whole samples: every resample's per-type medians are projected from the starts, and
// the least cost is kept. A projection that fails fails the spread.
ProjectionSpread projection_spread(const std::map<int, SurfaceFit>& fits, const PointSamples& samples,
                                   const std::vector<ScalePoint>& starts, const Projection& calibrated,
                                   int resamples = bootstrap_resamples, std::uint64_t seed = bootstrap_seed,
                                   const ProjectionSettings& settings = {});

// Percent of R_si and C_si per 1 % of one type's period, the others unchanged
struct ProjectionGain {
    int type = 0;
    double r_pct = 0.0;
    double c_pct = 0.0;
};

std::vector<ProjectionGain> projection_gains(const std::map<int, SurfaceFit>& fits,
                                             const std::map<int, double>& measured_ps,
                                             const std::vector<ScalePoint>& starts,
                                             const ProjectionSettings& settings = {});

}  // namespace wirco::calib
