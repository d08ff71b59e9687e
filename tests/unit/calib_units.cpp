#include <gtest/gtest.h>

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

}  // namespace
}  // namespace wirco::calib
