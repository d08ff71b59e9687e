#include <algorithm>
#include <cmath>
#include <cstdint>
#include <random>
#include <stdexcept>
#include <vector>

#include <gtest/gtest.h>

#include "support.h"

#include "calib/bootstrap.h"
#include "calib/samples.h"
#include "common/error.h"

namespace wirco::calib {
namespace {

using wirco::testing::expect_error;

// Standard normal quantile by bisection on the CDF
double normal_quantile(double probability)
{
    double low = -10.0;
    double high = 10.0;
    for (int step = 0; step < 200; ++step) {
        const double middle = (low + high) / 2;
        if (0.5 * std::erfc(-middle / std::sqrt(2.0)) < probability)
            low = middle;
        else
            high = middle;
    }
    return (low + high) / 2;
}

// Normal quantiles at (i - 0.5) / n around 600 ps
std::vector<double> quantile_set(int count, double sigma)
{
    std::vector<double> values;
    for (int index = 1; index <= count; ++index)
        values.push_back(600.0 + sigma * normal_quantile((index - 0.5) / count));
    return values;
}

Statistic median_of(const std::vector<double>& values)
{
    return [&values](const std::vector<std::size_t>& drawn) {
        std::vector<double> picked;
        for (std::size_t index : drawn)
            picked.push_back(values[index]);
        return std::vector<double>{median(picked)};
    };
}

// MEDIAN AGAINST THE NORMAL THEORY
// The median of n normal values has a standard deviation of sqrt(pi / 2) sigma / sqrt(n) = 1.2533 sigma / sqrt(n),
// 0.37599 ps here. With the committed seed (1) the bootstrap gives 0.38063 ps, a ratio of 1.0123, and seeds 1 to 10
// gave 0.978 to 1.035, as expected from 1000 resamples (about 2.2 % of sigma). The 10 % band leaves over 4 of
// those noise sigmas and still fails a routine that returns the variance (ratio 0.38 at sigma 3 ps), one off by a
// factor of 2 (0.5 or 2), or one that scales with 1 / n in place of 1 / sqrt(n) (ratio 0.1).
TEST(Bootstrap, SigmaOfAMedianMatchesTheNormalTheory)
{
    const int count = 100;
    const double sigma = 3.0;
    const std::vector<double> values = quantile_set(count, sigma);

    const std::vector<Spread> spreads =
        bootstrap(values.size(), bootstrap_resamples, bootstrap_seed, median_of(values));
    ASSERT_EQ(spreads.size(), 1u);
    const double expected = 1.2533 * sigma / std::sqrt(count);
    EXPECT_NEAR(spreads[0].sigma / expected, 1.0, 0.10) << "bootstrap sigma " << spreads[0].sigma << " ps";

    // The percentiles lie about 1.96 sigma either side of the sample median. The band measured 1.005 of that
    // with seed 1, and 0.979 to 1.059 with seeds 1 to 10, so 15 % still fails a pick of the 10 % and 90 % points
    // (0.65).
    EXPECT_LT(spreads[0].low, 600.0);
    EXPECT_GT(spreads[0].high, 600.0);
    EXPECT_NEAR((spreads[0].high - spreads[0].low) / (2 * 1.96 * expected), 1.0, 0.15);
}

// SEED
TEST(Bootstrap, SameSeedRepeatsAndAnotherSeedDiffers)
{
    const std::vector<double> values = quantile_set(100, 3.0);
    const std::vector<Spread> first = bootstrap(values.size(), 200, bootstrap_seed, median_of(values));
    const std::vector<Spread> again = bootstrap(values.size(), 200, bootstrap_seed, median_of(values));
    const std::vector<Spread> other = bootstrap(values.size(), 200, bootstrap_seed + 1, median_of(values));

    EXPECT_EQ(first[0].sigma, again[0].sigma);
    EXPECT_EQ(first[0].low, again[0].low);
    EXPECT_EQ(first[0].high, again[0].high);
    EXPECT_NE(first[0].sigma, other[0].sigma);
}

TEST(Bootstrap, StatisticSeesTheSameDrawsForOneSeed)
{
    std::vector<std::vector<std::size_t>> first;
    std::vector<std::vector<std::size_t>> again;
    const auto recorder = [](std::vector<std::vector<std::size_t>>& draws) {
        return [&draws](const std::vector<std::size_t>& drawn) {
            draws.push_back(drawn);
            return std::vector<double>{static_cast<double>(drawn.front())};
        };
    };
    bootstrap(7, 5, bootstrap_seed, recorder(first));
    bootstrap(7, 5, bootstrap_seed, recorder(again));
    ASSERT_EQ(first.size(), 5u);
    EXPECT_EQ(first, again);
    for (const auto& drawn : first) {
        EXPECT_EQ(drawn.size(), 7u);
        EXPECT_TRUE(std::all_of(drawn.begin(), drawn.end(), [](std::size_t index) { return index < 7; }));
    }
}

// INDEX DRAW
// The expected draws come from a separate Python implementation of mt19937_64, written from the
// standard's recurrence and checked against its 10000th value of the default seed, 9981545732273789042.
// They were worked out for seed 130, whose sixth raw value falls in the rejected block below.
constexpr std::uint64_t reference_seed = 130;

TEST(Bootstrap, IndexDrawMatchesTheReferenceImplementation)
{
    std::mt19937_64 engine(reference_seed);
    std::vector<std::size_t> drawn;
    for (int index = 0; index < 10; ++index)
        drawn.push_back(draw_index(engine, 100));
    EXPECT_EQ(drawn, (std::vector<std::size_t>{64, 36, 18, 91, 56, 67, 59, 88, 22, 38}));
}

// With a count of 2^63 + 1 every raw value from 2^63 + 1 up is rejected. The sixth raw value of this seed,
// 17568710884211684567, is one of them, so the sixth draw is the seventh raw value.
TEST(Bootstrap, IndexDrawRejectsTheTopPartialBlock)
{
    const std::size_t count = (std::size_t{1} << 63) + 1;
    std::mt19937_64 engine(reference_seed);
    std::vector<std::size_t> drawn;
    for (int index = 0; index < 6; ++index)
        drawn.push_back(draw_index(engine, count));
    EXPECT_EQ(drawn, (std::vector<std::size_t>{4626865147466407464u, 4949731193733860936u, 7457351379445321018u,
                                               3391772290192032291u, 6915947339370270056u, 9167194671771356259u}));
}

TEST(Bootstrap, IndexDrawFromNothingFails)
{
    std::mt19937_64 engine(bootstrap_seed);
    expect_error([&] { draw_index(engine, 0); }, {"empty"});
}

// SIGMA AND PERCENTILES
// Values 1, 2, 4, 8 and 16: mean 6.2, squared deviations 148.8, sigma sqrt(148.8 / 4) = 6.0992 (with n it would be
// 5.4553). The 2.5 % point sits at position 0.1 between 1 and 2, so 1.1, and the 97.5 % point at position 3.9
// between 8 and 16, so 15.2.
TEST(Bootstrap, SummaryPicksTheSameSpreadInBothOrders)
{
    for (const std::vector<double>& values : {std::vector<double>{1, 2, 4, 8, 16}, std::vector<double>{16, 8, 4, 2, 1},
                                              std::vector<double>{4, 16, 1, 8, 2}}) {
        const Spread spread = summarize(values);
        EXPECT_NEAR(spread.sigma, std::sqrt(148.8 / 4), 1e-12) << values.front();
        EXPECT_NEAR(spread.low, 1.1, 1e-12) << values.front();
        EXPECT_NEAR(spread.high, 15.2, 1e-12) << values.front();
    }
}

TEST(Bootstrap, PercentileEndsAndMiddle)
{
    const std::vector<double> values = {30, 10, 20, 50, 40};
    EXPECT_EQ(percentile(values, 0.0), 10.0);
    EXPECT_EQ(percentile(values, 1.0), 50.0);
    EXPECT_EQ(percentile(values, 0.5), 30.0);
    EXPECT_NEAR(percentile(values, 0.3), 22.0, 1e-12);

    // Unequal steps, off the order statistics in the first and the last interval: position (n - 1) x fraction
    const std::vector<double> doubling = {16, 1, 8, 2, 4};
    EXPECT_NEAR(percentile(doubling, 0.1), 1.4, 1e-12);    // 0.4 of the way from 1 to 2
    EXPECT_NEAR(percentile(doubling, 0.6), 5.6, 1e-12);    // 0.4 of the way from 4 to 8
    EXPECT_NEAR(percentile(doubling, 0.975), 15.2, 1e-12);  // 0.9 of the way from 8 to 16
    EXPECT_EQ(percentile({7.0}, percentile_high), 7.0);
    expect_error([] { percentile({}, 0.5); }, {"empty"});
    expect_error([] { percentile({1.0, 2.0}, 1.5); }, {"1.5"});
    expect_error([] { summarize({1.0}); }, {"at least two"});
}

// A statistic of two values, the second the negative of the first, puts each spread in its own slot.
TEST(Bootstrap, EveryValueOfTheStatisticHasItsOwnSpread)
{
    const std::vector<double> values = {1, 2, 4, 8, 16, 32, 64};
    const auto mean_and_negative = [&](const std::vector<std::size_t>& drawn) {
        double sum = 0.0;
        for (std::size_t index : drawn)
            sum += values[index];
        const double mean = sum / static_cast<double>(drawn.size());
        return std::vector<double>{mean, -mean};
    };
    const std::vector<Spread> spreads = bootstrap(values.size(), 300, bootstrap_seed, mean_and_negative);
    ASSERT_EQ(spreads.size(), 2u);
    EXPECT_GT(spreads[0].sigma, 1.0);
    EXPECT_NEAR(spreads[1].sigma, spreads[0].sigma, 1e-12);
    EXPECT_NEAR(spreads[1].low, -spreads[0].high, 1e-12);
    EXPECT_NEAR(spreads[1].high, -spreads[0].low, 1e-12);
    EXPECT_LT(spreads[0].low, spreads[0].high);
}

// FAILURES
TEST(Bootstrap, FailureInAResampleFailsTheWholeBootstrap)
{
    int calls = 0;
    const auto fails_on_third = [&](const std::vector<std::size_t>&) {
        if (++calls == 3)
            fail("projection from Cmax did not converge");
        return std::vector<double>{1.0};
    };
    expect_error([&] { bootstrap(5, 10, bootstrap_seed, fails_on_third); },
                 {"resample 3 of 10", "did not converge"});
}

TEST(Bootstrap, BadStatisticOrSettingsFail)
{
    const auto constant = [](const std::vector<std::size_t>&) { return std::vector<double>{1.0}; };
    expect_error([&] { bootstrap(0, 10, bootstrap_seed, constant); }, {"at least one item"});
    expect_error([&] { bootstrap(5, 1, bootstrap_seed, constant); }, {"at least two resamples"});

    const auto nothing = [](const std::vector<std::size_t>&) { return std::vector<double>{}; };
    expect_error([&] { bootstrap(5, 10, bootstrap_seed, nothing); }, {"no value"});

    int calls = 0;
    const auto growing = [&](const std::vector<std::size_t>&) { return std::vector<double>(++calls < 4 ? 1 : 2, 1.0); };
    expect_error([&] { bootstrap(5, 10, bootstrap_seed, growing); }, {"resample 4 gave 2 values"});

    const auto not_finite = [](const std::vector<std::size_t>&) { return std::vector<double>{1.0, std::nan("")}; };
    expect_error([&] { bootstrap(5, 10, bootstrap_seed, not_finite); }, {"value 2", "not finite"});
}

}  // namespace
}  // namespace wirco::calib
