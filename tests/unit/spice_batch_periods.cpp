#include <cstdio>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "support.h"

#include "spice/batch_periods.h"

using namespace wirco;
using namespace wirco::spice;
using wirco::testing::expect_error;

namespace {

std::vector<BatchRun> runs_named(const std::vector<std::string>& names)
{
    std::vector<BatchRun> runs;
    for (const auto& name : names)
        runs.push_back({name, TransientPlan{600e-12, 3e-12, 1e-8, ""}});
    return runs;
}

// ngspice's own layout of a trig/targ measure
std::string measure_lines(const std::string& run, const std::vector<double>& periods)
{
    std::string text;
    double time = 1e-10;
    for (std::size_t index = 0; index < periods.size(); ++index) {
        char line[200];
        std::snprintf(line, sizeof line, "%-20s=  %e targ=  %e trig=  %e\n",
                      (run + "_period" + std::to_string(index + 1)).c_str(), periods[index], time + periods[index],
                      time);
        text += line;
        time += periods[index];
    }
    return text;
}

}  // namespace

TEST(BatchPeriods, SteadyPeriodsConvergeOnTheFirstWindow)
{
    const auto runs = runs_named({"type1_outside", "type1_inside"});
    const std::string log = measure_lines("type1_outside", std::vector<double>(10, 6.224327e-10))
                            + measure_lines("type1_inside", std::vector<double>(10, 5.920102e-10));
    const auto periods = read_batch_periods(log, "sample.log", runs, EngineSettings{}.meter);
    ASSERT_EQ(periods.size(), 2u);
    EXPECT_NEAR(periods[0].period_s, 6.224327e-10, 1e-22);
    EXPECT_EQ(periods[0].cycles, 8);
    EXPECT_NEAR(periods[1].period_s, 5.920102e-10, 1e-22);
    EXPECT_DOUBLE_EQ(periods[1].step_s, 3e-12);
}

// Period 4 is 100 ppm long, so the first window (4 to 8) spreads 100 ppm and the second (5 to 9) is taken.
TEST(BatchPeriods, WindowSlidesPastASettlingPeriod)
{
    std::vector<double> values(10, 6.0e-10);
    values[3] = 6.0e-10 * (1 + 100e-6);
    values[8] = 6.0e-10 * (1 + 20e-6);
    const auto periods = read_batch_periods(measure_lines("type2_outside", values), "sample.log",
                                          runs_named({"type2_outside"}), EngineSettings{}.meter);
    EXPECT_EQ(periods[0].cycles, 9);
    EXPECT_NEAR(periods[0].period_s, 6.0e-10 * (1 + 4e-6), 1e-21);  // (4 x 1 + 1.00002) / 5
    EXPECT_NEAR(periods[0].spread_ppm, 20.0, 1e-3);
}

TEST(BatchPeriods, PeriodsThatNeverSettleFail)
{
    std::vector<double> values;
    for (int index = 0; index < 10; ++index)
        values.push_back(6.0e-10 * (1 + (index % 2 == 0 ? 60e-6 : 0.0)));
    expect_error([&] { read_batch_periods(measure_lines("type3_inside", values), "sample.log",
                                        runs_named({"type3_inside"}), EngineSettings{}.meter); },
                 {"did not converge within 10 cycles"});
}

TEST(BatchPeriods, MissingPeriodFails)
{
    std::vector<double> values(10, 6.0e-10);
    std::string log = measure_lines("type1_outside", values);
    log.erase(log.find("type1_outside_period6"), log.find('\n', log.find("type1_outside_period6")) + 1 -
                                                     log.find("type1_outside_period6"));
    expect_error([&] { read_batch_periods(log, "sample.log", runs_named({"type1_outside"}), EngineSettings{}.meter); },
                 {"sample.log", "type1_outside", "no period 6"});

    expect_error([&] { read_batch_periods(measure_lines("type1_outside", values), "sample.log",
                                        runs_named({"type1_outside", "type1_inside"}), EngineSettings{}.meter); },
                 {"type1_inside", "no period 1"});
}

TEST(BatchPeriods, ErrorAndFailedLinesFail)
{
    const std::string good = measure_lines("type1_outside", std::vector<double>(10, 6.0e-10));
    const auto runs = runs_named({"type1_outside"});
    const auto meter = EngineSettings{}.meter;
    expect_error([&] { read_batch_periods(good + "Error: measure  type1_outside_period10  trig(TARG) : out of interval\n",
                                        "sample.log", runs, meter); },
                 {"sample.log:11", "out of interval"});
    expect_error([&] { read_batch_periods(" meas tran type1_outside_period10 trig v(p) val=0.9 rise=10 failed!\n" + good,
                                        "sample.log", runs, meter); },
                 {"sample.log:1", "failed"});
    expect_error([&] { read_batch_periods("Error: no such device or model name e_type1_outside\n" + good, "sample.log",
                                        runs, meter); },
                 {"sample.log:1", "no such device"});
    expect_error([&] { read_batch_periods("Warning: singular matrix\n" + good, "sample.log", runs, meter); },
                 {"sample.log:1", "singular"});
}

