#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "support.h"

#include "calib/points.h"
#include "report/hull.h"

namespace wirco::report {
namespace {

using wirco::testing::expect_error;

constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();
constexpr double infinite = std::numeric_limits<double>::infinity();

std::vector<calib::ScalePoint> sky130_corners()
{
    return {
        {"nominal", 1.00, 1.00},
        {"Cmax", 1.17, 0.78},
        {"Cmin", 0.83, 1.22},
        {"RCmax", 0.92, 1.25},
        {"RCmin", 1.08, 0.75},
    };
}

calib::ScalePoint corner(const std::string& name)
{
    for (const calib::ScalePoint& point : sky130_corners())
        if (point.name == name)
            return point;
    throw std::logic_error("no corner " + name);
}

// Counter-clockwise in (C, R), from Cmin
std::vector<HullEdge> hull_edges()
{
    return {{"Cmin", "RCmin"}, {"RCmin", "Cmax"}, {"Cmax", "RCmax"}, {"RCmax", "Cmin"}};
}

std::vector<std::string> names_of(const std::vector<calib::ScalePoint>& points)
{
    std::vector<std::string> names;
    for (const calib::ScalePoint& point : points)
        names.push_back(point.name);
    return names;
}

// HULL ORDER
TEST(ReportHull, HullRunsFromCminAndDropsNominal)
{
    std::vector<calib::ScalePoint> reversed = sky130_corners();
    std::reverse(reversed.begin(), reversed.end());
    const std::vector<calib::ScalePoint> shuffled = {
        corner("RCmax"), corner("nominal"), corner("RCmin"), corner("Cmin"), corner("Cmax")};

    for (const auto& corners : {sky130_corners(), reversed, shuffled}) {
        const std::vector<calib::ScalePoint> hull = corner_hull(corners);
        EXPECT_EQ(names_of(hull), (std::vector<std::string>{"Cmin", "RCmin", "Cmax", "RCmax"}));
        ASSERT_EQ(hull.size(), 4u);
        EXPECT_EQ(hull[2].c_scale, 1.17);
        EXPECT_EQ(hull[2].r_scale, 0.78);
    }
}

TEST(ReportHull, PlaceNames)
{
    EXPECT_EQ(place_name(HullPlace::inside), "inside");
    EXPECT_EQ(place_name(HullPlace::boundary), "on the boundary");
    EXPECT_EQ(place_name(HullPlace::outside), "outside");
}

// BOUNDARY BAND
TEST(ReportHull, VerticesAndMidpointsAreOnTheBoundary)
{
    for (const HullEdge& edge : hull_edges()) {
        SCOPED_TRACE(edge.from + " to " + edge.to);
        const calib::ScalePoint from = corner(edge.from);
        const calib::ScalePoint to = corner(edge.to);

        const HullVerdict vertex = place_in_hull(sky130_corners(), from.c_scale, from.r_scale);
        EXPECT_EQ(vertex.place, HullPlace::boundary) << place_name(vertex.place);
        EXPECT_NEAR(vertex.distance, 0.0, 1e-12);
        EXPECT_EQ(vertex.nearest_vertex, edge.from);

        const HullVerdict midpoint = place_in_hull(
            sky130_corners(), (from.c_scale + to.c_scale) / 2, (from.r_scale + to.r_scale) / 2);
        EXPECT_EQ(midpoint.place, HullPlace::boundary) << place_name(midpoint.place);
        EXPECT_NEAR(midpoint.distance, 0.0, 1e-12);
        EXPECT_EQ(midpoint.nearest_edge.from, edge.from);
        EXPECT_EQ(midpoint.nearest_edge.to, edge.to);
        EXPECT_EQ(midpoint.nearest_vertex, "");
    }
}

// Offsets run along the outward normal (dR, -dC) / length, so a negative offset is inside.
TEST(ReportHull, OffsetsFromEachMidpointFollowTheBand)
{
    struct Offset {
        double along_normal;
        HullPlace place;
    };
    const std::vector<Offset> offsets = {
        {-0.0015, HullPlace::inside},
        {-0.0005, HullPlace::boundary},
        {0.0005, HullPlace::boundary},
        {0.0015, HullPlace::outside},
    };

    for (const HullEdge& edge : hull_edges()) {
        const calib::ScalePoint from = corner(edge.from);
        const calib::ScalePoint to = corner(edge.to);
        const double delta_c = to.c_scale - from.c_scale;
        const double delta_r = to.r_scale - from.r_scale;
        const double length = std::hypot(delta_c, delta_r);
        const double middle_c = (from.c_scale + to.c_scale) / 2;
        const double middle_r = (from.r_scale + to.r_scale) / 2;

        for (const Offset& offset : offsets) {
            SCOPED_TRACE(edge.from + " to " + edge.to + ", offset " + std::to_string(offset.along_normal));
            const HullVerdict verdict =
                place_in_hull(sky130_corners(), middle_c + offset.along_normal * delta_r / length,
                              middle_r - offset.along_normal * delta_c / length);
            EXPECT_EQ(verdict.place, offset.place) << place_name(verdict.place);
            EXPECT_NEAR(verdict.distance, std::abs(offset.along_normal), 1e-9);
            EXPECT_EQ(verdict.nearest_edge.from, edge.from);
            EXPECT_EQ(verdict.nearest_edge.to, edge.to);
            EXPECT_EQ(verdict.nearest_vertex, "");
        }
    }
}

// HAND CALCULATION
// Calibrated point (1.20, 0.60) against edge RCmin (1.08, 0.75) to Cmax (1.17, 0.78):
//   d = (0.09, 0.03), |d|^2 = 0.0090, point - RCmin = (0.12, -0.15)
//   t = (0.12 x 0.09 - 0.15 x 0.03) / 0.0090 = 0.0063 / 0.0090 = 0.7, foot (1.143, 0.771)
//   distance = hypot(0.057, 0.171) = sqrt(0.003249 + 0.029241) = sqrt(0.032490) = 0.180250
//   cross = 0.09 x -0.15 - 0.03 x 0.12 = -0.0171, right of a counter-clockwise edge, so outside
// The neighbouring edges reach it only at their corners, RCmin at sqrt(0.0369) = 0.192094
// and Cmax at sqrt(0.0333) = 0.182483.
TEST(ReportHull, CalibratedPointIsOutsideBeyondTheShortEdge)
{
    const HullVerdict verdict = place_in_hull(sky130_corners(), 1.20, 0.60);
    EXPECT_EQ(verdict.place, HullPlace::outside) << place_name(verdict.place);
    EXPECT_NEAR(verdict.distance, 0.180250, 1e-6);
    EXPECT_EQ(verdict.nearest_edge.from, "RCmin");
    EXPECT_EQ(verdict.nearest_edge.to, "Cmax");
    EXPECT_EQ(verdict.nearest_vertex, "");

    std::vector<calib::ScalePoint> reversed = sky130_corners();
    std::reverse(reversed.begin(), reversed.end());
    EXPECT_NEAR(place_in_hull(reversed, 1.20, 0.60).distance, verdict.distance, 1e-12);
}

// Stand-in point (1.03, 0.95) against edge Cmax (1.17, 0.78) to RCmax (0.92, 1.25):
//   d = (-0.25, 0.47), |d| = sqrt(0.2834) = 0.532353, point - Cmax = (-0.14, 0.17)
//   cross = -0.25 x 0.17 - 0.47 x -0.14 = -0.0425 + 0.0658 = 0.0233, left of the edge, so inside
//   distance = 0.0233 / 0.532353 = 0.043768, foot at t = 0.1149 / 0.2834 = 0.405
// The other edges are further: Cmin to RCmin 0.0265 / 0.532353 = 0.049779, RCmin to Cmax
// 0.0195 / 0.094868 = 0.205548, and RCmax to Cmin only at RCmax, hypot(0.11, 0.30) = 0.319531.
TEST(ReportHull, StandInPointIsInsideNearTheLongEdge)
{
    const HullVerdict verdict = place_in_hull(sky130_corners(), 1.03, 0.95);
    EXPECT_EQ(verdict.place, HullPlace::inside) << place_name(verdict.place);
    EXPECT_NEAR(verdict.distance, 0.043768, 1e-6);
    EXPECT_EQ(verdict.nearest_edge.from, "Cmax");
    EXPECT_EQ(verdict.nearest_edge.to, "RCmax");
    EXPECT_EQ(verdict.nearest_vertex, "");
}

// Beyond Cmax both edges at Cmax clamp to the corner, so either may be named.
TEST(ReportHull, PointBeyondAVertexNamesThatVertex)
{
    const HullVerdict verdict = place_in_hull(sky130_corners(), 1.25, 0.70);
    EXPECT_EQ(verdict.place, HullPlace::outside) << place_name(verdict.place);
    EXPECT_NEAR(verdict.distance, std::hypot(0.08, 0.08), 1e-9);
    EXPECT_EQ(verdict.nearest_vertex, "Cmax");
    EXPECT_TRUE(verdict.nearest_edge.from == "Cmax" || verdict.nearest_edge.to == "Cmax")
        << verdict.nearest_edge.from << " to " << verdict.nearest_edge.to;
}

// NEAREST CORNERS
TEST(ReportNearestCorners, NearerCornerWinsInBothOrders)
{
    const calib::ScalePoint near{"near", 1.00, 1.00};
    const calib::ScalePoint far{"far", 1.20, 1.00};
    for (const auto& corners : {std::vector{near, far}, std::vector{far, near}}) {
        const NearestCorners nearest = nearest_corners(corners, 1.05, 1.00);
        EXPECT_EQ(nearest.nearest, (std::vector<std::string>{"near"}));
        EXPECT_NEAR(nearest.distance, 0.05, 1e-12);
    }
}

TEST(ReportNearestCorners, ExactTieNamesBothInTheGivenOrder)
{
    const calib::ScalePoint below{"below", 1.0, 0.5};
    const calib::ScalePoint above{"above", 1.0, 1.5};
    EXPECT_EQ(nearest_corners({below, above}, 1.0, 1.0).nearest, (std::vector<std::string>{"below", "above"}));
    EXPECT_EQ(nearest_corners({above, below}, 1.0, 1.0).nearest, (std::vector<std::string>{"above", "below"}));
    EXPECT_EQ(nearest_corners({below, above}, 1.0, 1.0).distance, 0.5);
}

// 1e-8 apart is ten times the tie tolerance.
TEST(ReportNearestCorners, DistancesJustPastTheTieToleranceNameOnlyTheNearer)
{
    const calib::ScalePoint below{"below", 1.0, 0.5};
    const calib::ScalePoint above{"above", 1.0, 1.5 + 1e-8};
    for (const auto& corners : {std::vector{below, above}, std::vector{above, below}}) {
        const NearestCorners nearest = nearest_corners(corners, 1.0, 1.0);
        EXPECT_EQ(nearest.nearest, (std::vector<std::string>{"below"}));
        EXPECT_EQ(nearest.distance, 0.5);
    }
}

// Scribe-line pair (1.15, 0.90):
//   nominal hypot(0.15, 0.10) = sqrt(0.0325) = 0.180278
//   Cmax    hypot(0.02, 0.12) = sqrt(0.0148) = 0.121655
//   Cmin    hypot(0.32, 0.32) = sqrt(0.2048) = 0.452548
//   RCmax   hypot(0.23, 0.35) = sqrt(0.1754) = 0.418808
//   RCmin   hypot(0.07, 0.15) = sqrt(0.0274) = 0.165529
TEST(ReportNearestCorners, ScribeLinePairIsNearestToCmax)
{
    const NearestCorners nearest = nearest_corners(sky130_corners(), 1.15, 0.90);
    EXPECT_EQ(nearest.nearest, (std::vector<std::string>{"Cmax"}));
    EXPECT_NEAR(nearest.distance, 0.121655, 1e-6);

    const std::vector<CornerDistance> expected = {
        {"nominal", 0.180278}, {"Cmax", 0.121655}, {"Cmin", 0.452548}, {"RCmax", 0.418808}, {"RCmin", 0.165529}};
    ASSERT_EQ(nearest.all.size(), expected.size());
    for (size_t index = 0; index < expected.size(); ++index) {
        EXPECT_EQ(nearest.all[index].name, expected[index].name);
        EXPECT_NEAR(nearest.all[index].distance, expected[index].distance, 1e-6) << expected[index].name;
    }
}

// GARBLED INPUT
TEST(ReportHull, EmptyCornerListFails)
{
    expect_error([] { corner_hull({}); }, {});
    expect_error([] { place_in_hull({}, 1.0, 1.0); }, {});
    expect_error([] { nearest_corners({}, 1.0, 1.0); }, {});
}

TEST(ReportHull, CoordinateThatIsNotFiniteFails)
{
    for (const double value : {not_a_number, infinite, -infinite}) {
        SCOPED_TRACE(value);
        expect_error([&] { place_in_hull(sky130_corners(), value, 1.0); }, {});
        expect_error([&] { place_in_hull(sky130_corners(), 1.0, value); }, {});
        expect_error([&] { nearest_corners(sky130_corners(), value, 1.0); }, {});
        expect_error([&] { nearest_corners(sky130_corners(), 1.0, value); }, {});

        std::vector<calib::ScalePoint> bad_c = sky130_corners();
        bad_c[1].c_scale = value;
        std::vector<calib::ScalePoint> bad_r = sky130_corners();
        bad_r[3].r_scale = value;
        for (const auto& corners : {bad_c, bad_r}) {
            expect_error([&] { corner_hull(corners); }, {});
            expect_error([&] { place_in_hull(corners, 1.0, 1.0); }, {});
            expect_error([&] { nearest_corners(corners, 1.0, 1.0); }, {});
        }
    }
}

// The decimal line is off by about 2e-17 in its cross product, and it must still count as a line.
TEST(ReportHull, CornersOnOneLineFail)
{
    const std::vector<calib::ScalePoint> exact = {{"Cmin", 0.75, 1.25}, {"nominal", 1.0, 1.0}, {"Cmax", 1.25, 0.75}};
    const std::vector<calib::ScalePoint> decimal = {{"Cmin", 0.9, 1.1}, {"nominal", 1.0, 1.0}, {"Cmax", 1.1, 0.9}};
    for (const auto& corners : {exact, decimal}) {
        SCOPED_TRACE(corners[0].c_scale == 0.75 ? "exact line" : "decimal line");
        expect_error([&] { corner_hull(corners); }, {"Cmin", "nominal", "Cmax"});
        expect_error([&] { place_in_hull(corners, 1.0, 1.0); }, {});
    }
    expect_error([] { corner_hull({corner("Cmax"), corner("Cmin")}); }, {"Cmax", "Cmin"});
}

}  // namespace
}  // namespace wirco::report
