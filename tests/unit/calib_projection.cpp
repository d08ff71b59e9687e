#include <cmath>
#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "support.h"
#include "surface_support.h"

#include "calib/fit.h"
#include "calib/projection.h"

namespace wirco::calib {
namespace {

using wirco::testing::corner_starts;
using wirco::testing::expect_error;
using wirco::testing::surface;

// Rounded from the corner sweep of types I to IV
const std::map<int, SurfaceFit> sweep_fits = {
    {1, surface(6.218, 196.696, 3.357, 380.226)},
    {2, surface(97.675, 1956.514, 292.630, 361.007)},
    {3, surface(43.1, 2038.6, 147.8, 377.1)},
    {4, surface(344.1, 5746.4, 2966.9, 289.4)},
};

std::map<int, double> periods_at(const std::map<int, SurfaceFit>& fits, double c_scale, double r_scale,
                                 double factor = 1.0)
{
    std::map<int, double> periods;
    for (const auto& [type, fit] : fits)
        periods[type] = fit.period_ps(r_scale, c_scale) * factor;
    return periods;
}

bool on_bound(const Projection& result, const std::string& axis, bool lower)
{
    for (const ActiveBound& bound : result.active_bounds)
        if (bound.axis == axis && bound.lower == lower)
            return true;
    return false;
}

// KNOWN MINIMA
TEST(Projection, RecoversKnownPointsFromEveryStart)
{
    for (const auto& [c_scale, r_scale] : std::vector<std::pair<double, double>>{
             {1.20, 0.60}, {1.03, 0.95}, {0.83, 1.22}, {0.25, 4.5}, {3.0, 0.3}}) {
        const auto measured = periods_at(sweep_fits, c_scale, r_scale);
        for (const ScalePoint& start : corner_starts) {
            const Projection result = project_from(sweep_fits, measured, start);
            EXPECT_NEAR(result.c_scale, c_scale, 1e-9) << start.name << " to C " << c_scale;
            EXPECT_NEAR(result.r_scale, r_scale, 1e-9) << start.name << " to R " << r_scale;
            EXPECT_TRUE(result.active_bounds.empty());
            EXPECT_LE(result.iterations, 20);
        }
    }
}

// Residuals of a few 1e-5, as the nominal-device periods leave them: near the minimum the cost's
// decrease falls below its rounding, and the solver must still converge from every start.
TEST(Projection, ConvergesWithSmallResidualsLeft)
{
    auto measured = periods_at(sweep_fits, 1.20, 0.60);
    const std::map<int, double> misses = {{1, -1.34e-5}, {2, 7.17e-5}, {3, -4.62e-5}, {4, -1.74e-5}};
    for (const auto& [type, miss] : misses)
        measured[type] *= 1 + miss;
    for (const ScalePoint& start : corner_starts) {
        const Projection result = project_from(sweep_fits, measured, start);
        EXPECT_NEAR(result.c_scale, 1.20, 1e-3) << start.name;
        EXPECT_NEAR(result.r_scale, 0.60, 2e-2) << start.name;
        EXPECT_GT(result.cost, 1e-10) << start.name;
    }
}

TEST(Projection, ReportsResidualsInPicosecondsAndPercent)
{
    auto measured = periods_at(sweep_fits, 1.20, 0.60);
    const Projection exact = project_from(sweep_fits, measured, corner_starts.front());
    for (const TypeResidual& residual : exact.residuals)
        EXPECT_NEAR(residual.residual_ps, 0.0, 1e-9);

    // Type I alone moved by 1 ps, with a slope too small to absorb it
    measured[1] += 1.0;
    const Projection moved = project_from(sweep_fits, measured, corner_starts.front());
    ASSERT_EQ(moved.residuals.size(), 4u);
    const TypeResidual& first = moved.residuals.front();
    EXPECT_EQ(first.type, 1);
    EXPECT_NEAR(first.residual_ps, first.surface_ps - first.measured_ps, 1e-12);
    EXPECT_NEAR(first.residual_pct, first.residual_ps / first.measured_ps * 100, 1e-12);
    EXPECT_LT(first.residual_ps, -0.5);
    EXPECT_GT(moved.condition_number, 1.0);
}

// HAND CALCULATION
// With k3 = 0 every surface is a plane, so the relative residual (k1 R + k2 C + k4 - D) / D is linear in
// (R, C), each row being u = (k1, k2) / D against v = 1 - k4 / D:
//   (10, 10, 0) at 20 ps: u = (0.5, 0.5),   v = 1
//   (10, 30, 0) at 40 ps: u = (0.25, 0.75), v = 1
//   (20, 10, 10) at 50 ps: u = (0.4, 0.2),  v = 0.8
// U'U = [0.4725 0.5175; 0.5175 0.8525], U'v = [1.07; 1.41], determinant 0.135,
// R = (1.07 * 0.8525 - 0.5175 * 1.41) / 0.135 = 0.1825 / 0.135 = 73 / 54,
// C = (0.4725 * 1.41 - 0.5175 * 1.07) / 0.135 = 0.1125 / 0.135 = 5 / 6.
TEST(Projection, PlanesMatchTheNormalEquationsWorkedByHand)
{
    const std::map<int, SurfaceFit> planes = {
        {1, surface(10, 10, 0, 0)}, {2, surface(10, 30, 0, 0)}, {3, surface(20, 10, 0, 10)}};
    const std::map<int, double> measured = {{1, 20.0}, {2, 40.0}, {3, 50.0}};
    const ProjectionRun run = project(planes, measured, corner_starts);
    EXPECT_NEAR(run.best.r_scale, 73.0 / 54.0, 1e-12);
    EXPECT_NEAR(run.best.c_scale, 5.0 / 6.0, 1e-12);

    // Residuals at the solution, worked the same way: U x - v
    const double r = 73.0 / 54.0;
    const double c = 5.0 / 6.0;
    const double expected_cost = std::pow(0.5 * r + 0.5 * c - 1, 2) + std::pow(0.25 * r + 0.75 * c - 1, 2) +
                                 std::pow(0.4 * r + 0.2 * c - 0.8, 2);
    EXPECT_NEAR(run.best.cost, expected_cost, 1e-15);
    EXPECT_GT(run.best.cost, 1e-3);
}

// CHOICE OF START
TEST(Projection, LeastCostKeepsTheLesserInBothOrders)
{
    Projection higher;
    higher.start = "Cmax";
    higher.cost = 2e-3;
    Projection lower;
    lower.start = "RCmin";
    lower.cost = 1e-3;
    EXPECT_EQ(least_cost({higher, lower}), 1u);
    EXPECT_EQ(least_cost({lower, higher}), 0u);
    EXPECT_EQ(least_cost({lower, lower}), 0u);
    expect_error([] { least_cost({}); }, {"no projection"});
}

TEST(Projection, RunKeepsEveryStartAndTheLeastCost)
{
    const ProjectionRun run = project(sweep_fits, periods_at(sweep_fits, 1.20, 0.60), corner_starts);
    ASSERT_EQ(run.starts.size(), corner_starts.size());
    for (std::size_t index = 0; index < corner_starts.size(); ++index) {
        EXPECT_EQ(run.starts[index].start, corner_starts[index].name);
        EXPECT_LE(run.best.cost, run.starts[index].cost);
    }
}

// BOUNDS
// Periods made at R = 0.10 lie past the lower R bound. On the bound R = 0.2 every residual is linear in C,
// r_t = (a_t + b_t C) / D_t with a_t = 0.2 k1 + k4 - D_t and b_t = k2 + 0.2 k3, so the least-squares C on the
// bound is -sum(a_t b_t / D_t^2) / sum(b_t^2 / D_t^2).
TEST(Projection, TargetPastTheRBoundEndsOnItAtTheOneDimensionalLeastSquares)
{
    const auto measured = periods_at(sweep_fits, 1.00, 0.10);
    double numerator = 0.0;
    double denominator = 0.0;
    for (const auto& [type, fit] : sweep_fits) {
        const double period = measured.at(type);
        const double a = 0.2 * fit.k1_ps + fit.k4_ps - period;
        const double b = fit.k2_ps + 0.2 * fit.k3_ps;
        numerator += a * b / (period * period);
        denominator += b * b / (period * period);
    }
    const double expected_c = -numerator / denominator;
    EXPECT_LT(expected_c, 0.99);

    std::vector<ScalePoint> starts = corner_starts;
    for (const double c_scale : {0.2, 0.5, 2.0, 5.0})
        starts.push_back({fmt::format("on the R bound at C {}", c_scale), c_scale, 0.2});
    for (const ScalePoint& start : starts) {
        const Projection result = project_from(sweep_fits, measured, start);
        EXPECT_EQ(result.r_scale, 0.2) << start.name;
        EXPECT_NEAR(result.c_scale, expected_c, 1e-9) << start.name;
        EXPECT_TRUE(on_bound(result, "r_si", true)) << start.name;
        EXPECT_EQ(result.active_bounds.size(), 1u) << start.name;
    }
}

TEST(Projection, TargetsFarBelowAndAboveStopOnABoxCorner)
{
    const ProjectionSettings settings;
    for (const ScalePoint& start : corner_starts) {
        const Projection below = project_from(sweep_fits, periods_at(sweep_fits, 1.0, 1.0, 1e-3), start, settings);
        EXPECT_EQ(below.r_scale, 0.2) << start.name;
        EXPECT_EQ(below.c_scale, 0.2) << start.name;
        EXPECT_TRUE(on_bound(below, "r_si", true) && on_bound(below, "c_si", true));
        EXPECT_LE(below.iterations, settings.iteration_limit);

        const Projection above = project_from(sweep_fits, periods_at(sweep_fits, 1.0, 1.0, 1e3), start, settings);
        EXPECT_EQ(above.r_scale, 5.0) << start.name;
        EXPECT_EQ(above.c_scale, 5.0) << start.name;
        EXPECT_TRUE(on_bound(above, "r_si", false) && on_bound(above, "c_si", false));
        EXPECT_LE(above.iterations, settings.iteration_limit);
    }
}

// The 1000 times wire capacitance of the planted fault: periods from surfaces whose C term is 1000 times
// too large, against the true surfaces, must end on the lower C bound with R on a bound too.
TEST(Projection, WireCapacitanceThousandTimesEndsOnTheLowerCorner)
{
    std::map<int, SurfaceFit> heavy;
    for (const auto& [type, fit] : sweep_fits)
        heavy[type] = surface(fit.k1_ps, fit.k2_ps * 1000, fit.k3_ps * 1000, fit.k4_ps);
    const ProjectionRun run = project(heavy, periods_at(sweep_fits, 1.20, 0.60), corner_starts);
    EXPECT_EQ(run.best.c_scale, 0.2);
    EXPECT_EQ(run.best.r_scale, 0.2);
    for (const Projection& start : run.starts)
        EXPECT_LE(start.iterations, ProjectionSettings{}.iteration_limit);
}

// LIMITS
TEST(Projection, IterationLimitOfOneFailsACaseThatNeedsMore)
{
    const auto measured = periods_at(sweep_fits, 1.20, 0.60);
    ProjectionSettings settings;
    const Projection free_run = project_from(sweep_fits, measured, corner_starts[3], settings);
    ASSERT_GT(free_run.iterations, 1);

    settings.iteration_limit = 1;
    expect_error([&] { project_from(sweep_fits, measured, corner_starts[3], settings); },
                 {"RCmax", "did not converge within 1 iterations"});

    settings.iteration_limit = free_run.iterations;
    EXPECT_EQ(project_from(sweep_fits, measured, corner_starts[3], settings).iterations, free_run.iterations);
    settings.iteration_limit = free_run.iterations - 1;
    expect_error([&] { project_from(sweep_fits, measured, corner_starts[3], settings); }, {"did not converge"});
}

TEST(Projection, BadInputsFail)
{
    const auto measured = periods_at(sweep_fits, 1.20, 0.60);
    expect_error([&] { project_from(sweep_fits, {{1, 586.5}}, corner_starts[0]); }, {"at least two types"});
    expect_error([&] { project_from({{1, sweep_fits.at(1)}}, measured, corner_starts[0]); }, {"II", "no surface fit"});

    auto bad = measured;
    bad[3] = std::nan("");
    expect_error([&] { project_from(sweep_fits, bad, corner_starts[0]); }, {"III", "positive and finite"});
    bad[3] = 0.0;
    expect_error([&] { project_from(sweep_fits, bad, corner_starts[0]); }, {"III", "positive and finite"});

    ProjectionSettings settings;
    settings.iteration_limit = 0;
    expect_error([&] { project_from(sweep_fits, measured, corner_starts[0], settings); }, {"at least 1"});
    expect_error([&] { project(sweep_fits, measured, {}); }, {"at least one start"});
}

}  // namespace
}  // namespace wirco::calib