TEST(BatchPeriods, DuplicateOrGarbledPeriodFails)
{
    const std::string good = measure_lines("type1_outside", std::vector<double>(10, 6.0e-10));
    const auto runs = runs_named({"type1_outside"});
    const auto meter = EngineSettings{}.meter;
    expect_error([&] { read_batch_periods(good + good, "sample.log", runs, meter); },
                 {"sample.log:11", "type1_outside_period1", "twice"});
    expect_error([&] { read_batch_periods("type1_outside_period1 =  6.0e-1x0 targ= 0\n" + good, "sample.log", runs,
                                        meter); },
                 {"sample.log:1"});

    std::vector<double> values(10, 6.0e-10);
    values[2] = -6.0e-10;
    expect_error([&] { read_batch_periods(measure_lines("type1_outside", values), "sample.log", runs, meter); },
                 {"period 3", "not a positive time"});
}

TEST(BatchPeriods, LongNamesMeetTheirEqualsSign)
{
    const std::string log = "type1_outside_period10=  6.000000e-10 targ=  1e-9 trig=  4e-10\n";
    std::string all = measure_lines("type1_outside", std::vector<double>(9, 6.0e-10)) + log;
    const auto periods = read_batch_periods(all, "sample.log", runs_named({"type1_outside"}), EngineSettings{}.meter);
    EXPECT_NEAR(periods[0].period_s, 6.0e-10, 1e-22);
}

// GROUPS

namespace {

std::vector<BatchRun> grouped_runs()
{
    std::vector<BatchRun> runs = runs_named({"type1_outside", "type1_inside", "type2_outside", "type3_outside"});
    for (std::size_t index = 0; index < runs.size(); ++index)
        runs[index].group = index < 2 ? 1 : 2;
    return runs;
}

}  // namespace

// The error line of a failed tran can stand anywhere in the log, because ngspice buffers its output and not its
// errors, so the group is found from the periods it lacks.
TEST(BatchPeriods, GroupWithoutPeriodsNamesEveryMember)
{
    const auto meter = EngineSettings{}.meter;
    const std::string first = measure_lines("type1_outside", std::vector<double>(10, 6.0e-10))
                              + measure_lines("type1_inside", std::vector<double>(10, 5.9e-10));
    const std::string error = "Error: TSTOP is invalid, must be greater than zero.\n";
    try {
        read_batch_periods(error + first, "sample.log", grouped_runs(), meter);
        ADD_FAILURE() << "a group without periods was read";
    } catch (const std::exception& caught) {
        const std::string message = caught.what();
        EXPECT_NE(message.find("group 2 failed"), std::string::npos) << message;
        EXPECT_NE(message.find("type2_outside, type3_outside"), std::string::npos) << message;
        EXPECT_NE(message.find("sample.log:1: Error: TSTOP"), std::string::npos) << message;
        EXPECT_EQ(message.find("group 1"), std::string::npos) << message;
        EXPECT_EQ(message.find("type1_"), std::string::npos) << message;
    }

    // One member short of a period still fails the whole group, naming both
    const std::string partial = first + measure_lines("type2_outside", std::vector<double>(10, 3.0e-9))
                                + measure_lines("type3_outside", std::vector<double>(4, 2.9e-9));
    expect_error([&] { read_batch_periods(partial, "sample.log", grouped_runs(), meter); },
                 {"sample.log", "group 2 failed", "type2_outside, type3_outside", "type3_outside has no period 5"});

    // Both groups short
    expect_error([&] { read_batch_periods(measure_lines("type1_inside", std::vector<double>(10, 5.9e-10)),
                                          "sample.log", grouped_runs(), meter); },
                 {"group 1 failed", "type1_outside, type1_inside (type1_outside has no period 1)", "group 2 failed"});
}

TEST(BatchPeriods, GroupPeriodsCarryTheirStepAndGroup)
{
    std::vector<BatchRun> runs = grouped_runs();
    runs[2].plan.step_s = runs[3].plan.step_s = 9.8e-12;
    std::string log;
    for (const BatchRun& run : runs)
        log += measure_lines(run.name, std::vector<double>(10, 6.0e-10));
    const auto periods = read_batch_periods(log, "sample.log", runs, EngineSettings{}.meter);
    ASSERT_EQ(periods.size(), 4u);
    EXPECT_EQ(periods[1].group, 1);
    EXPECT_DOUBLE_EQ(periods[1].step_s, 3e-12);
    EXPECT_EQ(periods[3].group, 2);
    EXPECT_DOUBLE_EQ(periods[3].step_s, 9.8e-12);

    // Every period there, but an error line all the same
    expect_error([&] { read_batch_periods(log + "Warning: singular matrix\n", "sample.log", runs,
                                          EngineSettings{}.meter); },
                 {"sample.log:41", "singular"});
}
