#include <gtest/gtest.h>

#include "support.h"

#include "calib/checks.h"
#include "common/error.h"

namespace wirco::calib {
namespace {

using wirco::testing::TemporaryFolder;

UnseenRun run(int type, const std::string& point, double direct_ps, double surface_ps)
{
    return {type, point, 1.0, 1.0, direct_ps, surface_ps};
}

// WORST ERROR

TEST(CalibChecks, WorstErrorInEitherOrderAndSign)
{
    // -2 % at a, +1 % at b: the larger magnitude wins wherever it stands
    const UnseenRun a = run(1, "a", 1000.0, 980.0);
    const UnseenRun b = run(1, "b", 1000.0, 1010.0);
    for (const auto& runs : {std::vector{a, b}, std::vector{b, a}}) {
        const auto worst = worst_unseen_errors(runs);
        ASSERT_EQ(worst.size(), 1u);
        EXPECT_EQ(worst.at(1).point, "a");
        EXPECT_NEAR(worst.at(1).abs_error_pct, 2.0, 1e-9);
    }

    // the same with the positive error larger
    const UnseenRun c = run(2, "c", 500.0, 496.0);
    const UnseenRun d = run(2, "d", 500.0, 510.0);
    for (const auto& runs : {std::vector{c, d}, std::vector{d, c}})
        EXPECT_EQ(worst_unseen_errors(runs).at(2).point, "d");
}

TEST(CalibChecks, WorstErrorIsKeptPerType)
{
    const auto worst = worst_unseen_errors({run(1, "a", 100.0, 103.0), run(2, "b", 100.0, 101.0)});
    EXPECT_NEAR(worst.at(1).abs_error_pct, 3.0, 1e-9);
    EXPECT_NEAR(worst.at(2).abs_error_pct, 1.0, 1e-9);
}

TEST(CalibChecks, BadRunsFail)
{
    EXPECT_THROW(worst_unseen_errors({}), Error);
    EXPECT_THROW(worst_unseen_errors({run(1, "a", 0.0, 100.0)}), Error);
    EXPECT_THROW(worst_unseen_errors({run(1, "a", 100.0, std::nan(""))}), Error);
}

TEST(CalibChecks, CsvCarriesSignedError)
{
    const std::string text = unseen_runs_csv({run(1, "a", 1000.0, 980.0)});
    EXPECT_EQ(text, "type,point,c_scale,r_scale,direct_ps,surface_ps,error_pct\n"
                    "I,a,1.000,1.000,1000.0000,980.0000,-2.00000\n");
}

// PRINTED VALUES

TEST(CalibChecks, ReadsTheOnePrintedValue)
{
    const TemporaryFolder folder;
    const auto log = folder.write("run.log", "first_rise          =   2.11708e-09\n"
                                             "period_ps           =  5.86492e+02\n"
                                             "Total analysis time (seconds) = 1.13\n");
    EXPECT_DOUBLE_EQ(read_printed_value(log, "period_ps"), 586.492);
    EXPECT_DOUBLE_EQ(read_printed_value(log, "first_rise"), 2.11708e-9);
}

TEST(CalibChecks, MissingTwiceOrGarbledValuesFail)
{
    const TemporaryFolder folder;
    EXPECT_THROW(read_printed_value(folder.write("none.log", "period = 5\n"), "period_ps"), Error);
    EXPECT_THROW(read_printed_value(folder.write("twice.log", "period_ps = 5\nperiod_ps = 6\n"), "period_ps"), Error);
    EXPECT_THROW(read_printed_value(folder.write("garbled.log", "period_ps = 5.8x2\n"), "period_ps"), Error);
    EXPECT_THROW(read_printed_value(folder.write("failed.log", "period_ps = failed\n"), "period_ps"), Error);
    EXPECT_THROW(read_printed_value(folder.write("nan.log", "period_ps = nan\n"), "period_ps"), Error);
    EXPECT_THROW(read_printed_value(folder.path() / "missing.log", "period_ps"), Error);
}

}  // namespace
}  // namespace wirco::calib
