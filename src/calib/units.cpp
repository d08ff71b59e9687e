#include "calib/units.h"

#include <cmath>

#include <fmt/format.h>

namespace wirco::calib {

namespace {

constexpr double exponent_from = 1e6;

// Rounds first, so that a small negative value prints as 0.0 and not as -0.0.
double tidy(double value, int digits)
{
    const double scale = std::pow(10.0, digits);
    const double rounded = std::round(value * scale) / scale;
    return rounded == 0.0 ? 0.0 : rounded;
}

// The fixed form of a large value would print every digit.
std::string number(double value, int digits)
{
    if (std::abs(value) >= exponent_from)
        return fmt::format("{:.3e}", value);
    return fmt::format("{:.{}f}", tidy(value, digits), digits);
}

}  // namespace

std::string format_ps(double period_ps)
{
    return number(period_ps, 1) + " ps";
}

std::string format_pct(double percent)
{
    return number(percent, 2) + " %";
}

std::string format_scale(double scale)
{
    return number(scale, 3) + " x nominal";
}

std::string format_ppm(double parts_per_million)
{
    return number(parts_per_million, 1) + " ppm";
}

}  // namespace wirco::calib
