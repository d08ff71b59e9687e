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

// A corner above this leverage is fitted exactly, whatever its period.
inline constexpr double leverage_limit = 1 - 1e-6;

// Exactly nominal, Cmax, Cmin, RCmax and RCmin, in file order.
std::vector<Corner> read_corner_spec(const std::filesystem::path& path);

// Diagonal of the surface fit's hat matrix, in the corners' order. Fails when the design is rank deficient.
std::vector<double> corner_leverages(const std::vector<Corner>& corners);

}  // namespace wirco::calib
