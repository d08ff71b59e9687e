#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "cli_support.h"
#include "support.h"
#include "calib/bootstrap.h"
#include "common/text.h"

namespace {

namespace fs = std::filesystem;
using wirco::read_text;
using wirco::testing::Outcome;
using wirco::testing::root;
using wirco::testing::run_wirco;
using wirco::testing::sha256sum;
using wirco::testing::TemporaryFolder;

const fs::path outside_nominal = root / "tests/cases/standin/outside_nominal.csv";
const fs::path inside_nominal = root / "tests/cases/standin/inside_nominal.csv";

Outcome calibrate(const fs::path& out, const fs::path& measured, const std::string& extra = "")
{
    return run_wirco("calibrate --measured " + measured.string() + " --out " + out.string() + " --jobs 2" + extra +
                         wirco::testing::main_job_cache(),
                     out / "stdout.txt");
}

// The period column of a measured CSV as written, by type numeral
std::map<std::string, std::string> written_periods(const fs::path& measured)
{
    std::map<std::string, std::string> periods;
    const std::string text = read_text(measured);
    std::size_t start = 0;
    while (start < text.size()) {
        const std::size_t end = text.find('\n', start);
        const std::string line = text.substr(start, end - start);
        start = end == std::string::npos ? text.size() : end + 1;
        if (line.empty() || line.starts_with('#') || line.starts_with("type,"))
            continue;
        const std::size_t first = line.find(',');
        const std::size_t second = line.find(',', first + 1);
        const std::size_t third = line.find(',', second + 1);
        periods[line.substr(0, first)] = line.substr(second + 1, third - second - 1);
    }
    return periods;
}

// Nine samples a type at outside whose median is the measured period as written, the others spread by
// steps of 0.2 % in an order of their own for each type, and the inside point's periods as nine copies.
std::string samples_around(const fs::path& outside, const fs::path& inside)
{
    const std::map<std::string, std::string> outside_periods = written_periods(outside);
    const std::map<std::string, std::string> inside_periods = written_periods(inside);
    const std::map<std::string, int> strides = {{"I", 1}, {"II", 2}, {"III", 4}, {"IV", 5}};
    std::string text = "# made for a test\nsample,seed,type,point,period_ps,step_ps,group\n";
    for (int sample = 0; sample < 9; ++sample) {
        for (const auto& [type, stride] : strides) {
            const int offset = (sample * stride) % 9 - 4;
            const std::string& period = outside_periods.at(type);
            const std::string written =
                offset == 0 ? period : fmt::format("{:.6f}", std::stod(period) * (1 + 0.002 * offset));
            text += fmt::format("{},{},{},outside,{},3.0,1\n", sample, 1000 + sample, type, written);
            text += fmt::format("{},{},{},inside,{},3.0,1\n", sample, 1000 + sample, type, inside_periods.at(type));
        }
    }
    return text;
}

// One row of a histogram CSV
struct HistogramRow {
    std::string corner;
    double c_scale = 0.0;
    double r_scale = 0.0;
    double period_ps = 0.0;
    int count = 0;
};

std::vector<HistogramRow> histogram_rows(const fs::path& csv)
{
    std::vector<HistogramRow> rows;
    std::stringstream text(read_text(csv));
    std::string line;
    while (std::getline(text, line)) {
        if (line.starts_with('#') || line.starts_with("corner,"))
            continue;
        std::vector<std::string> fields;
        std::stringstream columns(line);
        std::string field;
        while (std::getline(columns, field, ','))
            fields.push_back(field);
        if (fields.size() != 7)
            ADD_FAILURE() << csv << ": " << line;
        else
            rows.push_back({fields[0], std::stod(fields[1]), std::stod(fields[2]), std::stod(fields[3]),
                            std::stoi(fields[6])});
    }
    return rows;
}

// Each corner's counts, summed over its bins
std::map<std::string, int> corner_counts(const std::vector<HistogramRow>& rows)
{
    std::map<std::string, int> counts;
    for (const HistogramRow& row : rows)
        counts[row.corner] += row.count;
    return counts;
}

bool starts_as_png(const fs::path& file)
{
    const std::string text = read_text(file);
    return text.starts_with(std::string("\x89PNG\r\n\x1a\n", 8));
}

}  // namespace

