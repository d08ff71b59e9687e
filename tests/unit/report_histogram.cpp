#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "support.h"

#include "calib/periods.h"
#include "calib/samples.h"
#include "report/histogram.h"

namespace wirco::report {
namespace {

using wirco::testing::expect_error;

constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();
constexpr double infinite = std::numeric_limits<double>::infinity();

// Three samples of type I at point outside
calib::PointSamples three_samples()
{
    calib::PointSamples samples;
    samples.point = "outside";
    samples.samples = {0, 1, 2};
    samples.periods_ps[1] = {596.0, 600.0, 603.0};
    return samples;
}

std::vector<calib::CornerPeriod> type_one_corners()
{
    return {
        {1, "nominal", 1.0, 1.0, 600.0, 8, 1.0},
        {1, "calibrated", 1.2, 0.6, 613.53, 8, 1.0},
    };
}

std::vector<int> counts_of(const std::vector<Bin>& bins)
{
    std::vector<int> counts;
    for (const Bin& bin : bins)
        counts.push_back(bin.count);
    return counts;
}

// HAND CALCULATION
// Corner 600 ps against samples of 596, 600 and 603 ps:
//   (600 - 596) / 596 x 100 = 4 / 596 x 100 = +0.671141 %, bin 2 [+0.50, +0.75)
//   (600 - 600) / 600 x 100 = 0 %,                          bin 0 [0, +0.25)
//   (600 - 603) / 603 x 100 = -3 / 603 x 100 = -0.497512 %, bin -2 [-0.50, -0.25)
// so the bins run from -2 to 2 with counts 1, 0, 1, 0, 1.
TEST(ReportHistogram, ThreeSamplesMatchTheHandCalculation)
{
    const std::vector<TypeHistogram> histograms =
        error_histograms(type_one_corners(), {"nominal"}, three_samples(), {1});
    ASSERT_EQ(histograms.size(), 1u);
    ASSERT_EQ(histograms[0].corners.size(), 1u);
    const CornerHistogram& nominal = histograms[0].corners[0];

    ASSERT_EQ(nominal.errors_pct.size(), 3u);
    EXPECT_NEAR(nominal.errors_pct[0], 0.671141, 1e-6);
    EXPECT_EQ(nominal.errors_pct[1], 0.0);
    EXPECT_NEAR(nominal.errors_pct[2], -0.497512, 1e-6);

    ASSERT_EQ(nominal.bins.size(), 5u);
    EXPECT_EQ(nominal.bins.front().index, -2);
    EXPECT_EQ(nominal.bins.back().index, 2);
    EXPECT_EQ(counts_of(nominal.bins), (std::vector<int>{1, 0, 1, 0, 1}));
}

// The sign follows the findings report: a corner slower than the sample gives a positive error.
TEST(ReportHistogram, SlowerCornerGivesAPositiveError)
{
    EXPECT_GT(error_pct(610.0, 600.0), 0.0);
    EXPECT_LT(error_pct(590.0, 600.0), 0.0);
}

// EDGES
// 613.53 ps against 612 ps is +0.25 % in decimals, and the division gives 0.24999999999999553.
TEST(ReportHistogram, ValueOnAnUpperEdgeGoesToTheUpperBin)
{
    ASSERT_LT(error_pct(613.53, 612.0), 0.25);
    EXPECT_EQ(bin_index(error_pct(613.53, 612.0)), 1);
    EXPECT_EQ(bin_index(0.25), 1);
    EXPECT_EQ(bin_index(0.0), 0);
}

// One step in the samples' sixth decimal moves the error by 1.6e-7 %, far more than the edge allowance.
TEST(ReportHistogram, ValueJustBelowAnEdgeStaysInTheLowerBin)
{
    EXPECT_EQ(bin_index(error_pct(613.53, 612.000001)), 0);
    EXPECT_EQ(bin_index(0.25 - 1e-7), 0);
    EXPECT_EQ(bin_index(-1e-7), -1);
}

// 594.51 ps against 596 ps is -0.25 % in decimals, and the division gives -0.2500000000000015.
TEST(ReportHistogram, NegativeEdgesHoldTheirLowerEdge)
{
    ASSERT_LT(error_pct(594.51, 596.0), -0.25);
    EXPECT_EQ(bin_index(error_pct(594.51, 596.0)), -1);
    EXPECT_EQ(bin_index(-0.25), -1);
    EXPECT_EQ(bin_index(error_pct(594.51, 596.000001)), -2);
}

TEST(ReportHistogram, CalibratedCornerOnAnEdgeCountsInTheUpperBin)
{
    calib::PointSamples samples;
    samples.point = "outside";
    samples.samples = {0};
    samples.periods_ps[1] = {612.0};
    const auto histograms = error_histograms(type_one_corners(), {"calibrated"}, samples, {1});
    ASSERT_EQ(histograms[0].corners[0].bins.size(), 1u);
    EXPECT_EQ(histograms[0].corners[0].bins[0].index, 1);
    EXPECT_EQ(histograms[0].corners[0].bins[0].count, 1);
}

// LOWEST AND HIGHEST BIN
TEST(ReportHistogram, UnequalValuesGiveTheSameBinsInBothOrders)
{
    const std::vector<Bin> rising = bin_errors({-0.6, 0.3});
    const std::vector<Bin> falling = bin_errors({0.3, -0.6});
    for (const std::vector<Bin>& bins : {rising, falling}) {
        ASSERT_EQ(bins.size(), 5u);
        EXPECT_EQ(bins.front().index, -3);
        EXPECT_EQ(bins.back().index, 1);
        EXPECT_EQ(counts_of(bins), (std::vector<int>{1, 0, 0, 0, 1}));
    }
}

TEST(ReportHistogram, CountsSumToTheSampleCount)
{
    const std::vector<double> errors = {-1.1, -0.2, 0.0, 0.1, 0.24, 0.25, 2.0, 2.0};
    int total = 0;
    for (const Bin& bin : bin_errors(errors))
        total += bin.count;
    EXPECT_EQ(total, 8);
}

// GARBLED INPUT
TEST(ReportHistogram, NoSamplesFail)
{
    calib::PointSamples samples;
    samples.point = "outside";
    expect_error([&] { error_histograms(type_one_corners(), {"nominal"}, samples, {1}); },
                 {"no samples at point outside"});
    expect_error([] { bin_errors({}); }, {"no error to bin"});
    expect_error([] { period_errors_pct(600.0, {}, "type I at corner nominal"); },
                 {"type I at corner nominal", "no sample period"});
}

TEST(ReportHistogram, TypeWithoutSamplesFails)
{
    expect_error([] { error_histograms(type_one_corners(), {"nominal"}, three_samples(), {1, 3}); },
                 {"type III has no samples at point outside"});

    calib::PointSamples short_of_one = three_samples();
    short_of_one.periods_ps[1].pop_back();
    expect_error([&] { error_histograms(type_one_corners(), {"nominal"}, short_of_one, {1}); },
                 {"type I has 2 samples at point outside, not 3"});
}

TEST(ReportHistogram, BadCornerPeriodFails)
{
    for (const double period : {0.0, -600.0, not_a_number, infinite}) {
        std::vector<calib::CornerPeriod> corners = type_one_corners();
        corners[0].period_ps = period;
        expect_error([&] { error_histograms(corners, {"nominal"}, three_samples(), {1}); },
                     {"type I at corner nominal", "not a finite value above zero"});
    }
}

TEST(ReportHistogram, BadSamplePeriodFails)
{
    for (const double period : {0.0, -600.0, not_a_number, infinite}) {
        calib::PointSamples samples = three_samples();
        samples.periods_ps[1][1] = period;
        expect_error([&] { error_histograms(type_one_corners(), {"nominal"}, samples, {1}); },
                     {"type I, sample 1 at point outside", "not a finite value above zero"});
        expect_error([&] { period_errors_pct(600.0, samples.periods_ps[1], "type I at corner nominal"); },
                     {"sample period 2 of 3", "not a finite value above zero"});
    }
}

TEST(ReportHistogram, MissingCornerFails)
{
    expect_error([] { error_histograms(type_one_corners(), {"nominal", "Cmax"}, three_samples(), {1}); },
                 {"type I has no simulated period at corner Cmax"});
    expect_error([] { error_histograms(type_one_corners(), {}, three_samples(), {1}); }, {"no corner"});

    std::vector<calib::CornerPeriod> twice = type_one_corners();
    twice.push_back(twice.front());
    expect_error([&] { error_histograms(twice, {"nominal"}, three_samples(), {1}); },
                 {"type I has 2 simulated periods at corner nominal"});
}

TEST(ReportHistogram, ErrorsThatCannotBeBinnedFail)
{
    expect_error([] { bin_index(not_a_number); }, {"not finite"});
    expect_error([] { bin_index(infinite); }, {"not finite"});
    expect_error([] { bin_index(1.0, 0.0); }, {"bin width"});
    expect_error([] { bin_errors({0.0, 1e5}); }, {"different units"});
}

// FILES
TEST(ReportHistogram, CsvHoldsEveryBinOfEveryCornerInOrder)
{
    const auto histograms =
        error_histograms(type_one_corners(), {"nominal", "calibrated"}, three_samples(), {1});
    const std::string text = histogram_csv(histograms[0], {"samples.csv", "abc123", "outside"});

    EXPECT_NE(text.find("# error_pct = (D_corner - D_sample) / D_sample x 100"), std::string::npos) << text;
    EXPECT_NE(text.find("0.25 % wide"), std::string::npos) << text;
    EXPECT_NE(text.find("# Samples: the 3 at point outside in samples.csv, SHA-256 abc123."), std::string::npos)
        << text;
    const std::string table = text.substr(text.find(std::string(histogram_header)));

    // Calibrated: (613.53 - 596) / 596 = +2.941 %, (613.53 - 600) / 600 = +2.255 %, (613.53 - 603) / 603 = +1.746 %
    const std::string expected = std::string(histogram_header) + "\n"
                                 "nominal,1.000000,1.000000,600.0000,-0.50,-0.25,1\n"
                                 "nominal,1.000000,1.000000,600.0000,-0.25,0.00,0\n"
                                 "nominal,1.000000,1.000000,600.0000,0.00,0.25,1\n"
                                 "nominal,1.000000,1.000000,600.0000,0.25,0.50,0\n"
                                 "nominal,1.000000,1.000000,600.0000,0.50,0.75,1\n"
                                 "calibrated,1.200000,0.600000,613.5300,1.50,1.75,1\n"
                                 "calibrated,1.200000,0.600000,613.5300,1.75,2.00,0\n"
                                 "calibrated,1.200000,0.600000,613.5300,2.00,2.25,0\n"
                                 "calibrated,1.200000,0.600000,613.5300,2.25,2.50,1\n"
                                 "calibrated,1.200000,0.600000,613.5300,2.50,2.75,0\n"
                                 "calibrated,1.200000,0.600000,613.5300,2.75,3.00,1\n";
    EXPECT_EQ(table, expected);
}

TEST(ReportHistogram, TextHistogramGivesEachBinItsBar)
{
    const auto histograms = error_histograms(type_one_corners(), {"nominal"}, three_samples(), {1});
    const std::string text = histogram_text(histograms[0]);
    EXPECT_NE(text.find("nominal     C 1.000  R 1.000  600.0 ps\n"), std::string::npos) << text;
    EXPECT_NE(text.find("   -0.50 to  -0.25 %    1  #\n"), std::string::npos) << text;
    EXPECT_NE(text.find("   -0.25 to  +0.00 %    0\n"), std::string::npos) << text;

    const std::string section = histograms_markdown(histograms, {"samples.csv", "abc123", "outside"});
    EXPECT_NE(section.find("## Histograms"), std::string::npos) << section;
    EXPECT_NE(section.find("### Type I\n"), std::string::npos) << section;
    EXPECT_NE(histograms_markdown({}, {}).find("No samples were given"), std::string::npos);
}

}  // namespace
}  // namespace wirco::report
