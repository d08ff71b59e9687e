#pragma once

#include <string>
#include <string_view>
#include <vector>

#include "calib/points.h"

namespace wirco::report {

// A point this close to the corners' hull, in scale units, is on its boundary.
inline constexpr double boundary_band = 0.001;

// Two corner distances closer than this, in scale units, are a tie, because the distances of a point
// placed exactly between two corners differ in their last bits.
inline constexpr double tie_tolerance = 1e-9;

enum class HullPlace { inside, boundary, outside };

std::string_view place_name(HullPlace place);  // "inside", "on the boundary", "outside"

struct HullEdge {
    std::string from;  // corner names, counter-clockwise in (C, R)
    std::string to;
};

struct HullVerdict {
    HullPlace place = HullPlace::inside;
    double distance = 0.0;       // to the hull's boundary, never negative, x nominal
    HullEdge nearest_edge;       // the first in hull order at the least distance
    std::string nearest_vertex;  // the corner where the nearest boundary point lies, empty on an edge's inner part
    std::vector<std::string> vertices;  // the hull's corners, counter-clockwise
};

// Counter-clockwise from the corner of least C (least R among equals), with corners on an edge or inside dropped.
// Fails, naming the corners, with fewer than three that span an area.
std::vector<calib::ScalePoint> corner_hull(const std::vector<calib::ScalePoint>& corners);

HullVerdict place_in_hull(const std::vector<calib::ScalePoint>& corners, double c_scale, double r_scale);

struct CornerDistance {
    std::string name;
    double distance = 0.0;  // Euclidean in (C, R), x nominal
};

struct NearestCorners {
    std::vector<CornerDistance> all;    // every corner, in the order given
    std::vector<std::string> nearest;   // the least distance, and every corner tied with it, in the order given
    double distance = 0.0;
};

// Fails on an empty corner list and on a coordinate that is not finite.
NearestCorners nearest_corners(const std::vector<calib::ScalePoint>& corners, double c_scale, double r_scale);

}  // namespace wirco::report
