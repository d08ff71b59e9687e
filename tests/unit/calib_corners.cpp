#include <algorithm>
#include <cmath>
#include <map>
#include <numeric>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "support.h"

#include "calib/corners.h"
#include "calib/fit.h"
#include "calib/projection.h"
#include "common/error.h"

namespace wirco::calib {
namespace {

using wirco::testing::expect_error;
using wirco::testing::TemporaryFolder;

const std::vector<Corner> committed = {
    {"nominal", 1.00, 1.00, "nominal"}, {"Cmax", 1.17, 0.78, "paper"},      {"Cmin", 0.83, 1.22, "mirrored"},
    {"RCmax", 0.92, 1.25, "thinnest"},  {"RCmin", 1.08, 0.75, "thickest"},
};

std::string spec_text(const std::vector<Corner>& corners)
{
    std::string text;
    for (const Corner& corner : corners)
        text += fmt::format("[[corner]]\nname = \"{}\"\nc_scale = {}\nr_scale = {}\nreason = \"{}\"\n\n", corner.name,
                            corner.c_scale, corner.r_scale, corner.reason);
    return text;
}

std::vector<Corner> moved(std::vector<Corner> corners, const std::string& name, double c_scale, double r_scale)
{
    for (Corner& corner : corners) {
        if (corner.name == name) {
            corner.c_scale = c_scale;
            corner.r_scale = r_scale;
        }
    }
    return corners;
}

std::vector<Corner> without(std::vector<Corner> corners, const std::string& name)
{
    std::erase_if(corners, [&](const Corner& corner) { return corner.name == name; });
    return corners;
}

std::vector<Corner> reversed(std::vector<Corner> corners)
{
    std::reverse(corners.begin(), corners.end());
    return corners;
}

double leverage_of(const std::vector<Corner>& corners, const std::string& name)
{
    const std::vector<double> leverages = corner_leverages(corners);
    for (std::size_t index = 0; index < corners.size(); ++index) {
        if (corners[index].name == name)
            return leverages[index];
    }
    throw std::logic_error("no corner " + name);
}

// R6: RCmin on the line through Cmin, nominal and Cmax
const std::vector<Corner> on_line = moved(committed, "RCmin", 1.085, 0.89);
const std::vector<Corner> all_on_line = moved(on_line, "RCmax", 0.915, 1.11);

// COMMITTED SPEC

TEST(CalibCorners, CommittedSpecLeveragesBelowLimit)
{
    const std::vector<Corner> corners = read_corner_spec(std::filesystem::path(WIRCO_SOURCE_DIR) /
                                                         "corners/sky130hd.toml");
    const std::vector<double> leverages = corner_leverages(corners);
    ASSERT_EQ(leverages.size(), 5u);

    std::map<std::string, double> by_name;
    for (std::size_t index = 0; index < corners.size(); ++index) {
        ::testing::Test::RecordProperty("leverage_" + corners[index].name, fmt::format("{:.9f}", leverages[index]));
        SCOPED_TRACE(fmt::format("{} leverage {:.9f}", corners[index].name, leverages[index]));
        EXPECT_GT(leverages[index], 0.0);
        EXPECT_LT(leverages[index], leverage_limit);
        by_name[corners[index].name] = leverages[index];
    }
    EXPECT_NEAR(std::accumulate(leverages.begin(), leverages.end(), 0.0), 4.0, 1e-12);

    // The spec is point-symmetric about nominal and so is the surface, so mirrored corners share a leverage.
    EXPECT_NEAR(by_name["Cmax"], by_name["Cmin"], 1e-12);
    EXPECT_NEAR(by_name["RCmax"], by_name["RCmin"], 1e-12);
}

// NAMES

TEST(CalibCorners, FourCornersNameTheMissingOne)
{
    const TemporaryFolder folder;
    for (const Corner& dropped : committed) {
        SCOPED_TRACE(dropped.name);
        const auto path = folder.write("four.toml", spec_text(without(committed, dropped.name)));
        expect_error([&] { read_corner_spec(path); }, {"four.toml", "'" + dropped.name + "' is missing"});
    }

    const auto three = folder.write("three.toml", spec_text(without(without(committed, "Cmin"), "RCmin")));
    expect_error([&] { read_corner_spec(three); }, {"three.toml", "'Cmin' and 'RCmin' are missing"});
}

TEST(CalibCorners, RepeatedNameFails)
{
    const TemporaryFolder folder;
    std::vector<Corner> six = committed;
    six.push_back({"Cmin", 0.90, 1.10, "again"});
    const auto path = folder.write("six.toml", spec_text(six));
    expect_error([&] { read_corner_spec(path); }, {"six.toml", "'Cmin'", "duplicate"});

    // five tables, one name twice: the repeat is named, not the corner it pushed out
    std::vector<Corner> five = committed;
    five[4].name = "RCmax";
    const auto renamed = folder.write("renamed.toml", spec_text(five));
    expect_error([&] { read_corner_spec(renamed); }, {"renamed.toml", "'RCmax'", "duplicate"});
}

TEST(CalibCorners, UnknownNameFails)
{
    const TemporaryFolder folder;
    for (const std::string name : {"RCtyp", "rcmin", "RCmin "}) {
        std::vector<Corner> corners = committed;
        corners[4].name = name;
        const auto path = folder.write("unknown.toml", spec_text(corners));
        expect_error([&] { read_corner_spec(path); }, {"unknown.toml", "'" + name + "'", "unknown corner name"});
    }
}

// POINTS

TEST(CalibCorners, TwoCornersAtOnePointNameBoth)
{
    const TemporaryFolder folder;
    const std::vector<Corner> onto_cmax = moved(committed, "RCmin", 1.17, 0.78);
    for (const auto& corners : {onto_cmax, reversed(onto_cmax)}) {
        const auto path = folder.write("onto_cmax.toml", spec_text(corners));
        expect_error([&] { read_corner_spec(path); }, {"onto_cmax.toml", "'Cmax'", "'RCmin'", "one point"});
    }

    // one axis apart is a distinct point
    const auto apart = folder.write("apart.toml", spec_text(moved(committed, "RCmin", 1.17, 0.75)));
    EXPECT_EQ(read_corner_spec(apart).size(), 5u);
}

TEST(CalibCorners, NominalOffOneFails)
{
    const TemporaryFolder folder;
    const double just_above = std::nextafter(1.0, 2.0);
    const double just_below = std::nextafter(1.0, 0.0);
    for (const auto& [c_scale, r_scale] : {std::pair{1.02, 1.0}, std::pair{1.0, 0.98}, std::pair{just_above, 1.0},
                                           std::pair{1.0, just_below}}) {
        SCOPED_TRACE(fmt::format("C {} R {}", c_scale, r_scale));
        const auto path = folder.write("nominal.toml", spec_text(moved(committed, "nominal", c_scale, r_scale)));
        expect_error([&] { read_corner_spec(path); }, {"nominal.toml", "'nominal'", "(1, 1)"});
    }

    const auto exact = folder.write("exact.toml", spec_text(moved(committed, "nominal", 1.000, 1)));
    EXPECT_EQ(read_corner_spec(exact).size(), 5u);
}

TEST(CalibCorners, FirstFaultInOrderIsNamed)
{
    const TemporaryFolder folder;

    // missing before one point
    const std::vector<Corner> missing = without(moved(committed, "RCmax", 1.17, 0.78), "RCmin");
    const auto missing_path = folder.write("missing.toml", spec_text(missing));
    expect_error([&] { read_corner_spec(missing_path); }, {"'RCmin' is missing"});

    // one point before nominal
    const std::vector<Corner> point = moved(moved(committed, "nominal", 1.1, 1.0), "RCmin", 1.17, 0.78);
    const auto point_path = folder.write("point.toml", spec_text(point));
    expect_error([&] { read_corner_spec(point_path); }, {"one point"});

    // nominal before leverage, with the other four on one line
    const std::vector<Corner> nominal = moved(all_on_line, "nominal", 1.0, 1.01);
    EXPECT_GT(leverage_of(nominal, "nominal"), leverage_limit);
    const auto nominal_path = folder.write("nominal.toml", spec_text(nominal));
    expect_error([&] { read_corner_spec(nominal_path); }, {"must sit at (1, 1)"});
}

// PROJECTION BOX

// The box's four corners, with nominal inside
const ProjectionSettings box;
const std::vector<Corner> box_corners = {{"nominal", 1.0, 1.0, "x"},
                                         {"Cmax", box.upper, box.lower, "x"},
                                         {"Cmin", box.lower, box.upper, "x"},
                                         {"RCmax", box.lower, box.lower, "x"},
                                         {"RCmin", box.upper, box.upper, "x"}};

std::string box_text()
{
    return fmt::format("outside the projection's box of {} to {} x nominal", box.lower, box.upper);
}

TEST(CalibCorners, ScaleTypedTenTimesTooLargeFails)
{
    const TemporaryFolder folder;
    const auto path = folder.write("slip.toml", spec_text(moved(committed, "Cmax", 11.7, 0.78)));
    expect_error([&] { read_corner_spec(path); }, {"slip.toml: corner 'Cmax': 'c_scale' is 11.7", box_text()});
}

TEST(CalibCorners, ScaleJustPastTheBoxFailsOnEitherKey)
{
    const TemporaryFolder folder;
    struct Case {
        std::string corner;
        double c_scale;
        double r_scale;
        std::string named;
    };
    for (const Case& item : {Case{"Cmin", 0.1999, box.upper, "'c_scale' is 0.1999"},
                             Case{"Cmax", 5.0001, box.lower, "'c_scale' is 5.0001"},
                             Case{"Cmax", box.upper, 0.1999, "'r_scale' is 0.1999"},
                             Case{"Cmin", box.lower, 5.0001, "'r_scale' is 5.0001"}}) {
        SCOPED_TRACE(item.named);
        const auto path = folder.write("past.toml", spec_text(moved(box_corners, item.corner, item.c_scale,
                                                                    item.r_scale)));
        expect_error([&] { read_corner_spec(path); },
                     {"past.toml: corner '" + item.corner + "': " + item.named, box_text()});
    }
}

TEST(CalibCorners, ScaleOnTheBoxEdgeIsRead)
{
    const TemporaryFolder folder;
    const auto path = folder.write("edge.toml", spec_text(box_corners));
    const std::vector<Corner> corners = read_corner_spec(path);
    ASSERT_EQ(corners.size(), 5u);
    EXPECT_EQ(corners[1].c_scale, 5.0);
    EXPECT_EQ(corners[1].r_scale, 0.2);
    EXPECT_EQ(corners[2].c_scale, 0.2);
    EXPECT_EQ(corners[2].r_scale, 5.0);
}

// LEVERAGE

TEST(CalibCorners, RCminOnLineThroughCminNominalCmaxNamesRCmax)
{
    EXPECT_NEAR(leverage_of(on_line, "RCmax"), 1.0, 1e-12);
    EXPECT_GT(leverage_of(on_line, "RCmax"), leverage_limit);

    // The worst corner is named in either file order.
    const TemporaryFolder folder;
    for (const auto& corners : {on_line, reversed(on_line)}) {
        const auto path = folder.write("r6.toml", spec_text(corners));
        expect_error([&] { read_corner_spec(path); },
                     {"r6.toml", "'RCmax' has leverage 1.000000000", "'nominal'", "'Cmax'", "'Cmin'", "'RCmin'"});
    }

    // RCmax's residual reads zero whatever its period, while the fit itself is well posed.
    std::vector<FitPoint> points;
    for (const Corner& corner : on_line)
        points.push_back({corner.r_scale, corner.c_scale, 600.0, corner.name});
    points[3].period_ps = 1400.0;
    const SurfaceFit fit = fit_surface(points);
    EXPECT_NEAR(fit.condition_number, 298.0, 1.0);
    EXPECT_EQ(fit.residuals[3].name, "RCmax");
    EXPECT_NEAR(fit.residuals[3].residual_ps, 0.0, 1e-9);
}

TEST(CalibCorners, LeverageJustPastLimitOnBothSides)
{
    // RCmin is moved off the R6 line along R. RCmax's leverage falls as the offset grows.
    const auto at_offset = [](double offset) { return moved(committed, "RCmin", 1.085, 0.89 + offset); };
    const auto leverage = [&](double offset) { return leverage_of(at_offset(offset), "RCmax"); };

    double low = 1e-6;
    double high = 1e-2;
    ASSERT_GT(leverage(low), leverage_limit);
    ASSERT_LT(leverage(high), leverage_limit);
    for (int step = 0; step < 200 && high - low > 1e-16; ++step) {
        const double middle = 0.5 * (low + high);
        if (leverage(middle) > leverage_limit)
            low = middle;
        else
            high = middle;
    }
    const double offset = 0.5 * (low + high);
    ::testing::Test::RecordProperty("offset_at_limit", fmt::format("{:.9g}", offset));
    SCOPED_TRACE(fmt::format("offset at the limit {:.9g}", offset));
    EXPECT_NEAR(leverage(offset), leverage_limit, 1e-12);

    const double inside = offset * 0.99;
    const double outside = offset * 1.01;
    EXPECT_GT(leverage(inside), leverage_limit);
    EXPECT_LT(leverage(outside), leverage_limit);

    const TemporaryFolder folder;
    const auto failing = folder.write("inside.toml", spec_text(at_offset(inside)));
    expect_error([&] { read_corner_spec(failing); }, {"inside.toml", "'RCmax' has leverage 0.99999"});
    const auto passing = folder.write("outside.toml", spec_text(at_offset(outside)));
    EXPECT_EQ(read_corner_spec(passing).size(), 5u);
}

TEST(CalibCorners, FiveOnOneCurveNameAll)
{
    const TemporaryFolder folder;
    const std::vector<Corner> hyperbola = {{"nominal", 1.0, 1.0, "x"},
                                           {"Cmax", 1.25, 0.8, "x"},
                                           {"Cmin", 0.8, 1.25, "x"},
                                           {"RCmax", 0.5, 2.0, "x"},
                                           {"RCmin", 2.0, 0.5, "x"}};
    for (const auto& corners : {all_on_line, hyperbola}) {
        EXPECT_THROW(corner_leverages(corners), Error);
        const auto path = folder.write("curve.toml", spec_text(corners));
        expect_error([&] { read_corner_spec(path); },
                     {"curve.toml", "'nominal', 'Cmax', 'Cmin', 'RCmax' and 'RCmin'", "rank deficient"});
    }
}

TEST(CalibCorners, LeveragesOfHandCaseInTwoOrders)
{
    // The corners of a square with C and R from 1 to 2, and one point inside at C 1.25, R 1.5. Its
    // bilinear weights w are 3/8 at C 1 and 1/8 at C 2, with sum of squares s = 5/16, so its leverage is
    // s / (1 + s) = 5/21 and a square corner's is 1 - w^2 / (1 + s).
    const std::vector<Corner> square = {{"a", 1.0, 1.0, "x"},
                                        {"b", 1.0, 2.0, "x"},
                                        {"c", 2.0, 1.0, "x"},
                                        {"d", 2.0, 2.0, "x"},
                                        {"inside", 1.25, 1.5, "x"}};
    const std::map<std::string, double> expected = {
        {"a", 25.0 / 28.0}, {"b", 25.0 / 28.0}, {"c", 83.0 / 84.0}, {"d", 83.0 / 84.0}, {"inside", 5.0 / 21.0}};
    const std::vector<Corner> shuffled = {square[2], square[4], square[0], square[3], square[1]};

    for (const auto& corners : {square, shuffled}) {
        const std::vector<double> leverages = corner_leverages(corners);
        ASSERT_EQ(leverages.size(), corners.size());
        for (std::size_t index = 0; index < corners.size(); ++index) {
            EXPECT_NEAR(leverages[index], expected.at(corners[index].name), 1e-12) << corners[index].name;
            EXPECT_GE(leverages[index], 0.0);
            EXPECT_LE(leverages[index], 1.0);
        }
        EXPECT_NEAR(std::accumulate(leverages.begin(), leverages.end(), 0.0), 4.0, 1e-12);
    }

    // Four corners leave no degree of freedom, and three are too few.
    for (const double leverage : corner_leverages(without(square, "inside")))
        EXPECT_NEAR(leverage, 1.0, 1e-12);
    EXPECT_THROW(corner_leverages(without(without(square, "inside"), "d")), Error);
}

}  // namespace
}  // namespace wirco::calib
