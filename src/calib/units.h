#pragma once

#include <string>

namespace wirco::calib {

// From a magnitude of 1e6 on, each prints four significant digits in exponent form (1.000e+30 ps).
std::string format_ps(double period_ps);         // "622.4 ps"
std::string format_pct(double percent);          // "-5.12 %"
std::string format_scale(double scale);          // "1.200 x nominal"
std::string format_ppm(double parts_per_million);  // "35.0 ppm"

}  // namespace wirco::calib
