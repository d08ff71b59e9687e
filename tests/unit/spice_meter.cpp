#include <algorithm>
#include <cmath>
#include <limits>
#include <numbers>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "common/error.h"
#include "spice/period_meter.h"
#include "support.h"

namespace wirco::spice {
namespace {

constexpr double ps = 1e-12;

MeterSettings make_settings(int startup, int window, double ppm, int limit)
{
    MeterSettings settings;
    settings.threshold_v = 0.9;
    settings.startup_cycles = startup;
    settings.window = window;
    settings.convergence_ppm = ppm;
    settings.cycle_limit = limit;
    return settings;
}

// Trapezoid with 40 ps linear edges around given rising crossings, so interpolation is exact.
class EdgeWave {
public:
    EdgeWave(double first_crossing_s, const std::vector<double>& periods_s)
    {
        double crossing = first_crossing_s;
        for (std::size_t i = 0; i <= periods_s.size(); ++i) {
            const double next = i < periods_s.size() ? periods_s[i] : periods_s.back();
            edges_.push_back({crossing, true});
            edges_.push_back({crossing + next / 2, false});
            crossing += next;
        }
        end_s_ = crossing;
    }

    double value(double time_s) const
    {
        const auto nearest = std::min_element(edges_.begin(), edges_.end(), [&](const Edge& a, const Edge& b) {
            return std::abs(a.time_s - time_s) < std::abs(b.time_s - time_s);
        });
        const double ramp = std::clamp((time_s - nearest->time_s) / half_width_s, -1.0, 1.0);
        return nearest->rising ? 0.9 + 0.9 * ramp : 0.9 - 0.9 * ramp;
    }

