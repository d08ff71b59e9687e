#include <cmath>
#include <limits>
#include <map>
#include <vector>

#include <gtest/gtest.h>

#include "support.h"
#include "surface_support.h"

#include "calib/bootstrap.h"
#include "calib/study.h"

namespace wirco::calib {
namespace {

using wirco::testing::corner_starts;
using wirco::testing::expect_error;
using wirco::testing::ray_scales;

const std::map<int, SurfaceFit>& planes = wirco::testing::origin_planes;
const ScalePoint outside{"outside", 1.2, 0.6};

std::map<int, double> nominal_at(const ScalePoint& point)
{
    std::map<int, double> periods;
    for (const auto& [type, fit] : planes)
        periods[type] = fit.period_ps(point.r_scale, point.c_scale);
    return periods;
}

// Every sample is the nominal-device period times its scale times the common bias
PointSamples biased_samples(double bias)
{
    PointSamples samples;
    samples.point = outside.name;
    const std::vector<double> scales = ray_scales();
    for (std::size_t index = 0; index < scales.size(); ++index) {
        samples.samples.push_back(static_cast<int>(index));
        for (const auto& [type, period] : nominal_at(outside))
            samples.periods_ps[type].push_back(period * scales[index] * (1 + bias));
    }
    return samples;
}

StudyAxis axis_with_margin(double margin)
{
    StudyAxis axis;
    axis.margin_sigma = margin;
    return axis;
}

}  // namespace

// A +0.5 % median bias on every type moves both axes by +0.5 % on planes through the origin. The model part is
// zero, because the nominal-device periods lie on the surfaces, so the bias part is all of it.
TEST(OscillatorStudy, CommonBiasOnPlanesIsAllBiasPart)
{
    const PointSamples samples = biased_samples(0.005);
    const StudyPoint study = study_point(planes, corner_starts, outside, nominal_at(outside), samples,
                                         point_medians(samples));
    ASSERT_EQ(study.types.size(), 4u);
    for (const StudyType& type : study.types)
        EXPECT_NEAR(type.bias_pct, 0.5, 1e-9) << type.type;
    for (const StudyAxis* axis : {&study.c, &study.r}) {
        EXPECT_NEAR(axis->model_pct, 0.0, 1e-9) << axis->name;
        EXPECT_NEAR(axis->bias_pct, 0.5, 1e-9) << axis->name;
        EXPECT_NEAR(axis->deterministic_pct, 0.5, 1e-9) << axis->name;
        EXPECT_NEAR(axis->recovered_pct, 0.5, 1e-9) << axis->name;
        EXPECT_NEAR(axis->difference_sigma, 0.0, 1e-6) << axis->name;
    }
    EXPECT_DOUBLE_EQ(study.c.hidden, 1.2);
    EXPECT_DOUBLE_EQ(study.r.hidden, 0.6);
}

// Each resample lands on the ray at 1.005 times the drawn median scale, so the noise of either axis is
// 100 x 1.005 times the bootstrap sigma of the median scale, drawn with the same seed.
TEST(OscillatorStudy, NoiseIsTheBootstrapSigmaOfTheHiddenValue)
{
    const PointSamples samples = biased_samples(0.005);
    const StudyPoint study = study_point(planes, corner_starts, outside, nominal_at(outside), samples,
                                         point_medians(samples));

    const std::vector<double> scales = ray_scales();
    const auto median_scale = [&](const std::vector<std::size_t>& drawn) {
        std::vector<double> picked;
        for (std::size_t index : drawn)
            picked.push_back(scales[index]);
        return std::vector<double>{median(picked)};
    };
    const double sigma = bootstrap(scales.size(), bootstrap_resamples, bootstrap_seed, median_scale).front().sigma;
    EXPECT_NEAR(study.c.noise_pct / (100 * 1.005 * sigma), 1.0, 1e-9);
    EXPECT_NEAR(study.r.noise_pct / (100 * 1.005 * sigma), 1.0, 1e-9);
    EXPECT_NEAR(study.r.margin_sigma, (3.0 - 0.5) / study.r.noise_pct, 1e-9);
}

// A committed CSV off the prediction shows as a difference in noise sigmas, with its sign.
TEST(OscillatorStudy, RecoveredOffThePredictionIsCountedInSigmas)
{
    const PointSamples samples = biased_samples(0.005);
    std::map<int, double> committed = point_medians(samples);
    for (auto& [type, period] : committed)
        period *= 0.99;
    const StudyPoint study = study_point(planes, corner_starts, outside, nominal_at(outside), samples, committed);
    const double expected_pct = (1.005 * 0.99 - 1) * 100;  // -0.5050 %
    EXPECT_NEAR(study.c.recovered_pct, expected_pct, 1e-9);
    EXPECT_NEAR(study.c.difference_sigma, (expected_pct - 0.5) / study.c.noise_pct, 1e-6);
    EXPECT_LT(study.c.difference_sigma, 0.0);
}

// The second estimate of the noise: each type's median noise (1.2533 sigma / sqrt(n)) times its gain,
// added in quadrature.
TEST(OscillatorStudy, NoiseFromGainsAddsTheTypesInQuadrature)
{
    const PointSamples samples = biased_samples(0.0);
    const StudyPoint study = study_point(planes, corner_starts, outside, nominal_at(outside), samples,
                                         point_medians(samples));
    double sum = 0;
    for (const StudyType& type : study.types) {
        const double noise = type.gain.r_pct * 1.2533 * type.sigma_pct / std::sqrt(15.0);
        sum += noise * noise;
    }
    EXPECT_NEAR(study.r.noise_from_gains_pct, std::sqrt(sum), 1e-12);
    EXPECT_GT(study.r.noise_from_gains_pct, 0.0);

    // Fifteen scales 0.93 to 1.07 in steps of 0.01 have a sample sigma of 0.0447 (n - 1 divisor)
    EXPECT_NEAR(study.types.front().sigma_pct, 100 * std::sqrt(0.0001 * 280 / 14.0), 1e-9);
}

TEST(OscillatorStudy, MarginLimitFromBothSides)
{
    EXPECT_FALSE(margin_holds(axis_with_margin(2.999)));
    EXPECT_TRUE(margin_holds(axis_with_margin(3.0)));
    EXPECT_TRUE(margin_holds(axis_with_margin(3.001)));
    EXPECT_FALSE(margin_holds(axis_with_margin(std::numeric_limits<double>::quiet_NaN())));
    EXPECT_FALSE(margin_holds(axis_with_margin(-1.0)));
}

TEST(OscillatorStudy, MissingNominalPeriodFails)
{
    const PointSamples samples = biased_samples(0.0);
    std::map<int, double> nominal = nominal_at(outside);
    nominal.erase(3);
    expect_error([&] { study_point(planes, corner_starts, outside, nominal, samples, point_medians(samples)); },
                 {"point outside", "type III", "no nominal-device period"});

    const ScalePoint flat{"flat", 0.0, 0.6};
    expect_error([&] { study_point(planes, corner_starts, flat, nominal_at(outside), samples, point_medians(samples)); },
                 {"flat", "positive"});
}

}  // namespace wirco::calib
