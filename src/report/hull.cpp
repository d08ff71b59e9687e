#include "report/hull.h"

#include <algorithm>
#include <cmath>

#include "common/error.h"

namespace wirco::report {

namespace {

using calib::ScalePoint;

constexpr double collinear_sine = 1e-9;

void check_finite(double c_scale, double r_scale, std::string_view what)
{
    if (!std::isfinite(c_scale) || !std::isfinite(r_scale))
        fail("{} at (C, R) = ({}, {}) is not a finite point", what, c_scale, r_scale);
}

void check_corners(const std::vector<ScalePoint>& corners)
{
    if (corners.empty())
        fail("no corners to place a point against");
    for (const ScalePoint& corner : corners)
        check_finite(corner.c_scale, corner.r_scale, fmt::format("corner {}", corner.name));
}

// Positive when b lies to the left of the line from origin to a
double cross(const ScalePoint& origin, const ScalePoint& a, double c_scale, double r_scale)
{
    return (a.c_scale - origin.c_scale) * (r_scale - origin.r_scale) -
           (a.r_scale - origin.r_scale) * (c_scale - origin.c_scale);
}

std::string names_of(const std::vector<ScalePoint>& corners)
{
    std::string names;
    for (const ScalePoint& corner : corners)
        names += (names.empty() ? "" : ", ") + corner.name;
    return names;
}

struct EdgeDistance {
    double distance = 0.0;
    double along = 0.0;  // of the foot on the edge, 0 at its start and 1 at its end
};

EdgeDistance edge_distance(const ScalePoint& from, const ScalePoint& to, double c_scale, double r_scale)
{
    const double edge_c = to.c_scale - from.c_scale;
    const double edge_r = to.r_scale - from.r_scale;
    const double along =
        ((c_scale - from.c_scale) * edge_c + (r_scale - from.r_scale) * edge_r) / (edge_c * edge_c + edge_r * edge_r);

    // A foot past either end is the vertex itself, so that both edges of a vertex give the same distance.
    if (along <= 0.0)
        return {std::hypot(c_scale - from.c_scale, r_scale - from.r_scale), 0.0};
    if (along >= 1.0)
        return {std::hypot(c_scale - to.c_scale, r_scale - to.r_scale), 1.0};
    return {std::hypot(c_scale - (from.c_scale + along * edge_c), r_scale - (from.r_scale + along * edge_r)), along};
}

}  // namespace

std::string_view place_name(HullPlace place)
{
    switch (place) {
    case HullPlace::inside:
        return "inside";
    case HullPlace::boundary:
        return "on the boundary";
    case HullPlace::outside:
        return "outside";
    }
    return "unknown";
}

std::vector<ScalePoint> corner_hull(const std::vector<ScalePoint>& corners)
{
    check_corners(corners);
    std::vector<ScalePoint> sorted = corners;
    std::stable_sort(sorted.begin(), sorted.end(), [](const ScalePoint& a, const ScalePoint& b) {
        return a.c_scale != b.c_scale ? a.c_scale < b.c_scale : a.r_scale < b.r_scale;
    });

    // MONOTONE CHAIN
    // A corner on an edge is dropped with the ones inside. Corners on one line written in decimals give a cross
    // product near 1e-17 rather than zero, so a turn is judged against the lengths of its two legs.
    std::vector<ScalePoint> hull;
    const auto turns_left = [](const ScalePoint& origin, const ScalePoint& a, const ScalePoint& b) {
        const double legs = std::hypot(a.c_scale - origin.c_scale, a.r_scale - origin.r_scale) *
                            std::hypot(b.c_scale - origin.c_scale, b.r_scale - origin.r_scale);
        return cross(origin, a, b.c_scale, b.r_scale) > collinear_sine * legs;
    };
    const auto add = [&hull, &turns_left](const ScalePoint& corner, std::size_t floor) {
        while (hull.size() >= floor + 2 && !turns_left(hull[hull.size() - 2], hull.back(), corner))
            hull.pop_back();
        hull.push_back(corner);
    };
    for (const ScalePoint& corner : sorted)
        add(corner, 0);
    const std::size_t lower = hull.size() - 1;
    for (std::size_t index = sorted.size() - 1; index-- > 0;)
        add(sorted[index], lower);
    hull.pop_back();

    if (hull.size() < 3)
        fail("the corners {} span no area in (C, R), so they have no hull to place a point in", names_of(corners));
    return hull;
}

HullVerdict place_in_hull(const std::vector<ScalePoint>& corners, double c_scale, double r_scale)
{
    check_finite(c_scale, r_scale, "the point");
    const std::vector<ScalePoint> hull = corner_hull(corners);

    HullVerdict verdict;
    for (const ScalePoint& corner : hull)
        verdict.vertices.push_back(corner.name);
    bool inside = true;
    double least = INFINITY;
    for (std::size_t index = 0; index < hull.size(); ++index) {
        const ScalePoint& from = hull[index];
        const ScalePoint& to = hull[(index + 1) % hull.size()];
        if (cross(from, to, c_scale, r_scale) < 0.0)
            inside = false;
        const EdgeDistance edge = edge_distance(from, to, c_scale, r_scale);
        if (edge.distance >= least)
            continue;
        least = edge.distance;
        verdict.nearest_edge = {from.name, to.name};
        verdict.nearest_vertex = edge.along == 0.0 ? from.name : edge.along == 1.0 ? to.name : "";
    }

    verdict.distance = least;
    if (least <= boundary_band)
        verdict.place = HullPlace::boundary;
    else
        verdict.place = inside ? HullPlace::inside : HullPlace::outside;
    return verdict;
}

NearestCorners nearest_corners(const std::vector<ScalePoint>& corners, double c_scale, double r_scale)
{
    check_corners(corners);
    check_finite(c_scale, r_scale, "the point");

    NearestCorners result;
    result.distance = INFINITY;
    for (const ScalePoint& corner : corners) {
        const double distance = std::hypot(c_scale - corner.c_scale, r_scale - corner.r_scale);
        result.all.push_back({corner.name, distance});
        result.distance = std::min(result.distance, distance);
    }
    for (const CornerDistance& corner : result.all) {
        if (corner.distance - result.distance <= tie_tolerance)
            result.nearest.push_back(corner.name);
    }
    return result;
}

}  // namespace wirco::report