    double end_s() const { return end_s_; }

private:
    struct Edge {
        double time_s;
        bool rising;
    };
    static constexpr double half_width_s = 20 * ps;
    std::vector<Edge> edges_;
    double end_s_ = 0.0;
};

// Uneven time grid, similar to accepted simulator points, never a multiple of the period.
template <typename Wave>
void feed(PeriodMeter& meter, const Wave& wave, double step_s, double end_s)
{
    double time = 0.37 * ps;
    for (int k = 0; time < end_s; ++k) {
        if (meter.add(time, wave(time)))
            return;
        time += step_s * (1.0 + 0.3 * std::sin(1.7 * k));
    }
}

void feed_edges(PeriodMeter& meter, const EdgeWave& wave, double step_s = 1.9 * ps)
{
    feed(meter, [&](double t) { return wave.value(t); }, step_s, wave.end_s());
}

std::string failure_of(PeriodMeter& meter, const EdgeWave& wave)
{
    try {
        feed_edges(meter, wave);
        meter.finish();
    } catch (const Error& error) {
        return error.what();
    }
    return {};
}

double spread_ppm(std::vector<double> periods)
{
    const auto [least, greatest] = std::minmax_element(periods.begin(), periods.end());
    double sum = 0.0;
    for (double period : periods)
        sum += period;
    return (*greatest - *least) / (sum / static_cast<double>(periods.size())) * 1e6;
}

// KNOWN PERIOD
TEST(PeriodMeter, SineGivesPeriodWithinOnePpm)
{
    const double period = 587.3 * ps;
    PeriodMeter meter(make_settings(3, 8, 10.0, 60));
    const auto sine = [&](double t) { return 0.9 + 0.9 * std::sin(2 * std::numbers::pi * t / period - 2.0); };

    feed(meter, sine, period / 200 * 0.97, 100 * period);

    ASSERT_TRUE(meter.converged());
    const MeterResult result = meter.result();
    EXPECT_LT(std::abs(result.period_s / period - 1.0), 1e-6) << result.period_s;
    EXPECT_EQ(result.cycles, 11);
    EXPECT_LE(result.spread_ppm, 10.0);
    EXPECT_NO_THROW(meter.finish());
}

TEST(PeriodMeter, TrapezoidGivesExactPeriod)
{
    const double period = 587.3 * ps;
    PeriodMeter meter(make_settings(2, 5, 1.0, 40));
    feed_edges(meter, EdgeWave(113.1 * ps, std::vector<double>(30, period)));

    ASSERT_TRUE(meter.converged());
    EXPECT_NEAR(meter.result().period_s / period, 1.0, 1e-9);
    EXPECT_EQ(meter.result().cycles, 7);
}

TEST(PeriodMeter, StartupPeriodsAreSkipped)
{
    const std::vector<double> periods(20, 500 * ps);
    PeriodMeter without_startup(make_settings(0, 4, 100.0, 20));
    PeriodMeter with_startup(make_settings(3, 4, 100.0, 20));
    feed_edges(without_startup, EdgeWave(50 * ps, periods));
    feed_edges(with_startup, EdgeWave(50 * ps, periods));

    EXPECT_EQ(without_startup.result().cycles, 4);
    EXPECT_EQ(with_startup.result().cycles, 7);
}

TEST(PeriodMeter, SampleOnThresholdCountsOnce)
{
    PeriodMeter meter(make_settings(0, 2, 100.0, 10));
    const std::vector<std::pair<double, double>> points = {
        {0, 0.0}, {1, 0.9}, {2, 1.8}, {3, 0.0}, {4, 0.9}, {5, 1.8}, {6, 0.9}, {7, 0.0}, {8, 1.8}};
    for (const auto& [time, value] : points)
        meter.add(time * ps, value);

    EXPECT_EQ(meter.crossings_seen(), 3);
    EXPECT_EQ(meter.periods_seen(), 2);
}

// CONVERGENCE BOUND AND CYCLE LIMIT
TEST(PeriodMeter, DriftFailsAtCycleLimitWithSpread)
{
    for (const double ratio : {1.001, 1.0 / 1.001}) {
        std::vector<double> periods;
        for (int i = 1; i <= 40; ++i)
            periods.push_back(500 * ps * std::pow(ratio, i));

        PeriodMeter meter(make_settings(2, 4, 100.0, 20));
        const std::string message = failure_of(meter, EdgeWave(50 * ps, periods));

        const double expected = spread_ppm({periods[16], periods[17], periods[18], periods[19]});
        EXPECT_NEAR(expected, 3000.0, 10.0);
        EXPECT_NE(message.find("within 20 cycles"), std::string::npos) << message;
        EXPECT_NE(message.find(fmt::format("spread {:.3f} ppm", expected)), std::string::npos) << message;
        EXPECT_EQ(meter.periods_seen(), 20);
        EXPECT_FALSE(meter.converged());
    }
}

std::vector<double> settling_periods()
{
    std::vector<double> periods;
    for (int i = 1; i <= 6; ++i)
        periods.push_back(500 * ps * (1.0 + 0.01 * i));
    periods.insert(periods.end(), 14, 600 * ps);
    return periods;
}

TEST(PeriodMeter, ConvergesOnLastAllowedCycle)
{
    PeriodMeter meter(make_settings(2, 4, 100.0, 10));
    feed_edges(meter, EdgeWave(50 * ps, settling_periods()));

    ASSERT_TRUE(meter.converged());
    EXPECT_EQ(meter.result().cycles, 10);
    EXPECT_NEAR(meter.result().period_s / (600 * ps), 1.0, 1e-9);
}

TEST(PeriodMeter, FailsOneCycleShortOfConvergence)
{
    PeriodMeter meter(make_settings(2, 4, 100.0, 9));
    const std::string message = failure_of(meter, EdgeWave(50 * ps, settling_periods()));

    EXPECT_NE(message.find("within 9 cycles"), std::string::npos) << message;
    EXPECT_EQ(meter.periods_seen(), 9);
}

std::vector<double> alternating_periods(double target_ppm)
{
    const double delta = target_ppm * 1e-6 / (1.0 - target_ppm * 1e-6 / 2);
    std::vector<double> periods;
    for (int i = 0; i < 12; ++i)
        periods.push_back(i % 2 == 0 ? 500 * ps : 500 * ps * (1.0 + delta));
    return periods;
}

TEST(PeriodMeter, SpreadJustInsideBoundConverges)
{
    PeriodMeter meter(make_settings(0, 4, 100.0, 8));
    feed_edges(meter, EdgeWave(50 * ps, alternating_periods(99.0)));

    ASSERT_TRUE(meter.converged());
    EXPECT_NEAR(meter.result().spread_ppm, 99.0, 1e-3);
    EXPECT_EQ(meter.result().cycles, 4);
}

TEST(PeriodMeter, SpreadJustPastBoundFails)
{
    PeriodMeter meter(make_settings(0, 4, 100.0, 8));
    const std::string message = failure_of(meter, EdgeWave(50 * ps, alternating_periods(101.0)));

    EXPECT_NE(message.find("spread 101.000 ppm"), std::string::npos) << message;
    EXPECT_EQ(meter.periods_seen(), 8);
}

// DATA ENDS EARLY
TEST(PeriodMeter, FlatProbeNeverCrosses)
{
    PeriodMeter meter(make_settings(2, 4, 100.0, 20));
    for (int k = 0; k < 1000; ++k)
        meter.add(k * ps, 0.5);

    try {
        meter.finish();
        FAIL() << "finish passed without a crossing";
    } catch (const Error& error) {
        EXPECT_STREQ(error.what(), "the probe never crossed 0.9 V");
    }
}

TEST(PeriodMeter, FallingCrossingIsNotCounted)
{
    PeriodMeter meter(make_settings(2, 4, 100.0, 20));
    for (int k = 0; k < 1000; ++k)
        meter.add(k * ps, k < 100 ? 1.8 : (k < 120 ? 1.8 - 0.09 * (k - 100) : 0.0));

    EXPECT_EQ(meter.crossings_seen(), 0);
    EXPECT_THROW(meter.finish(), Error);
}

TEST(PeriodMeter, TooFewCrossingsFailAtFinish)
{
    PeriodMeter meter(make_settings(2, 4, 100.0, 20));
    const std::string message = failure_of(meter, EdgeWave(50 * ps, std::vector<double>(3, 500 * ps)));

    EXPECT_NE(message.find("after 4 rising crossings"), std::string::npos) << message;
}

TEST(PeriodMeter, UnconvergedDataFailsAtFinishWithSpread)
{
    PeriodMeter meter(make_settings(0, 4, 100.0, 40));
    const std::string message = failure_of(meter, EdgeWave(50 * ps, alternating_periods(150.0)));

    EXPECT_NE(message.find("without convergence"), std::string::npos) << message;
    EXPECT_NE(message.find("spread 150.000 ppm"), std::string::npos) << message;
}

// BAD INPUT
TEST(PeriodMeter, RepeatedTimeFails)
{
    PeriodMeter meter(make_settings(2, 4, 100.0, 20));
    meter.add(1 * ps, 0.0);
    EXPECT_THROW(meter.add(1 * ps, 0.1), Error);
}

TEST(PeriodMeter, EarlierTimeFails)
{
    PeriodMeter meter(make_settings(2, 4, 100.0, 20));
    meter.add(2 * ps, 0.0);
    EXPECT_THROW(meter.add(1 * ps, 0.1), Error);
}

TEST(PeriodMeter, NonFinitePointFails)
{
    PeriodMeter meter(make_settings(2, 4, 100.0, 20));
    meter.add(1 * ps, 0.0);
    EXPECT_THROW(meter.add(2 * ps, std::numeric_limits<double>::quiet_NaN()), Error);
    EXPECT_THROW(meter.add(std::numeric_limits<double>::infinity(), 0.0), Error);
}

TEST(PeriodMeter, ConvergedIsSticky)
{
    PeriodMeter meter(make_settings(0, 3, 100.0, 10));
    feed_edges(meter, EdgeWave(50 * ps, std::vector<double>(10, 500 * ps)));
    ASSERT_TRUE(meter.converged());
    const MeterResult before = meter.result();

    EXPECT_TRUE(meter.add(0.0, std::numeric_limits<double>::quiet_NaN()));
    EXPECT_TRUE(meter.add(1.0, 1.8));
    EXPECT_EQ(meter.result().period_s, before.period_s);
    EXPECT_EQ(meter.result().cycles, before.cycles);
}

TEST(PeriodMeter, ResultBeforeConvergenceFails)
{
    PeriodMeter meter(make_settings(2, 4, 100.0, 20));
    EXPECT_THROW(meter.result(), Error);
}

// CROSSINGS GIVEN DIRECTLY
TEST(PeriodMeter, GivenCrossingsPickTheSameWindowAsTheWaveform)
{
    const std::vector<double> periods = {520 * ps, 507 * ps, 501 * ps, 500 * ps, 500 * ps, 500 * ps, 500 * ps};
    PeriodMeter from_wave(make_settings(2, 4, 100.0, 20));
    feed_edges(from_wave, EdgeWave(50 * ps, periods));
    PeriodMeter from_crossings(make_settings(2, 4, 100.0, 20));
    double time = 0.0;
    from_crossings.add_crossing(time);
    for (double period : periods)
        from_crossings.add_crossing(time += period);

    ASSERT_TRUE(from_wave.converged());
    ASSERT_TRUE(from_crossings.converged());
    EXPECT_EQ(from_crossings.result().cycles, from_wave.result().cycles);
    EXPECT_NEAR(from_crossings.result().period_s, from_wave.result().period_s, 1e-6 * ps);
}

TEST(PeriodMeter, GivenCrossingThatDoesNotAdvanceFails)
{
    PeriodMeter meter(make_settings(2, 4, 100.0, 20));
    meter.add_crossing(1e-9);
    wirco::testing::expect_error([&] { meter.add_crossing(1e-9); }, {"strictly increase"});
    wirco::testing::expect_error([&] { meter.add_crossing(0.5e-9); }, {"strictly increase"});
    wirco::testing::expect_error([&] { meter.add_crossing(std::numeric_limits<double>::infinity()); }, {"finite"});
}

// SETTINGS
TEST(PeriodMeter, SettingsAreChecked)
{
    EXPECT_THROW(PeriodMeter(make_settings(2, 1, 100.0, 20)), Error);
    EXPECT_THROW(PeriodMeter(make_settings(-1, 4, 100.0, 20)), Error);
    EXPECT_THROW(PeriodMeter(make_settings(2, 4, 0.0, 20)), Error);
    EXPECT_THROW(PeriodMeter(make_settings(2, 4, std::numeric_limits<double>::quiet_NaN(), 20)), Error);
    EXPECT_THROW(PeriodMeter(make_settings(2, 4, 100.0, 5)), Error);
    EXPECT_NO_THROW(PeriodMeter(make_settings(2, 4, 100.0, 6)));

    MeterSettings no_threshold = make_settings(2, 4, 100.0, 20);
    no_threshold.threshold_v = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(PeriodMeter{no_threshold}, Error);
}

}  // namespace
}  // namespace wirco::spice
