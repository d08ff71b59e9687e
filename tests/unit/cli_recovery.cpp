#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <optional>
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

const fs::path standin = root / "tests/cases/standin";

struct Hidden {
    double c_scale = 0.0;
    double r_scale = 0.0;
};

// As in tests/cases/standin/hidden_points.toml
const std::map<std::string, Hidden> hidden = {{"outside", {1.20, 0.60}}, {"inside", {1.03, 0.95}}};

// The nominal-device CSVs stand in for the Monte Carlo ones under the names the bench reads.
void fill_standins(const TemporaryFolder& standins)
{
    standins.write("hidden_points.toml", read_text(standin / "hidden_points.toml"));
    standins.write("outside.csv", read_text(standin / "outside_nominal.csv"));
    standins.write("inside.csv", read_text(standin / "inside_nominal.csv"));
}

// The bench as the sign-off runs it, on the main job's folder with a work folder of its own
Outcome recovery(const TemporaryFolder& standins, const TemporaryFolder& work)
{
    return run_wirco("recovery --standins " + standins.path().string() + " --written " +
                         wirco::testing::main_job.string() + " --work " + work.path().string() + " --jobs 2",
                     work.path() / "stdout.txt");
}

// Each cache entry's name and time
std::map<std::string, fs::file_time_type> entries_of(const fs::path& cache)
{
    std::map<std::string, fs::file_time_type> entries;
    for (const fs::directory_entry& entry : fs::directory_iterator(cache))
        entries[entry.path().filename().string()] = entry.last_write_time();
    return entries;
}

// The value printed as "name = number", if the name is printed at the start of a line
std::optional<double> figure(const std::string& output, const std::string& name)
{
    const std::string key = name + " = ";
    std::size_t at = output.rfind("\n" + key);
    if (at != std::string::npos)
        at += 1;
    else if (output.compare(0, key.size(), key) == 0)
        at = 0;
    else
        return std::nullopt;
    const std::size_t end = output.find('\n', at);
    return std::stod(output.substr(at + key.size(), end - at - key.size()));
}

std::string garble(std::string text)
{
    return wirco::replace_all(text, "2987.3909", "29x7.3909");
}

}  // namespace

// Every printed figure must be the error of the point in the calibration.json that the bench left.
TEST(RecoveryCommand, NominalStandinsRecoverBothPoints)
{
    TemporaryFolder standins{"wirco_recovery_standins"};
    TemporaryFolder out{"wirco_recovery_out"};
    fill_standins(standins);
    const fs::path main_cache = wirco::testing::main_job / "cache";
    const auto before = entries_of(main_cache);

    // The corners come from the main job's cache, which is left as it was.
    const Outcome outcome = recovery(standins, out);
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    EXPECT_NE(outcome.output.find("the bench reads the run cache " + main_cache.string() + " and never writes it"),
              std::string::npos)
        << outcome.output;
    for (const auto& [name, point] : hidden)
        EXPECT_NE(outcome.output.find("run cache: 20 of 20 runs found, 20 in the read-only " + main_cache.string() +
                                      " and 0 in " + (out.path() / name / "cache").string()),
                  std::string::npos)
            << outcome.output;
    EXPECT_EQ(outcome.output.find("starting"), std::string::npos) << outcome.output;
    EXPECT_EQ(entries_of(main_cache), before);
    for (const auto& [name, point] : hidden) {
        const auto result = nlohmann::json::parse(read_text(out.path() / name / "calibration.json"));
        const double c_pct = std::abs(result.at("c_si").get<double>() / point.c_scale - 1) * 100;
        const double r_pct = std::abs(result.at("r_si").get<double>() / point.r_scale - 1) * 100;

        const auto printed_c = figure(outcome.output, name + "_c_pct");
        const auto printed_r = figure(outcome.output, name + "_r_pct");
        ASSERT_TRUE(printed_c && printed_r) << outcome.output;
        EXPECT_NEAR(*printed_c, c_pct, 1e-6) << name;
        EXPECT_NEAR(*printed_r, r_pct, 1e-6) << name;
        EXPECT_LT(*printed_c, 0.5) << name;
        EXPECT_LT(*printed_r, 0.5) << name;
        EXPECT_NE(outcome.output.find("recovery " + name + "  hidden"), std::string::npos) << outcome.output;
        std::printf("%s_c_pct = %.6f, %s_r_pct = %.6f\n", name.c_str(), *printed_c, name.c_str(), *printed_r);
    }
    EXPECT_NE(outcome.output.find("no flags raised"), std::string::npos) << outcome.output;
}

// The reader fails on the first point, before any sweep.
TEST(RecoveryCommand, GarbledStandinFails)
{
    TemporaryFolder standins{"wirco_recovery_standins"};
    TemporaryFolder out{"wirco_recovery_out"};
    fill_standins(standins);
    const fs::path garbled = standins.write("outside.csv", garble(read_text(standin / "outside_nominal.csv")));

    const Outcome outcome = recovery(standins, out);
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find(garbled.string()), std::string::npos) << outcome.output;
    EXPECT_NE(outcome.output.find("line 5"), std::string::npos) << outcome.output;
    EXPECT_EQ(outcome.output.find("_pct = "), std::string::npos) << outcome.output;
}

// A result of another input left in the point's folder must not be reported as this one's (R4).
TEST(RecoveryCommand, StaleResultBesideGarbledStandinPrintsNoFigures)
{
    TemporaryFolder standins{"wirco_recovery_standins"};
    TemporaryFolder out{"wirco_recovery_out"};
    fill_standins(standins);
    standins.write("outside.csv", garble(read_text(standin / "outside_nominal.csv")));
    const std::string stale = "{\"measured\": \"inside.csv\", \"measured_sha256\": \"" + std::string(64, 'b') +
                              "\", \"c_si\": 1.03, \"r_si\": 0.95, \"flags\": []}\n";
    const fs::path stale_path = out.write("outside/calibration.json", stale);

    const Outcome outcome = recovery(standins, out);
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_EQ(outcome.output.find("_pct = "), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(stale_path));
}

TEST(RecoveryCommand, MissingPointsFileFails)
{
    TemporaryFolder standins{"wirco_recovery_standins"};
    TemporaryFolder out{"wirco_recovery_out"};

    const Outcome outcome = recovery(standins, out);
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find("hidden_points.toml"), std::string::npos) << outcome.output;
}
