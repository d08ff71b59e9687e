#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>
#include <sys/wait.h>

#include "cli_support.h"
#include "support.h"
#include "common/text.h"

using wirco::testing::TemporaryFolder;

namespace {

namespace fs = std::filesystem;
using wirco::read_text;
using wirco::testing::Outcome;
using wirco::testing::run_wirco;

std::vector<std::string> lines_with(const std::string& text, const std::string& part)
{
    std::vector<std::string> found;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);)
        if (line.find(part) != std::string::npos)
            found.push_back(line);
    return found;
}

std::size_t count_of(const std::string& text, const std::string& part)
{
    std::size_t count = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++count;
    return count;
}

constexpr int types = 4;
constexpr int corners = 5;

}  // namespace

// Each sweep has its own empty cache, so both worker counts run every transient themselves.
TEST(SweepWorkers, OneAndFourWorkersGiveEqualPeriods)
{
    TemporaryFolder one{"wirco_jobs1"};
    TemporaryFolder four{"wirco_jobs4"};
    const Outcome first = run_wirco("--out " + one.path().string() + " sweep --jobs 1", one.path() / "stdout.txt");
    const Outcome second = run_wirco("--out " + four.path().string() + " sweep --jobs 4", four.path() / "stdout.txt");
    ASSERT_EQ(first.status, 0) << first.output;
    ASSERT_EQ(second.status, 0) << second.output;
    EXPECT_NE(first.output.find("starting 4 workers, at most 1 at once"), std::string::npos) << first.output;
    EXPECT_NE(second.output.find("starting 4 workers, at most 4 at once"), std::string::npos) << second.output;

    // Every run of both sweeps is its own transient
    for (const Outcome* outcome : {&first, &second}) {
        const auto runs = lines_with(outcome->output, " cycles ");
        EXPECT_EQ(runs.size(), static_cast<std::size_t>(types * corners));
        for (const std::string& line : runs)
            EXPECT_EQ(line.find("cached"), std::string::npos) << line;
    }
    for (const TemporaryFolder* folder : {&one, &four})
        for (int worker = 0; worker < types; ++worker) {
            const fs::path log = folder->path() / "runs" / std::to_string(worker) / "run.log";
            EXPECT_EQ(count_of(read_text(log), "> bg_tran "), static_cast<std::size_t>(corners)) << log;
        }

    // Periods bit for bit, worker by worker
    for (int worker = 0; worker < types; ++worker) {
        const fs::path result = fs::path("runs") / std::to_string(worker) / "result.json";
        const auto left = nlohmann::json::parse(read_text(one.path() / result));
        const auto right = nlohmann::json::parse(read_text(four.path() / result));
        ASSERT_EQ(left.at("runs").size(), static_cast<std::size_t>(corners));
        ASSERT_EQ(right.at("runs").size(), static_cast<std::size_t>(corners));
        for (int run = 0; run < corners; ++run) {
            const auto& a = left.at("runs")[run];
            const auto& b = right.at("runs")[run];
            EXPECT_EQ(a.at("point"), b.at("point"));
            EXPECT_EQ(a.at("period_s").get<double>(), b.at("period_s").get<double>()) << a.at("point");
            EXPECT_EQ(a.at("cycles").get<int>(), b.at("cycles").get<int>()) << a.at("point");
            EXPECT_EQ(a.at("spread_ppm").get<double>(), b.at("spread_ppm").get<double>()) << a.at("point");
        }
    }
    EXPECT_EQ(read_text(one.path() / "corner_periods.csv"), read_text(four.path() / "corner_periods.csv"));
    EXPECT_EQ(read_text(one.path() / "fits.json"), read_text(four.path() / "fits.json"));

    // A warm cache needs no worker
    const fs::path kept = four.path() / "runs/3/worker.log";
    const auto written = fs::last_write_time(kept);
    const Outcome warm = run_wirco("--out " + four.path().string() + " sweep --jobs 4", four.path() / "warm.txt");
    ASSERT_EQ(warm.status, 0) << warm.output;
    EXPECT_NE(warm.output.find("no worker was started"), std::string::npos) << warm.output;
    EXPECT_EQ(lines_with(warm.output, " cached").size(), static_cast<std::size_t>(types * corners));
    EXPECT_EQ(fs::last_write_time(kept), written);
    EXPECT_EQ(read_text(one.path() / "corner_periods.csv"), read_text(four.path() / "corner_periods.csv"));
}

// Models without transistors make every worker fail at the deck load.
TEST(SweepWorkers, FailedWorkerFailsTheCommandAndKeepsNoResult)
{
    TemporaryFolder folder{"wirco_jobs_fail"};
    const fs::path models = folder.write("empty.lib.spice", ".lib tt\n.endl tt\n");
    const fs::path out = folder.path() / "out";
    const Outcome outcome = run_wirco("--models " + models.string() + " --out " + out.string() +
                                          " sweep --types II,III --jobs 1",
                                      folder.path() / "stdout.txt");
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find("type II"), std::string::npos) << outcome.output;
    EXPECT_NE(outcome.output.find((out / "runs/0").string()), std::string::npos) << outcome.output;
    EXPECT_NE(outcome.output.find("status 1"), std::string::npos) << outcome.output;
    EXPECT_NE(outcome.output.find("1 job was not started"), std::string::npos) << outcome.output;
    EXPECT_NE(read_text(out / "runs/0/worker.log").find("could not load the deck"), std::string::npos);
    EXPECT_FALSE(fs::exists(out / "runs/0/result.json"));
    EXPECT_FALSE(fs::exists(out / "runs/1"));
    EXPECT_FALSE(fs::exists(out / "corner_periods.csv"));
    EXPECT_TRUE(fs::is_empty(out / "cache"));
}

TEST(SweepWorkers, BadWorkerCountFails)
{
    TemporaryFolder folder{"wirco_jobs_bad"};
    for (const char* count : {"0", "-1", "two"}) {
        const Outcome outcome = run_wirco("--out " + folder.path().string() + " sweep --jobs " + count,
                                          folder.path() / "stdout.txt");
        EXPECT_NE(outcome.status, 0) << count;
        EXPECT_FALSE(fs::exists(folder.path() / "runs")) << count;
    }
}
