#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace wirco::calib {

// One oscillator type at one corner, as measured by the corner sweep.
struct CornerPeriod {
    int type = 0;  // 1 to 4, written as I to IV
    std::string corner;
    double c_scale = 0.0;
    double r_scale = 0.0;
    double period_ps = 0.0;
    int cycles = 0;
    double spread_ppm = 0.0;
};

inline constexpr std::string_view corner_periods_header =
    "type,corner,c_scale,r_scale,period_ps,cycles,spread_ppm";

std::string type_numeral(int type);
std::optional<int> parse_type_numeral(std::string_view text);

void write_corner_periods(const std::filesystem::path& path, const std::vector<CornerPeriod>& rows);
std::vector<CornerPeriod> read_corner_periods(const std::filesystem::path& path);

}  // namespace wirco::calib
