#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "calib/calibration.h"
#include "calib/measured.h"
#include "calib/units.h"

namespace wirco::calib {
namespace {

TEST(CalibUnits, Formats)
{
    EXPECT_EQ(format_ps(622.43), "622.4 ps");
    EXPECT_EQ(format_ps(9350.0), "9350.0 ps");
    EXPECT_EQ(format_pct(-5.1234), "-5.12 %");
    EXPECT_EQ(format_pct(0.456), "0.46 %");
    EXPECT_EQ(format_scale(1.2), "1.200 x nominal");
    EXPECT_EQ(format_scale(0.6004), "0.600 x nominal");
    EXPECT_EQ(format_ppm(35.04), "35.0 ppm");
}

TEST(CalibUnits, SmallNegativeValuesPrintAsZero)
{
    EXPECT_EQ(format_ps(-0.04), "0.0 ps");
    EXPECT_EQ(format_ps(-0.06), "-0.1 ps");
    EXPECT_EQ(format_pct(-0.004), "0.00 %");
    EXPECT_EQ(format_pct(-0.006), "-0.01 %");
}

// LARGE VALUES

TEST(CalibUnits, JustBelowOneMillionStaysFixed)
{
    EXPECT_EQ(format_ps(999999.9), "999999.9 ps");
    EXPECT_EQ(format_ps(-999999.9), "-999999.9 ps");
    EXPECT_EQ(format_ps(999999.96), "1000000.0 ps");
    EXPECT_EQ(format_pct(999999.99), "999999.99 %");
    EXPECT_EQ(format_scale(999999.999), "999999.999 x nominal");
    EXPECT_EQ(format_ppm(999999.9), "999999.9 ppm");
}

TEST(CalibUnits, OneMillionAndAbovePrintInExponentForm)
{
    EXPECT_EQ(format_ps(1e6), "1.000e+06 ps");
    EXPECT_EQ(format_ps(1e30), "1.000e+30 ps");
    EXPECT_EQ(format_ps(-1e30), "-1.000e+30 ps");
    EXPECT_EQ(format_ps(-1e6), "-1.000e+06 ps");
    EXPECT_EQ(format_ps(std::numeric_limits<double>::max()), "1.798e+308 ps");
    EXPECT_EQ(format_pct(1e6), "1.000e+06 %");
    EXPECT_EQ(format_pct(-2.5e12), "-2.500e+12 %");
    EXPECT_EQ(format_scale(1.23456e7), "1.235e+07 x nominal");
    EXPECT_EQ(format_ppm(-1234567.0), "-1.235e+06 ppm");
}

TEST(CalibUnits, ValuesThatAreNotFinite)
{
    EXPECT_EQ(format_ps(HUGE_VAL), "inf ps");
    EXPECT_EQ(format_ps(-HUGE_VAL), "-inf ps");
    EXPECT_EQ(format_ps(std::nan("")), "nan ps");
    EXPECT_EQ(format_pct(HUGE_VAL), "inf %");
    EXPECT_EQ(format_scale(std::nan("")), "nan x nominal");
    EXPECT_EQ(format_ppm(-HUGE_VAL), "-inf ppm");
}

TEST(CalibUnits, RangeFlagOfAHugePeriodPrintsItShort)
{
    const MeasuredFile measured = parse_measured("type,device_corner,median_period_ps,samples\n"
                                                 "I,tt,150.0,100\n"
                                                 "II,tt,1e30,100\n"
                                                 "III,tt,150.0,100\n"
                                                 "IV,tt,150.0,100\n",
                                                 "huge.csv");
    std::vector<CornerPeriod> corner_periods;
    Projection point;
    for (int type = 1; type <= 4; ++type) {
        corner_periods.push_back({type, "Cmax", 1.17, 0.78, 200.0, 8, 1.0});
        corner_periods.push_back({type, "Cmin", 0.83, 1.22, 100.0, 8, 1.0});
        point.residuals.push_back({type, 150.0, 150.0, 0.0, 0.0});
    }

    const std::vector<Flag> flags = calibration_flags(measured, point, corner_periods);
    ASSERT_EQ(flags.size(), 1u);
    EXPECT_EQ(flags[0].kind, "range");
    EXPECT_EQ(flags[0].message, "huge.csv line 3, type II, median_period_ps: D_si 1.000e+30 ps lies outside 0.5 to 2 "
                                "times the type's corner periods (50.0 ps to 400.0 ps)");
}

}  // namespace
}  // namespace wirco::calib
