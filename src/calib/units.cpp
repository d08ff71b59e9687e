#include "calib/units.h"

#include <cmath>

#include <fmt/format.h>

namespace wirco::calib {

namespace {

// Rounds first, so that a small negative value prints as 0.0 and not as -0.0.
double tidy(double value, int digits)
{
    const double scale = std::pow(10.0, digits);
    const double rounded = std::round(value * scale) / scale;
    return rounded == 0.0 ? 0.0 : rounded;
}

}  // namespace

std::string format_ps(double period_ps)
{
    return fmt::format("{:.1f} ps", tidy(period_ps, 1));
}

std::string format_pct(double percent)
{
    return fmt::format("{:.2f} %", tidy(percent, 2));
}

std::string format_scale(double scale)
{
    return fmt::format("{:.3f} x nominal", tidy(scale, 3));
}

std::string format_ppm(double parts_per_million)
{
    return fmt::format("{:.1f} ppm", tidy(parts_per_million, 1));
}

}  // namespace wirco::calib
