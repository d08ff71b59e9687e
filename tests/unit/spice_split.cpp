#include <algorithm>
#include <cstddef>
#include <numeric>
#include <vector>

#include <gtest/gtest.h>

#include "support.h"

#include "spice/pool.h"

namespace wirco::spice {
namespace {

using Sizes = std::vector<std::vector<std::size_t>>;
using wirco::testing::expect_error;

const std::vector<std::size_t> four_types = {5, 5, 5, 5};

TEST(JobSplit, FourTypesOfFivePoints)
{
    EXPECT_EQ(split_job_groups(four_types, 1), (Sizes{{5}, {5}, {5}, {5}}));
    EXPECT_EQ(split_job_groups(four_types, 4), (Sizes{{5}, {5}, {5}, {5}}));
    EXPECT_EQ(split_job_groups(four_types, 5), (Sizes{{3, 2}, {5}, {5}, {5}}));
    EXPECT_EQ(split_job_groups(four_types, 8), (Sizes{{3, 2}, {3, 2}, {3, 2}, {3, 2}}));

    // Three jobs of five points would leave one with a single point
    EXPECT_EQ(split_job_groups(four_types, 16), (Sizes{{3, 2}, {3, 2}, {3, 2}, {3, 2}}));
}

TEST(JobSplit, SinglePointIsNeverSplit)
{
    EXPECT_EQ(split_job_groups({1}, 8), (Sizes{{1}}));
    EXPECT_EQ(split_job_groups({5, 1, 5}, 8), (Sizes{{3, 2}, {1}, {3, 2}}));
    EXPECT_EQ(split_job_groups({1, 1, 1, 1}, 8), (Sizes{{1}, {1}, {1}, {1}}));
}

TEST(JobSplit, UnequalCountsInBothOrders)
{
    EXPECT_EQ(split_job_groups({7, 3}, 4), (Sizes{{3, 2, 2}, {3}}));
    EXPECT_EQ(split_job_groups({3, 7}, 4), (Sizes{{3}, {3, 2, 2}}));
    EXPECT_EQ(split_job_groups({10, 2, 4}, 5), (Sizes{{4, 3, 3}, {2}, {4}}));
    EXPECT_EQ(split_job_groups({4, 2, 10}, 5), (Sizes{{4}, {2}, {4, 3, 3}}));

    // Equal points per job go to the earlier group
    EXPECT_EQ(split_job_groups({8, 4}, 4), (Sizes{{3, 3, 2}, {4}}));
    EXPECT_EQ(split_job_groups({4, 8}, 4), (Sizes{{2, 2}, {4, 4}}));
}

TEST(JobSplit, GroupWithoutPointsGetsNoJob)
{
    EXPECT_EQ(split_job_groups({0, 5, 0}, 4), (Sizes{{}, {3, 2}, {}}));
    EXPECT_EQ(split_job_groups({0, 0}, 3), (Sizes{{}, {}}));
    EXPECT_EQ(split_job_groups({}, 3), Sizes{});
}

TEST(JobSplit, EveryCountAndWorkerNumber)
{
    for (std::size_t first = 0; first <= 12; ++first)
        for (std::size_t second = 0; second <= 12; ++second)
            for (int workers = 1; workers <= 10; ++workers) {
                const std::vector<std::size_t> points = {first, second, 5};
                const Sizes sizes = split_job_groups(points, workers);
                ASSERT_EQ(sizes.size(), points.size());
                std::size_t jobs = 0;
                for (std::size_t group = 0; group < points.size(); ++group) {
                    const auto& chunks = sizes[group];
                    SCOPED_TRACE(::testing::Message() << first << ", " << second << ", 5 on " << workers
                                                      << " workers, group " << group);
                    EXPECT_EQ(std::accumulate(chunks.begin(), chunks.end(), std::size_t{0}), points[group]);
                    EXPECT_EQ(chunks.empty(), points[group] == 0);
                    if (chunks.size() > 1) {
                        EXPECT_GE(chunks.back(), min_points_per_job);
                    }
                    EXPECT_TRUE(std::is_sorted(chunks.rbegin(), chunks.rend()));
                    if (!chunks.empty()) {
                        EXPECT_LE(chunks.front() - chunks.back(), 1u);
                    }
                    jobs += chunks.size();
                }
                const std::size_t groups_with_points =
                    static_cast<std::size_t>(std::count_if(points.begin(), points.end(), [](std::size_t count) {
                        return count > 0;
                    }));
                EXPECT_LE(jobs, std::max(groups_with_points, static_cast<std::size_t>(workers)));

                // A worker is left idle only when no group can take another job
                if (jobs < static_cast<std::size_t>(workers)) {
                    for (std::size_t group = 0; group < points.size(); ++group)
                        EXPECT_LT(points[group], min_points_per_job * (sizes[group].size() + 1)) << group;
                }
            }
}

TEST(JobSplit, NoWorkerFails)
{
    expect_error([] { split_job_groups(four_types, 0); }, {"at least one worker", "0 given"});
    expect_error([] { split_job_groups(four_types, -1); }, {"at least one worker", "-1 given"});
}

}  // namespace
}  // namespace wirco::spice
