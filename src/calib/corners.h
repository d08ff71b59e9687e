#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace wirco::calib {

struct Corner {
    std::string name;
    double c_scale = 0.0;  // against nominal
    double r_scale = 0.0;  // against nominal
    std::string reason;
};

// Corners in file order.
std::vector<Corner> read_corner_spec(const std::filesystem::path& path);

}  // namespace wirco::calib
