#pragma once

#include <string>

namespace wirco::calib {

std::string format_ps(double period_ps);         // "622.4 ps"
std::string format_pct(double percent);          // "-5.12 %"
std::string format_scale(double scale);          // "1.200 x nominal"
std::string format_ppm(double parts_per_million);  // "35.0 ppm"

}  // namespace wirco::calib