TEST(CalibrateCommand, NominalStandinsGiveTheirPointsWithTheirHashes)
{
    TemporaryFolder out{"wirco_calibrate"};
    const Outcome first = calibrate(out.path(), outside_nominal);
    ASSERT_EQ(first.status, 0) << first.output;
    const auto outside = nlohmann::json::parse(read_text(out.path() / "calibration.json"));
    EXPECT_EQ(outside.at("measured_sha256").get<std::string>(), sha256sum(outside_nominal));
    EXPECT_TRUE(outside.at("flags").empty());
    EXPECT_NEAR(outside.at("c_si").get<double>(), 1.20, 0.012);
    EXPECT_NEAR(outside.at("r_si").get<double>(), 0.60, 0.018);
    EXPECT_NE(first.output.find("x nominal"), std::string::npos);
    EXPECT_TRUE(outside.at("spread").is_null());
    EXPECT_NE(outside.at("spread_reason").get<std::string>().find("no samples were given"), std::string::npos);

    // The second calibration replaces the first's pair in the same folder
    const Outcome second = calibrate(out.path(), inside_nominal);
    ASSERT_EQ(second.status, 0) << second.output;
    EXPECT_NE(second.output.find("no worker was started"), std::string::npos) << second.output;
    const auto inside = nlohmann::json::parse(read_text(out.path() / "calibration.json"));
    EXPECT_EQ(inside.at("measured_sha256").get<std::string>(), sha256sum(inside_nominal));
    EXPECT_NEAR(inside.at("c_si").get<double>(), 1.03, 0.0103);
    EXPECT_NEAR(inside.at("r_si").get<double>(), 0.95, 0.0285);
    const std::string report = read_text(out.path() / "calibration.md");
    EXPECT_NE(report.find("hidden point named inside"), std::string::npos) << report;
    EXPECT_EQ(report.find("hidden point named outside"), std::string::npos) << report;
}

// A header in ns over periods in ps reads every period 1000 times too long (D9).
TEST(CalibrateCommand, NsHeaderOverPicosecondValuesRaisesTheRangeFlag)
{
    TemporaryFolder out{"wirco_calibrate_ns"};
    std::string text = read_text(outside_nominal);
    text = wirco::replace_all(text, "median_period_ps", "median_period_ns");
    const fs::path measured = out.write("ns_over_ps.csv", text);

    const Outcome outcome = calibrate(out.path(), measured);
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find("flag range"), std::string::npos) << outcome.output;
    EXPECT_NE(outcome.output.find("line 4, type I, median_period_ns"), std::string::npos) << outcome.output;
    EXPECT_NE(outcome.output.find("line 7, type IV, median_period_ns"), std::string::npos) << outcome.output;

    const auto result = nlohmann::json::parse(read_text(out.path() / "calibration.json"));
    int range_flags = 0;
    for (const auto& flag : result.at("flags"))
        range_flags += flag.at("kind") == "range";
    EXPECT_EQ(range_flags, 4);
    EXPECT_TRUE(fs::exists(out.path() / "calibration.md"));
}

// The reader fails before any run, and the older pair must be gone.
TEST(CalibrateCommand, GarbledFileLeavesNoOlderResult)
{
    TemporaryFolder out{"wirco_calibrate_garbled"};
    out.write("calibration.json", "{\"r_si\": 0.6, \"c_si\": 1.2, \"flags\": []}\n");
    out.write("calibration.md", "# Calibration\n");
    std::string text = read_text(outside_nominal);
    text = wirco::replace_all(text, "2987.3909", "29x7.3909");
    const fs::path measured = out.write("garbled.csv", text);

    const Outcome outcome = calibrate(out.path(), measured);
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find("line 5"), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(out.path() / "calibration.json"));
    EXPECT_FALSE(fs::exists(out.path() / "calibration.md"));
}

