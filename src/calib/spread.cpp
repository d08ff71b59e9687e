#include "calib/spread.h"

#include "calib/periods.h"
#include "common/error.h"

namespace wirco::calib {

namespace {

constexpr double gain_step = 0.01;  // of one type's period

AxisSpread axis_spread(const Spread& spread, double calibrated)
{
    return {spread.sigma, spread.sigma / calibrated * 100, spread.low, spread.high};
}

}  // namespace

ProjectionSpread projection_spread(const std::map<int, SurfaceFit>& fits, const PointSamples& samples,
                                   const std::vector<ScalePoint>& starts, const Projection& calibrated,
                                   int resamples, std::uint64_t seed, const ProjectionSettings& settings)
{
    const std::size_t count = samples.samples.size();
    for (const auto& [type, periods] : samples.periods_ps)
        if (periods.size() != count)
            fail("point {}: type {} has {} periods for {} samples", samples.point, type_numeral(type),
                 periods.size(), count);

    const Statistic point_of = [&](const std::vector<std::size_t>& drawn) {
        std::map<int, double> medians;
        std::vector<double> periods(drawn.size());
        for (const auto& [type, all] : samples.periods_ps) {
            for (std::size_t index = 0; index < drawn.size(); ++index)
                periods[index] = all[drawn[index]];
            medians[type] = median(periods);
        }
        const Projection best = project(fits, medians, starts, settings).best;
        return std::vector<double>{best.r_scale, best.c_scale};
    };
    const std::vector<Spread> spreads = bootstrap(count, resamples, seed, point_of);

    ProjectionSpread result;
    result.point = samples.point;
    result.samples = static_cast<int>(count);
    result.resamples = resamples;
    result.seed = seed;
    result.r_si = axis_spread(spreads[0], calibrated.r_scale);
    result.c_si = axis_spread(spreads[1], calibrated.c_scale);
    return result;
}

std::vector<ProjectionGain> projection_gains(const std::map<int, SurfaceFit>& fits,
                                             const std::map<int, double>& measured_ps,
                                             const std::vector<ScalePoint>& starts,
                                             const ProjectionSettings& settings)
{
    const Projection base = project(fits, measured_ps, starts, settings).best;
    std::vector<ProjectionGain> gains;
    for (const auto& [type, period_ps] : measured_ps) {
        std::map<int, double> moved = measured_ps;
        moved[type] = period_ps * (1 + gain_step);
        const Projection point = project(fits, moved, starts, settings).best;
        gains.push_back(
            {type, (point.r_scale / base.r_scale - 1) / gain_step, (point.c_scale / base.c_scale - 1) / gain_step});
    }
    return gains;
}

}  // namespace wirco::calib
