#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace wirco::calib {

struct ScalePoint {
    std::string name;
    double c_scale = 0.0;
    double r_scale = 0.0;
};

// [[point]] tables with name, c_scale and r_scale, in file order.
std::vector<ScalePoint> read_scale_points(const std::filesystem::path& path);

}  // namespace wirco::calib