// SPREAD
TEST(CalibrateCommand, SamplesAndPointGoTogether)
{
    TemporaryFolder out{"wirco_calibrate_pair"};
    const fs::path samples = out.write("samples.csv", samples_around(outside_nominal, inside_nominal));
    out.write("calibration.json", "{\"r_si\": 0.6, \"c_si\": 1.2, \"flags\": []}\n");

    const Outcome without_point = calibrate(out.path(), outside_nominal, " --samples " + samples.string());
    EXPECT_EQ(without_point.status, 1) << without_point.output;
    EXPECT_NE(without_point.output.find("--samples and --point must be given together, and only --samples was given"),
              std::string::npos)
        << without_point.output;
    EXPECT_FALSE(fs::exists(out.path() / "calibration.json"));

    const Outcome without_samples = calibrate(out.path(), outside_nominal, " --point outside");
    EXPECT_EQ(without_samples.status, 1) << without_samples.output;
    EXPECT_NE(without_samples.output.find("only --point was given"), std::string::npos) << without_samples.output;
}

// Type II's sample median moved by 0.01 %: the samples belong to another measurement and no run may start.
TEST(CalibrateCommand, SamplesOfAnotherMeasurementNameTheType)
{
    TemporaryFolder out{"wirco_calibrate_other"};
    const std::string period = written_periods(outside_nominal).at("II");
    const std::string moved = fmt::format("{:.4f}", std::stod(period) * 1.0001);
    const fs::path samples = out.write(
        "samples.csv",
        wirco::replace_all(samples_around(outside_nominal, inside_nominal), ",II,outside," + period + ",",
                           ",II,outside," + moved + ","));

    const Outcome outcome =
        calibrate(out.path(), outside_nominal, " --samples " + samples.string() + " --point outside");
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find("type II: " + outside_nominal.string() + " line 5 gives " + period + " ps"),
              std::string::npos)
        << outcome.output;
    EXPECT_NE(outcome.output.find("median of the 9 samples at point outside"), std::string::npos) << outcome.output;
    EXPECT_NE(outcome.output.find(moved), std::string::npos) << outcome.output;
    EXPECT_EQ(outcome.output.find("worker"), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(out.path() / "calibration.json"));
}

