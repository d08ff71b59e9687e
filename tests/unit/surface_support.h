#pragma once

#include <map>
#include <vector>

#include "calib/fit.h"
#include "calib/points.h"

namespace wirco::testing {

inline calib::SurfaceFit surface(double k1, double k2, double k3, double k4)
{
    calib::SurfaceFit fit;
    fit.k1_ps = k1;
    fit.k2_ps = k2;
    fit.k3_ps = k3;
    fit.k4_ps = k4;
    return fit;
}

// The committed corner spec, as the projection's starts
inline const std::vector<calib::ScalePoint> corner_starts = {
    {"nominal", 1.00, 1.00}, {"Cmax", 1.17, 0.78}, {"Cmin", 0.83, 1.22}, {"RCmax", 0.92, 1.25}, {"RCmin", 1.08, 0.75},
};

// Planes through the origin with four different R to C ratios, so that every period times one factor
// moves C and R by that factor
inline const std::map<int, calib::SurfaceFit> origin_planes = {{1, surface(100, 300, 0, 0)},
                                                               {2, surface(400, 200, 0, 0)},
                                                               {3, surface(200, 200, 0, 0)},
                                                               {4, surface(50, 500, 0, 0)}};

// Fifteen scales from 0.93 to 1.07 in a mixed order, with a median of 1
inline std::vector<double> ray_scales()
{
    std::vector<double> scales;
    for (int index = 0; index < 15; ++index)
        scales.push_back(1 + 0.01 * ((7 * index) % 15 - 7));
    return scales;
}

}  // namespace wirco::testing
