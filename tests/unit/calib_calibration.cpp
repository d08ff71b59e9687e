#include <cmath>
#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "support.h"

#include "calib/calibration.h"
#include "calib/measured.h"
#include "calib/periods.h"
#include "calib/samples.h"
#include "common/text.h"

namespace wirco::calib {
namespace {

using wirco::testing::expect_error;

// Corner periods of every type span 100 ps to 200 ps, so D_si may lie from 50 ps to 400 ps.
std::vector<CornerPeriod> corner_periods()
{
    std::vector<CornerPeriod> rows;
    for (int type = 1; type <= 4; ++type) {
        rows.push_back({type, "nominal", 1.0, 1.0, 150.0, 8, 1.0});
        rows.push_back({type, "Cmax", 1.17, 0.78, 200.0, 8, 1.0});
        rows.push_back({type, "Cmin", 0.83, 1.22, 100.0, 8, 1.0});
    }
    return rows;
}

MeasuredFile measured(const std::map<int, double>& periods_ps, int samples = 100)
{
    return parse_measured(measured_csv({"made for a test"}, periods_ps, samples), "test.csv");
}

Projection point_with(const std::map<int, double>& residual_pct)
{
    Projection point;
    point.start = "nominal";
    point.r_scale = 0.9;
    point.c_scale = 1.1;
    for (const auto& [type, percent] : residual_pct)
        point.residuals.push_back({type, 150.0, 150.0 * (1 + percent / 100), 1.5 * percent, percent});
    return point;
}

std::vector<std::string> kinds(const std::vector<Flag>& flags)
{
    std::vector<std::string> names;
    for (const Flag& flag : flags)
        names.push_back(flag.kind + ":" + std::to_string(flag.type));
    return names;
}

const std::map<int, double> middle = {{1, 150.0}, {2, 150.0}, {3, 150.0}, {4, 150.0}};
const std::map<int, double> no_residual = {{1, 0.0}, {2, 0.0}, {3, 0.0}, {4, 0.0}};

// RESIDUAL FLAG
TEST(CalibrationFlags, ResidualJustPastTwoPercentInEitherSign)
{
    const auto file = measured(middle);
    EXPECT_TRUE(calibration_flags(file, point_with({{1, 1.999}, {2, -1.999}, {3, 2.0}, {4, -2.0}}), corner_periods())
                    .empty());

    const auto flags =
        calibration_flags(file, point_with({{1, 2.001}, {2, 0.0}, {3, -2.001}, {4, 0.0}}), corner_periods());
    EXPECT_EQ(kinds(flags), (std::vector<std::string>{"residual:1", "residual:3"}));
    EXPECT_EQ(flags[0].line, 3);
    EXPECT_NE(flags[1].message.find("test.csv line 5, type III, median_period_ps"), std::string::npos)
        << flags[1].message;
    EXPECT_NE(flags[1].message.find("-2.00 %"), std::string::npos) << flags[1].message;
}

TEST(CalibrationFlags, ResidualThatIsNotFiniteRaisesTheFlag)
{
    const auto flags = calibration_flags(measured(middle), point_with({{1, 0.0}, {2, std::nan("")}, {3, 0.0}, {4, 0.0}}),
                                         corner_periods());
    EXPECT_EQ(kinds(flags), (std::vector<std::string>{"residual:2"}));
}

// RANGE FLAG
TEST(CalibrationFlags, RangeJustPastHalfAndTwiceTheCornerPeriods)
{
    EXPECT_TRUE(calibration_flags(measured({{1, 50.0}, {2, 400.0}, {3, 50.001}, {4, 399.999}}),
                                  point_with(no_residual), corner_periods())
                    .empty());

    const auto flags = calibration_flags(measured({{1, 49.999}, {2, 150.0}, {3, 150.0}, {4, 400.001}}),
                                         point_with(no_residual), corner_periods());
    EXPECT_EQ(kinds(flags), (std::vector<std::string>{"range:1", "range:4"}));
    EXPECT_NE(flags[0].message.find("line 3, type I, median_period_ps"), std::string::npos) << flags[0].message;
    EXPECT_NE(flags[0].message.find("50.0 ps to 400.0 ps"), std::string::npos) << flags[0].message;
    EXPECT_EQ(flags[1].line, 6);
}

// The reader never lets a value that is not finite through, so the file is built by hand here.
TEST(CalibrationFlags, RangeOfAValueThatIsNotFiniteRaisesTheFlag)
{
    for (const double bad : {std::nan(""), HUGE_VAL, -HUGE_VAL}) {
        MeasuredFile file = measured(middle);
        file.rows[1].period_ps = bad;
        const auto flags = calibration_flags(file, point_with(no_residual), corner_periods());
        EXPECT_EQ(kinds(flags), (std::vector<std::string>{"range:2"})) << bad;
    }
}

TEST(CalibrationFlags, RangeNeedsTheTypesCornerPeriods)
{
    std::vector<CornerPeriod> rows = corner_periods();
    std::erase_if(rows, [](const CornerPeriod& row) { return row.type == 3; });
    expect_error([&] { calibration_flags(measured(middle), point_with(no_residual), rows); },
                 {"type III", "no corner periods"});
}

// BOUND FLAG
TEST(CalibrationFlags, ActiveBoundNamesTheAxisAndTheColumn)
{
    Projection point = point_with(no_residual);
    point.active_bounds = {{"r_si", 0.2, true}, {"c_si", 5.0, false}};
    const MeasuredFile file = parse_measured(
        "type,device_corner,median_period_ns,samples\nI,tt,0.15,1\nII,tt,0.15,1\nIII,tt,0.15,1\nIV,tt,0.15,1\n",
        "ns.csv");
    const auto flags = calibration_flags(file, point, corner_periods());
    ASSERT_EQ(kinds(flags), (std::vector<std::string>{"bound:0", "bound:0"}));
    EXPECT_NE(flags[0].message.find("R_si sits on its lower bound 0.200 x nominal"), std::string::npos)
        << flags[0].message;
    EXPECT_NE(flags[0].message.find("ns.csv read as median_period_ns"), std::string::npos) << flags[0].message;
    EXPECT_NE(flags[1].message.find("C_si sits on its upper bound 5.000 x nominal"), std::string::npos)
        << flags[1].message;
}

// RESULT FILES
TEST(CalibrationResult, JsonHoldsThePointFlagsAndHash)
{
    Calibration calibration;
    calibration.measured_path = "test.csv";
    calibration.measured_sha256 = std::string(64, 'a');
    calibration.measured = measured({{1, 150.0}, {2, 150.0}, {3, 150.0}, {4, 600.0}});
    calibration.projection.best = point_with({{1, 1.0}, {2, 0.0}, {3, 0.0}, {4, 0.0}});
    calibration.projection.starts = {calibration.projection.best};
    calibration.flags = calibration_flags(calibration.measured, calibration.projection.best, corner_periods());

    const auto json = nlohmann::json::parse(calibration_json(calibration));
    EXPECT_EQ(json.at("r_si").get<double>(), 0.9);
    EXPECT_EQ(json.at("c_si").get<double>(), 1.1);
    EXPECT_EQ(json.at("measured_sha256").get<std::string>(), std::string(64, 'a'));
    ASSERT_EQ(json.at("flags").size(), 1u);
    EXPECT_EQ(json.at("flags")[0].at("kind"), "range");
    EXPECT_EQ(json.at("flags")[0].at("type"), "IV");
    EXPECT_EQ(json.at("comments")[0], "made for a test");
    EXPECT_EQ(json.at("types")[0].at("residual_pct").get<double>(), 1.0);

    const std::string report = calibration_markdown(calibration);
    EXPECT_NE(report.find("> made for a test"), std::string::npos) << report;
    EXPECT_NE(report.find("| C_si | 1.100 x nominal |"), std::string::npos) << report;
    EXPECT_NE(report.find("| I | 3 | 150.0 ps | 151.5 ps | 1.5 ps | 1.00 % |"), std::string::npos) << report;
    EXPECT_NE(report.find("- range: test.csv line 6, type IV"), std::string::npos) << report;
}

TEST(CalibrationResult, FlagsListIsEmptyWhenNoneIsRaised)
{
    Calibration calibration;
    calibration.measured = measured(middle);
    calibration.projection.best = point_with(no_residual);
    const auto json = nlohmann::json::parse(calibration_json(calibration));
    ASSERT_TRUE(json.at("flags").is_array());
    EXPECT_TRUE(json.at("flags").empty());
    EXPECT_NE(calibration_markdown(calibration).find("None was raised."), std::string::npos);
}

// SPREAD
TEST(CalibrationResult, WithoutSamplesTheSpreadIsNullWithItsReason)
{
    Calibration calibration;
    calibration.measured = measured(middle);
    calibration.projection.best = point_with(no_residual);
    const auto json = nlohmann::json::parse(calibration_json(calibration));
    EXPECT_TRUE(json.at("spread").is_null());
    EXPECT_NE(json.at("spread_reason").get<std::string>().find("no samples were given"), std::string::npos);

    const std::string report = calibration_markdown(calibration);
    EXPECT_NE(report.find("## Spread\n\nNo samples were given"), std::string::npos) << report;
}

TEST(CalibrationResult, SpreadIsWrittenWithItsSamplesAndHash)
{
    Calibration calibration;
    calibration.measured = measured(middle);
    calibration.projection.best = point_with(no_residual);
    calibration.samples_path = "samples.csv";
    calibration.samples_sha256 = std::string(64, 'b');
    ProjectionSpread spread;
    spread.point = "outside";
    spread.samples = 100;
    spread.resamples = 1000;
    spread.seed = 130;
    spread.r_si = {0.0045, 0.5, 0.8912, 0.9088};
    spread.c_si = {0.0011, 0.1, 1.0978, 1.1021};
    calibration.spread = spread;

    const auto json = nlohmann::json::parse(calibration_json(calibration));
    const auto& written = json.at("spread");
    EXPECT_FALSE(json.contains("spread_reason"));
    EXPECT_EQ(written.at("samples"), "samples.csv");
    EXPECT_EQ(written.at("samples_sha256"), std::string(64, 'b'));
    EXPECT_EQ(written.at("point"), "outside");
    EXPECT_EQ(written.at("sample_count"), 100);
    EXPECT_EQ(written.at("resamples"), 1000);
    EXPECT_EQ(written.at("seed"), 130);
    EXPECT_EQ(written.at("r_si").at("sigma").get<double>(), 0.0045);
    EXPECT_EQ(written.at("r_si").at("sigma_pct").get<double>(), 0.5);
    EXPECT_EQ(written.at("r_si").at("percentile_2_5").get<double>(), 0.8912);
    EXPECT_EQ(written.at("r_si").at("percentile_97_5").get<double>(), 0.9088);
    EXPECT_EQ(written.at("c_si").at("sigma").get<double>(), 0.0011);
    EXPECT_EQ(written.at("c_si").at("percentile_97_5").get<double>(), 1.1021);

    const std::string report = calibration_markdown(calibration);
    EXPECT_NE(report.find("1000 bootstrap resamples (seed 130) of the 100 samples at point outside in `samples.csv`"),
              std::string::npos)
        << report;
    EXPECT_NE(report.find("| C_si | 1.100 x nominal | 0.00110 x nominal | 0.10 % | 1.0978 x nominal | 1.1021 x "
                          "nominal |"),
              std::string::npos)
        << report;
    EXPECT_NE(report.find("| R_si | 0.900 x nominal | 0.00450 x nominal | 0.50 % |"), std::string::npos) << report;
}

// Three samples per type at outside with the given medians, the median sample in a different place for each type
std::string samples_with_medians(const std::map<int, double>& medians_ps)
{
    const std::map<int, std::vector<double>> factors = {
        {1, {0.998, 1.0, 1.003}}, {2, {1.0, 1.002, 0.997}}, {3, {1.004, 0.999, 1.0}}, {4, {1.0, 0.996, 1.001}}};
    std::string text = "sample,seed,type,point,period_ps,step_ps,group\n";
    for (int sample = 0; sample < 3; ++sample)
        for (const auto& [type, median_ps] : medians_ps)
            text += fmt::format("{},{},{},outside,{},3.0,1\n", sample, 1000 + sample, type_numeral(type),
                                median_ps * factors.at(type)[sample]);
    return text;
}

const std::map<int, double> outside_periods = {{1, 622.4317}, {2, 2979.6348}, {3, 2956.2091}, {4, 9538.7711}};

TEST(SampleMedians, MeasuredPeriodsWithinOneTenMillionthPass)
{
    const MeasuredFile file = measured(outside_periods, 3);
    std::map<int, double> medians = outside_periods;
    medians[1] *= 1 + 0.9e-7;
    medians[4] *= 1 - 0.9e-7;
    EXPECT_NO_THROW(check_sample_medians(file, parse_samples(samples_with_medians(medians), "samples.csv"), "outside"));
}

TEST(SampleMedians, MedianJustPastTheMatchNamesTheTypeAndBothValues)
{
    const MeasuredFile file = measured(outside_periods, 3);
    for (const double shift : {1.1e-7, -1.1e-7}) {
        std::map<int, double> medians = outside_periods;
        medians[3] *= 1 + shift;
        const SamplesFile samples = parse_samples(samples_with_medians(medians), "samples.csv");
        expect_error([&] { check_sample_medians(file, samples, "outside"); },
                     {"type III", "test.csv line 5", "2956.2091 ps", fmt::format("{:.6f} ps", medians[3]),
                      "3 samples at point outside in samples.csv"});
    }
}

TEST(SampleMedians, AbsentPointFails)
{
    const SamplesFile samples = parse_samples(samples_with_medians(outside_periods), "samples.csv");
    expect_error([&] { check_sample_medians(measured(outside_periods, 3), samples, "inside"); },
                 {"samples.csv", "'inside'"});
}

TEST(SampleMedians, SamplesColumnOneOffTheCountFails)
{
    const SamplesFile samples = parse_samples(samples_with_medians(outside_periods), "samples.csv");
    for (const int column : {2, 4}) {
        SCOPED_TRACE(column);
        expect_error([&] { check_sample_medians(measured(outside_periods, column), samples, "outside"); },
                     {fmt::format("type I: test.csv line 3 gives samples {}, but samples.csv holds 3 samples of type "
                                  "I at point outside",
                                  column)});
    }
}

// A median that does not match is named before a count that does not.
TEST(SampleMedians, MedianIsCheckedBeforeTheCount)
{
    std::map<int, double> medians = outside_periods;
    medians[4] *= 1.001;
    const SamplesFile samples = parse_samples(samples_with_medians(medians), "samples.csv");
    expect_error([&] { check_sample_medians(measured(outside_periods, 100), samples, "outside"); },
                 {"type IV: test.csv line 6 gives 9538.7711 ps", "median of the 3 samples"});
}

TEST(SampleMedians, CountOfTheLaterTypeIsNamed)
{
    MeasuredFile file = measured(outside_periods, 3);
    file.rows[2].samples = 4;
    const SamplesFile samples = parse_samples(samples_with_medians(outside_periods), "samples.csv");
    expect_error([&] { check_sample_medians(file, samples, "outside"); },
                 {"type III: test.csv line 5 gives samples 4", "holds 3 samples of type III"});
}

// STAND-IN FILES
TEST(NominalStandins, WrittenCsvReadsBack)
{
    const std::string text = measured_csv({"line one"}, {{1, 622.43174}, {2, 2979.6}, {3, 2956.2}, {4, 9538.8}}, 1);
    const MeasuredFile file = parse_measured(text, "written.csv");
    EXPECT_EQ(file.comments, (std::vector<std::string>{"line one"}));
    EXPECT_EQ(file.rows[0].period_ps, 622.4317);
    EXPECT_EQ(file.rows[0].samples, 1);
    expect_error([] { measured_csv({}, {{1, 622.4}, {2, 2979.6}}, 1); }, {"no row for type III"});
}

TEST(NominalStandins, CommittedFilesNameTheirCommand)
{
    for (const std::string name : {"outside", "inside"}) {
        const auto path = std::filesystem::path(WIRCO_SOURCE_DIR) / "tests/cases/standin" / (name + "_nominal.csv");
        const MeasuredFile file = read_measured(path);
        ASSERT_FALSE(file.comments.empty()) << name;
        EXPECT_NE(file.comments[0].find("make standin-nominal"), std::string::npos) << name;
        EXPECT_NE(file.comments[1].find("hidden point named " + name), std::string::npos) << name;
        EXPECT_EQ(file.period_column, "median_period_ps");
    }
}

}  // namespace
}  // namespace wirco::calib
