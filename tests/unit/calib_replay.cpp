#include <cmath>
#include <limits>

#include <gtest/gtest.h>

#include "support.h"

#include "calib/replay.h"

using namespace wirco::calib;
using wirco::testing::expect_error;

namespace {

std::vector<ReplayPeriod> committed_set()
{
    return {{0, 1, "outside", 600.0}, {0, 1, "inside", 500.0}, {14, 1, "outside", 400.0}, {14, 1, "inside", 800.0}};
}

}  // namespace

// 600.0006 is 1e-4 % off and 500.001 is 2e-4 %, whichever comes first.
TEST(Replay, WorstIsPickedInBothOrders)
{
    const std::vector<ReplayPeriod> forward = {{0, 1, "outside", 600.0006}, {0, 1, "inside", 500.001}};
    const ReplayDifference first = worst_replay_difference(committed_set(), forward);
    EXPECT_EQ(first.committed.point, "inside");
    EXPECT_NEAR(first.difference_pct, 2e-4, 1e-9);
    EXPECT_DOUBLE_EQ(first.replayed_ps, 500.001);

    const std::vector<ReplayPeriod> backward = {{0, 1, "inside", 500.001}, {0, 1, "outside", 600.0006}};
    EXPECT_EQ(worst_replay_difference(committed_set(), backward).committed.point, "inside");

    const std::vector<ReplayPeriod> below = {{0, 1, "inside", 499.9988}, {0, 1, "outside", 600.0006}};
    const ReplayDifference low = worst_replay_difference(committed_set(), below);
    EXPECT_EQ(low.committed.point, "inside");
    EXPECT_NEAR(low.difference_pct, 2.4e-4, 1e-9);
}

TEST(Replay, EqualPeriodsGiveZeroAndTheFirstWins)
{
    const std::vector<ReplayPeriod> replayed = {{14, 1, "outside", 400.0}, {14, 1, "inside", 800.0}};
    const ReplayDifference worst = worst_replay_difference(committed_set(), replayed);
    EXPECT_EQ(worst.difference_pct, 0.0);
    EXPECT_EQ(worst.committed.point, "outside");
}

TEST(Replay, SampleThatIsNotCommittedFails)
{
    const std::vector<ReplayPeriod> replayed = {{28, 1, "outside", 400.0}};
    expect_error([&] { worst_replay_difference(committed_set(), replayed); }, {"sample 28 type I at outside",
                                                                               "not committed"});
}

TEST(Replay, CommittedPeriodLeftOutFails)
{
    const std::vector<ReplayPeriod> replayed = {{14, 1, "outside", 400.0}};
    expect_error([&] { worst_replay_difference(committed_set(), replayed); },
                 {"sample 14 type I at inside", "not replayed"});
}

TEST(Replay, RepeatedOrUnreadablePeriodsFail)
{
    auto twice = committed_set();
    twice.push_back({0, 1, "outside", 600.0});
    expect_error([&] { worst_replay_difference(twice, {{0, 1, "outside", 600.0}}); }, {"committed twice"});

    const std::vector<ReplayPeriod> repeated = {{0, 1, "outside", 600.0}, {0, 1, "outside", 600.0},
                                                {0, 1, "inside", 500.0}};
    expect_error([&] { worst_replay_difference(committed_set(), repeated); }, {"replayed twice"});

    const double nan = std::numeric_limits<double>::quiet_NaN();
    expect_error([&] { worst_replay_difference(committed_set(), {{0, 1, "outside", nan}, {0, 1, "inside", 500.0}}); },
                 {"sample 0 type I at outside", "cannot be compared"});
    expect_error([&] { worst_replay_difference(committed_set(), {}); }, {"no stand-in period"});
}

// A replay at another step or in another group is another transient, whatever its period.
TEST(Replay, StepOrGroupOtherThanCommittedFails)
{
    std::vector<ReplayPeriod> committed = committed_set();
    for (ReplayPeriod& period : committed) {
        period.step_ps = 2.85264;
        period.group = 1;
    }
    std::vector<ReplayPeriod> replayed = {{0, 1, "outside", 600.0, 2.85264, 1}, {0, 1, "inside", 500.0, 2.85264, 1}};
    EXPECT_EQ(worst_replay_difference(committed, replayed).difference_pct, 0.0);

    replayed[1].step_ps = 2.94716;
    expect_error([&] { worst_replay_difference(committed, replayed); },
                 {"sample 0 type I at inside", "step 2.94716 ps in group 1",
                  "committed sample ran at 2.85264 ps in group 1"});
    replayed[1].step_ps = 2.85264;
    replayed[0].group = 2;
    expect_error([&] { worst_replay_difference(committed, replayed); },
                 {"sample 0 type I at outside", "in group 2", "2.85264 ps in group 1"});
}