// The spread and histograms of nine samples and the run without samples, each a calibration of its own, and the
// histograms of the committed samples from the main job.
TEST(CalibrateCommand, SamplesGiveTheSpreadAndTheHistograms)
{
    TemporaryFolder out{"wirco_calibrate_spread"};
    const fs::path samples = out.write("samples.csv", samples_around(outside_nominal, inside_nominal));
    const fs::path nine = out.write("outside_nine.csv", wirco::replace_all(read_text(outside_nominal), ",1\n", ",9\n"));

    const Outcome outcome = calibrate(out.path(), nine, " --samples " + samples.string() + " --point outside");
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    EXPECT_NE(outcome.output.find("spread over 9 samples at point outside"), std::string::npos) << outcome.output;

    const auto result = nlohmann::json::parse(read_text(out.path() / "calibration.json"));
    EXPECT_FALSE(result.contains("spread_reason"));
    const auto& spread = result.at("spread");
    EXPECT_EQ(spread.at("samples").get<std::string>(), samples.string());
    EXPECT_EQ(spread.at("samples_sha256").get<std::string>(), sha256sum(samples));
    EXPECT_EQ(spread.at("point"), "outside");
    EXPECT_EQ(spread.at("sample_count"), 9);
    EXPECT_EQ(spread.at("resamples"), wirco::calib::bootstrap_resamples);
    EXPECT_EQ(spread.at("seed"), wirco::calib::bootstrap_seed);
    for (const std::string axis : {"r_si", "c_si"}) {
        const double calibrated = result.at(axis).get<double>();
        const double sigma = spread.at(axis).at("sigma").get<double>();
        EXPECT_GT(sigma, 0.0) << axis;
        EXPECT_TRUE(std::isfinite(sigma)) << axis;
        EXPECT_NEAR(spread.at(axis).at("sigma_pct").get<double>(), sigma / calibrated * 100, 1e-9) << axis;
        EXPECT_LT(spread.at(axis).at("percentile_2_5").get<double>(),
                  spread.at(axis).at("percentile_97_5").get<double>())
            << axis;
    }

    const std::string report = read_text(out.path() / "calibration.md");
    EXPECT_NE(report.find("## Spread"), std::string::npos) << report;
    EXPECT_NE(report.find("the 9 samples at point outside"), std::string::npos) << report;
    for (const auto& [corner, count] : corner_counts(histogram_rows(out.path() / "histograms/type1.csv")))
        EXPECT_EQ(count, 9) << corner;

    // HISTOGRAMS OF THE COMMITTED SAMPLES
    // The main job's calibration of the committed stand-ins
    const fs::path main_job = wirco::testing::main_job;
    ASSERT_TRUE(fs::is_regular_file(main_job / "calibration.json")) << "the fixture main_job writes " << main_job;
    const std::set<std::string> corners = {"nominal", "Cmax", "Cmin", "RCmax", "RCmin", "calibrated"};
    for (int type = 1; type <= 4; ++type) {
        const fs::path csv = main_job / fmt::format("histograms/type{}.csv", type);
        ASSERT_TRUE(fs::exists(csv)) << csv;
        const std::map<std::string, int> counts = corner_counts(histogram_rows(csv));
        std::set<std::string> found;
        for (const auto& [corner, count] : counts) {
            found.insert(corner);
            EXPECT_EQ(count, 100) << csv << " " << corner;
        }
        EXPECT_EQ(found, corners) << csv;

        const fs::path png = main_job / fmt::format("histograms/type{}.png", type);
        ASSERT_TRUE(fs::exists(png)) << png;
        EXPECT_TRUE(starts_as_png(png)) << png;
    }
    const std::string histograms = read_text(main_job / "calibration.md");
    EXPECT_NE(histograms.find("## Histograms"), std::string::npos) << histograms;
    EXPECT_NE(histograms.find("### Type IV"), std::string::npos) << histograms;
    EXPECT_NE(histograms.find("the 100 samples at point outside"), std::string::npos) << histograms;

    // The calibrated corner is an engine run, so it must land on the surface of the same sweep at (R_si, C_si).
    // A run at (R, C) exchanged misses type I by 18 %.
    const auto calibrated = nlohmann::json::parse(read_text(main_job / "calibration.json"));
    const double r_si = calibrated.at("r_si").get<double>();
    const double c_si = calibrated.at("c_si").get<double>();
    const auto fits = nlohmann::json::parse(read_text(main_job / "fits.json"));
    for (const auto& fit : fits.at("types")) {
        const int type = fit.at("type") == "I" ? 1 : fit.at("type") == "II" ? 2 : fit.at("type") == "III" ? 3 : 4;
        const double surface_ps = fit.at("k1_ps").get<double>() * r_si + fit.at("k2_ps").get<double>() * c_si +
                                  fit.at("k3_ps").get<double>() * r_si * c_si + fit.at("k4_ps").get<double>();
        const fs::path csv = main_job / fmt::format("histograms/type{}.csv", type);
        const std::vector<HistogramRow> rows = histogram_rows(csv);
        const auto row = std::find_if(rows.begin(), rows.end(),
                                      [](const HistogramRow& entry) { return entry.corner == "calibrated"; });
        ASSERT_NE(row, rows.end()) << "type " << type;
        EXPECT_NEAR(row->c_scale, c_si, 5e-7);
        EXPECT_NEAR(row->r_scale, r_si, 5e-7);
        EXPECT_NEAR(row->period_ps / surface_ps - 1, 0.0, 0.005) << "type " << type;
    }

    // WITHOUT SAMPLES
    // The histograms of the run before must not outlive it.
    const Outcome without = calibrate(out.path(), outside_nominal);
    ASSERT_EQ(without.status, 0) << without.output;
    EXPECT_FALSE(fs::exists(out.path() / "histograms"));
    EXPECT_NE(read_text(out.path() / "calibration.md").find("there are no error histograms"), std::string::npos);
}
