#include <map>
#include <vector>

#include <gtest/gtest.h>

#include "support.h"
#include "surface_support.h"

#include "calib/bootstrap.h"
#include "calib/samples.h"
#include "calib/spread.h"

namespace wirco::calib {
namespace {

using wirco::testing::corner_starts;
using wirco::testing::expect_error;
using wirco::testing::ray_scales;
using wirco::testing::surface;

const std::map<int, SurfaceFit>& planes = wirco::testing::origin_planes;

// Fifteen samples on the ray through (C, R) = (1.2, 0.6), sample i at scale s_i from 0.93 to 1.07 in a mixed order,
// so that every type orders the samples alike and the median sample is s = 1.
PointSamples ray_samples(const std::map<int, SurfaceFit>& fits)
{
    PointSamples samples;
    samples.point = "outside";
    const std::vector<double> scales = ray_scales();
    for (std::size_t index = 0; index < scales.size(); ++index) {
        samples.samples.push_back(static_cast<int>(index));
        for (const auto& [type, fit] : fits)
            samples.periods_ps[type].push_back(fit.period_ps(0.6 * scales[index], 1.2 * scales[index]));
    }
    return samples;
}

// WHOLE SAMPLES
// On planes through the origin a resample's per-type medians all come from the same drawn sample, so the
// projection lands exactly on (1.2 m, 0.6 m) with m the median scale of the draw. The spread of each axis must
// then be the bootstrap spread of m times 1.2 or 0.6, drawn with the same seed. Types drawn apart would break it.
TEST(ProjectionSpread, WholeSamplesGiveTheMedianSpreadOnBothAxes)
{
    const PointSamples samples = ray_samples(planes);
    const Projection calibrated = project(planes, point_medians(samples), corner_starts).best;
    ASSERT_NEAR(calibrated.r_scale, 0.6, 1e-12);
    ASSERT_NEAR(calibrated.c_scale, 1.2, 1e-12);

    const std::vector<double> scales = ray_scales();
    const auto median_scale = [&](const std::vector<std::size_t>& drawn) {
        std::vector<double> picked;
        for (std::size_t index : drawn)
            picked.push_back(scales[index]);
        return std::vector<double>{median(picked)};
    };
    const Spread expected = bootstrap(scales.size(), bootstrap_resamples, bootstrap_seed, median_scale).front();
    ASSERT_GT(expected.sigma, 0.003);

    const ProjectionSpread spread = projection_spread(planes, samples, corner_starts, calibrated);
    EXPECT_EQ(spread.point, "outside");
    EXPECT_EQ(spread.samples, 15);
    EXPECT_EQ(spread.resamples, bootstrap_resamples);
    EXPECT_EQ(spread.seed, bootstrap_seed);

    EXPECT_NEAR(spread.r_si.sigma, 0.6 * expected.sigma, 1e-10);
    EXPECT_NEAR(spread.r_si.low, 0.6 * expected.low, 1e-10);
    EXPECT_NEAR(spread.r_si.high, 0.6 * expected.high, 1e-10);
    EXPECT_NEAR(spread.c_si.sigma, 1.2 * expected.sigma, 1e-10);
    EXPECT_NEAR(spread.c_si.low, 1.2 * expected.low, 1e-10);
    EXPECT_NEAR(spread.c_si.high, 1.2 * expected.high, 1e-10);

    // In percent of the calibrated point both axes read the spread of m itself
    EXPECT_NEAR(spread.r_si.sigma_pct, expected.sigma * 100, 1e-8);
    EXPECT_NEAR(spread.c_si.sigma_pct, expected.sigma * 100, 1e-8);
}

TEST(ProjectionSpread, AnotherSeedGivesAnotherSpread)
{
    const PointSamples samples = ray_samples(planes);
    const Projection calibrated = project(planes, point_medians(samples), corner_starts).best;
    const ProjectionSpread first = projection_spread(planes, samples, corner_starts, calibrated, 200, 7);
    const ProjectionSpread again = projection_spread(planes, samples, corner_starts, calibrated, 200, 7);
    const ProjectionSpread other = projection_spread(planes, samples, corner_starts, calibrated, 200, 8);
    EXPECT_EQ(first.r_si.sigma, again.r_si.sigma);
    EXPECT_EQ(first.c_si.high, again.c_si.high);
    EXPECT_NE(first.r_si.sigma, other.r_si.sigma);
    EXPECT_EQ(other.resamples, 200);
    EXPECT_EQ(other.seed, 8u);
}

// FAILURES
// Rounded from the corner sweep. From RCmax the projection needs more than one iteration, so a limit of one
// fails the first resample, and the spread must fail with it.
TEST(ProjectionSpread, ProjectionThatFailsInAResampleFailsTheSpread)
{
    const std::map<int, SurfaceFit> sweep_fits = {
        {1, surface(6.218, 196.696, 3.357, 380.226)},
        {2, surface(97.675, 1956.514, 292.630, 361.007)},
        {3, surface(43.1, 2038.6, 147.8, 377.1)},
        {4, surface(344.1, 5746.4, 2966.9, 289.4)},
    };
    const PointSamples samples = ray_samples(sweep_fits);
    const Projection calibrated = project(sweep_fits, point_medians(samples), corner_starts).best;

    ProjectionSettings settings;
    settings.iteration_limit = 1;
    expect_error(
        [&] {
            projection_spread(sweep_fits, samples, corner_starts, calibrated, bootstrap_resamples, bootstrap_seed,
                              settings);
        },
        {"bootstrap resample 1 of 1000", "did not converge within 1 iterations"});
}

TEST(ProjectionSpread, TypeWithTooFewPeriodsFails)
{
    PointSamples samples = ray_samples(planes);
    samples.periods_ps[3].pop_back();
    const Projection calibrated = project(planes, point_medians(ray_samples(planes)), corner_starts).best;
    expect_error([&] { projection_spread(planes, samples, corner_starts, calibrated); },
                 {"outside", "type III has 14 periods for 15 samples"});
}

// GAINS
// With k3 = 0 and two types the periods fix the point exactly: A (R, C) = D - k4 with
//   type I:  D = 100 R + 300 C + 200, 620 ps at (C, R) = (1.2, 0.6)
//   type II: D = 400 R + 200 C + 400, 880 ps there
// det A = 100 * 200 - 300 * 400 = -100000, so a period change d moves the point by A^-1 (d, 0) or A^-1 (0, d):
//   type I +1 % (6.2 ps):  dR = 200 * 6.2 / -100000 = -0.0124, dC = -400 * 6.2 / -100000 = +0.0248
//   type II +1 % (8.8 ps): dR = -300 * 8.8 / -100000 = +0.0264, dC = 100 * 8.8 / -100000 = -0.0088
// In percent of (R, C) = (0.6, 1.2): type I gives -2.0667 % and +2.0667 % (31 / 15 each), type II gives
// +4.4 % and -0.7333 % (-11 / 15). The surfaces are planes, so the 1 % finite difference is exact.
TEST(ProjectionGains, TwoPlanesMatchTheHandFiniteDifference)
{
    const std::map<int, SurfaceFit> two = {{1, surface(100, 300, 0, 200)}, {2, surface(400, 200, 0, 400)}};
    const std::map<int, double> measured = {{1, 620.0}, {2, 880.0}};
    ASSERT_NEAR(project(two, measured, corner_starts).best.r_scale, 0.6, 1e-12);

    const std::vector<ProjectionGain> gains = projection_gains(two, measured, corner_starts);
    ASSERT_EQ(gains.size(), 2u);
    EXPECT_EQ(gains[0].type, 1);
    EXPECT_NEAR(gains[0].r_pct, -31.0 / 15.0, 1e-8);
    EXPECT_NEAR(gains[0].c_pct, 31.0 / 15.0, 1e-8);
    EXPECT_EQ(gains[1].type, 2);
    EXPECT_NEAR(gains[1].r_pct, 4.4, 1e-8);
    EXPECT_NEAR(gains[1].c_pct, -11.0 / 15.0, 1e-8);
}

}  // namespace
}  // namespace wirco::calib
