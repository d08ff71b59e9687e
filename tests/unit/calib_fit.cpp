#include <algorithm>
#include <cmath>
#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "calib/fit.h"
#include "common/error.h"

namespace wirco::calib {
namespace {

struct Coefficients {
    double k1 = 300.0;
    double k2 = 450.0;
    double k3 = -70.0;
    double k4 = 120.0;

    double period(double r_scale, double c_scale) const
    {
        return k1 * r_scale + k2 * c_scale + k3 * r_scale * c_scale + k4;
    }
};

// CORNERS AS (R, C)
std::vector<FitPoint> corner_points(const Coefficients& surface)
{
    const std::vector<FitPoint> corners = {
        {1.00, 1.00, 0.0, "nominal"}, {0.78, 1.17, 0.0, "Cmax"}, {1.22, 0.83, 0.0, "Cmin"},
        {1.25, 0.92, 0.0, "RCmax"},   {0.75, 1.08, 0.0, "RCmin"},
    };
    std::vector<FitPoint> points;
    for (FitPoint point : corners) {
        point.period_ps = surface.period(point.r_scale, point.c_scale);
        points.push_back(point);
    }
    return points;
}

void expect_error(const std::vector<FitPoint>& points, const std::string& fragment)
{
    try {
        fit_surface(points);
        ADD_FAILURE() << "no error, expected one containing '" << fragment << "'";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
    }
}

// EXACT SURFACE
TEST(CalibFit, RecoversExactBilinearSurface)
{
    const Coefficients surface;
    const SurfaceFit fit = fit_surface(corner_points(surface));

    EXPECT_NEAR(fit.k1_ps, surface.k1, 1e-9 * std::abs(surface.k1));
    EXPECT_NEAR(fit.k2_ps, surface.k2, 1e-9 * std::abs(surface.k2));
    EXPECT_NEAR(fit.k3_ps, surface.k3, 1e-9 * std::abs(surface.k3));
    EXPECT_NEAR(fit.k4_ps, surface.k4, 1e-9 * std::abs(surface.k4));

    ASSERT_EQ(fit.residuals.size(), 5u);
    for (const FitResidual& residual : fit.residuals) {
        EXPECT_NEAR(residual.residual_ps, 0.0, 1e-9) << residual.name;
        EXPECT_NEAR(residual.residual_pct, 0.0, 1e-9) << residual.name;
    }

    // a point no fit saw
    EXPECT_NEAR(fit.period_ps(0.60, 1.20), surface.period(0.60, 1.20), 1e-9 * surface.period(0.60, 1.20));
}

TEST(CalibFit, ResidualIsFittedMinusSimulated)
{
    std::vector<FitPoint> points = corner_points(Coefficients{});
    points[0].period_ps += 5.0;
    const SurfaceFit fit = fit_surface(points);

    // Raising one point leaves the surface below it, so its residual must be negative.
    const FitResidual& raised = fit.residuals[0];
    EXPECT_EQ(raised.name, "nominal");
    EXPECT_LT(raised.residual_ps, -0.1);
    for (const FitResidual& residual : fit.residuals) {
        EXPECT_DOUBLE_EQ(residual.fitted_ps, fit.period_ps(residual.r_scale, residual.c_scale));
        EXPECT_DOUBLE_EQ(residual.residual_ps, residual.fitted_ps - residual.simulated_ps);
        EXPECT_DOUBLE_EQ(residual.residual_pct, 100.0 * residual.residual_ps / residual.simulated_ps);
    }
}

// RANK AND CONDITION
TEST(CalibFit, PointsOnDiagonalAreRankDeficient)
{
    std::vector<FitPoint> points;
    for (double scale : {0.80, 0.90, 1.00, 1.10, 1.20})
        points.push_back({scale, scale, 500.0 + 100.0 * scale, fmt::format("diagonal_{}", scale)});
    expect_error(points, "rank deficient");
}

TEST(CalibFit, ThreePointsFail)
{
    std::vector<FitPoint> points = corner_points(Coefficients{});
    points.resize(3);
    expect_error(points, "at least 4 points");
}

TEST(CalibFit, ConditionNumberOfUnitGrid)
{
    // With columns reordered as (1, R, C, RC), the design matrix on R, C in {1, 2} is B kron B with
    // B = [1 1; 1 2]. B's singular values are phi^2 and phi^-2, so the condition number is phi^8.
    const std::vector<FitPoint> points = {
        {1.0, 1.0, 600.0, "a"}, {2.0, 1.0, 700.0, "b"}, {1.0, 2.0, 800.0, "c"}, {2.0, 2.0, 950.0, "d"}};
    const double expected = (47.0 + 21.0 * std::sqrt(5.0)) / 2.0;
    EXPECT_NEAR(fit_surface(points).condition_number, expected, 1e-12 * expected);
}

// GARBLED POINTS
TEST(CalibFit, BadPointsFail)
{
    const std::vector<FitPoint> good = corner_points(Coefficients{});

    auto not_finite = good;
    not_finite[2].period_ps = std::nan("");
    expect_error(not_finite, "'Cmin'");

    auto zero_period = good;
    zero_period[1].period_ps = 0.0;
    expect_error(zero_period, "'Cmax'");

    auto zero_scale = good;
    zero_scale[3].c_scale = 0.0;
    expect_error(zero_scale, "'RCmax'");

    auto duplicate = good;
    duplicate[4].name = "nominal";
    expect_error(duplicate, "appears twice");
}

// PER TYPE
std::vector<CornerPeriod> table_rows(int first_type, int last_type)
{
    std::vector<CornerPeriod> rows;
    for (int type = first_type; type <= last_type; ++type) {
        const Coefficients surface{100.0 * type, 150.0 * type, -20.0 * type, 50.0 * type};
        for (const FitPoint& point : corner_points(surface))
            rows.push_back({type, point.name, point.c_scale, point.r_scale, point.period_ps, 40, 12.0});
    }
    return rows;
}

TEST(CalibFit, FitsEveryTypeInAnyRowOrder)
{
    for (bool reversed : {false, true}) {
        std::vector<CornerPeriod> rows = table_rows(1, 4);
        if (reversed)
            std::reverse(rows.begin(), rows.end());
        const std::map<int, SurfaceFit> fits = fit_corner_periods(rows, {1, 2, 3, 4});
        ASSERT_EQ(fits.size(), 4u);
        for (const auto& [type, fit] : fits)
            EXPECT_NEAR(fit.k1_ps, 100.0 * type, 1e-9 * 100.0 * type) << "type " << type;
    }
}

TEST(CalibFit, MissingTypeFails)
{
    EXPECT_THROW(fit_corner_periods(table_rows(1, 3), {1, 2, 3, 4}), Error);

    std::vector<CornerPeriod> rows = table_rows(1, 4);
    rows.erase(rows.begin() + 5, rows.begin() + 7);  // type II keeps three corners
    try {
        fit_corner_periods(rows, {1, 2, 3, 4});
        ADD_FAILURE() << "no error for type II with three corners";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("type II"), std::string::npos) << error.what();
    }
}

}  // namespace
}  // namespace wirco::calib
