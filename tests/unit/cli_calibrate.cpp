#include <cstdio>
#include <filesystem>
#include <string>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "cli_support.h"
#include "support.h"
#include "common/text.h"

namespace {

namespace fs = std::filesystem;
using wirco::read_text;
using wirco::testing::Outcome;
using wirco::testing::root;
using wirco::testing::run_wirco;
using wirco::testing::TemporaryFolder;

const fs::path outside_nominal = root / "tests/cases/standin/outside_nominal.csv";
const fs::path inside_nominal = root / "tests/cases/standin/inside_nominal.csv";

// The second opinion on the hash is the system's own sha256sum.
std::string sha256sum(const fs::path& file)
{
    const std::string command = "sha256sum '" + file.string() + "'";
    FILE* pipe = ::popen(command.c_str(), "r");
    if (pipe == nullptr)
        return {};
    char digest[65] = {};
    const std::size_t read = std::fread(digest, 1, 64, pipe);
    ::pclose(pipe);
    return read == 64 ? std::string(digest, 64) : std::string{};
}

Outcome calibrate(const fs::path& out, const fs::path& measured)
{
    return run_wirco("calibrate --measured " + measured.string() + " --out " + out.string() + " --jobs 2",
                     out / "stdout.txt");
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
    text = wirco::replace_all(text, "2979.6348", "29x9.6348");
    const fs::path measured = out.write("garbled.csv", text);

    const Outcome outcome = calibrate(out.path(), measured);
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find("line 5"), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(out.path() / "calibration.json"));
    EXPECT_FALSE(fs::exists(out.path() / "calibration.md"));
}
