#include <algorithm>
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
using wirco::testing::root;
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
const std::vector<std::string> numerals = {"I", "II", "III", "IV"};
const std::vector<std::string> corner_names = {"nominal", "Cmax", "Cmin", "RCmax", "RCmin"};

// The runs of every result file in slot order, each with its type
std::vector<nlohmann::json> merged_runs(const fs::path& out, std::size_t jobs)
{
    std::vector<nlohmann::json> runs;
    for (std::size_t slot = 0; slot < jobs; ++slot) {
        const auto result = nlohmann::json::parse(read_text(out / "runs" / std::to_string(slot) / "result.json"));
        for (nlohmann::json run : result.at("runs")) {
            run["type"] = result.at("type");
            runs.push_back(run);
        }
    }
    return runs;
}

// A project root of links to this one, with hidden and unseen points of its own
fs::path linked_root(const fs::path& linked, const std::string& hidden, const std::string& unseen)
{
    for (const char* entry : {"build", "decks", "kits"})
        fs::create_directory_symlink(root / entry, linked / entry);
    fs::create_directories(linked / "tests/cases/standin");
    fs::create_directories(linked / "tests/cases/sky130hd/met1");
    fs::create_directories(linked / "corners");
    for (int type = 1; type <= types; ++type) {
        const std::string netlist = "tests/cases/sky130hd/met1/rosc_type" + std::to_string(type) + ".sp";
        fs::create_symlink(root / netlist, linked / netlist);
    }
    fs::create_symlink(root / "corners/sky130hd.toml", linked / "corners/sky130hd.toml");
    wirco::write_text(linked / "tests/cases/standin/hidden_points.toml", hidden);
    wirco::write_text(linked / "corners/unseen_points.toml", unseen);
    return linked;
}

}  // namespace

// Each sweep has its own empty cache, so every worker count runs every transient itself. Eight workers cut
// each type into parts of three and two points.
TEST(SweepWorkers, OneTwoAndEightWorkersGiveEqualPeriods)
{
    struct Sweep {
        int workers;
        std::vector<std::size_t> parts;  // points per job, in slot order
        TemporaryFolder folder;
        Outcome outcome{};
    };
    Sweep sweeps[] = {{1, {5, 5, 5, 5}, TemporaryFolder{"wirco_jobs1"}},
                      {2, {5, 5, 5, 5}, TemporaryFolder{"wirco_jobs2"}},
                      {8, {3, 2, 3, 2, 3, 2, 3, 2}, TemporaryFolder{"wirco_jobs8"}}};

    for (Sweep& sweep : sweeps) {
        const fs::path& out = sweep.folder.path();
        sweep.outcome = run_wirco("--out " + out.string() + " sweep --jobs " + std::to_string(sweep.workers),
                                  out / "stdout.txt");
        ASSERT_EQ(sweep.outcome.status, 0) << sweep.outcome.output;
        const std::string started =
            "starting " + std::to_string(sweep.parts.size()) + " workers for 20 runs of 4 types, at most " +
            std::to_string(std::min<std::size_t>(sweep.parts.size(), sweep.workers)) + " at once";
        EXPECT_NE(sweep.outcome.output.find(started), std::string::npos) << sweep.outcome.output;

        // Every run is its own transient, in the folder of its part
        const auto runs = lines_with(sweep.outcome.output, " cycles ");
        EXPECT_EQ(runs.size(), static_cast<std::size_t>(types * corners));
        for (const std::string& line : runs)
            EXPECT_EQ(line.find("cached"), std::string::npos) << line;
        for (std::size_t slot = 0; slot < sweep.parts.size(); ++slot) {
            const fs::path folder = out / "runs" / std::to_string(slot);
            EXPECT_EQ(count_of(read_text(folder / "run.log"), "> bg_tran "), sweep.parts[slot]) << folder;
            EXPECT_EQ(nlohmann::json::parse(read_text(folder / "result.json")).at("runs").size(), sweep.parts[slot])
                << folder;
        }
        EXPECT_FALSE(fs::exists(out / "runs" / std::to_string(sweep.parts.size())));

        // The parts join up in type and corner order
        const auto merged = merged_runs(out, sweep.parts.size());
        ASSERT_EQ(merged.size(), static_cast<std::size_t>(types * corners));
        for (std::size_t index = 0; index < merged.size(); ++index) {
            EXPECT_EQ(merged[index].at("type"), numerals[index / corners]) << index;
            EXPECT_EQ(merged[index].at("point"), corner_names[index % corners]) << index;
        }
    }

    // Periods bit for bit, run by run
    const auto reference = merged_runs(sweeps[0].folder.path(), sweeps[0].parts.size());
    for (const Sweep& sweep : sweeps) {
        SCOPED_TRACE(::testing::Message() << sweep.workers << " workers");
        const auto merged = merged_runs(sweep.folder.path(), sweep.parts.size());
        ASSERT_EQ(merged.size(), reference.size());
        for (std::size_t index = 0; index < merged.size(); ++index) {
            const auto& a = reference[index];
            const auto& b = merged[index];
            const std::string run = a.at("type").get<std::string>() + " " + a.at("point").get<std::string>();
            EXPECT_EQ(a.at("type"), b.at("type")) << run;
            EXPECT_EQ(a.at("point"), b.at("point")) << run;
            EXPECT_EQ(a.at("period_s").get<double>(), b.at("period_s").get<double>()) << run;
            EXPECT_EQ(a.at("cycles").get<int>(), b.at("cycles").get<int>()) << run;
            EXPECT_EQ(a.at("spread_ppm").get<double>(), b.at("spread_ppm").get<double>()) << run;
        }
        EXPECT_EQ(read_text(sweeps[0].folder.path() / "corner_periods.csv"),
                  read_text(sweep.folder.path() / "corner_periods.csv"));
        EXPECT_EQ(read_text(sweeps[0].folder.path() / "fits.json"), read_text(sweep.folder.path() / "fits.json"));
    }

    // A warm cache needs no worker
    const fs::path eight = sweeps[2].folder.path();
    const fs::path kept = eight / "runs/7/worker.log";
    const auto written = fs::last_write_time(kept);
    const Outcome warm = run_wirco("--out " + eight.string() + " sweep --jobs 8", eight / "warm.txt");
    ASSERT_EQ(warm.status, 0) << warm.output;
    EXPECT_NE(warm.output.find("no worker was started"), std::string::npos) << warm.output;
    EXPECT_EQ(lines_with(warm.output, " cached").size(), static_cast<std::size_t>(types * corners));
    EXPECT_EQ(fs::last_write_time(kept), written);
    EXPECT_EQ(read_text(sweeps[0].folder.path() / "corner_periods.csv"), read_text(eight / "corner_periods.csv"));
}

// The second part of type I ends on a point whose wire resistors ngspice raises to its 1e-12 ohm floor, so
// its worker fails at the alter read-back after three transients.
TEST(SweepWorkers, FailedPartKeepsNoResultAndNoCacheEntry)
{
    TemporaryFolder folder{"wirco_jobs_part"};
    const fs::path project = folder.path() / "project";
    fs::create_directories(project);
    linked_root(project, "[[point]]\nname = \"inside\"\nc_scale = 1.03\nr_scale = 0.95\n",
                "[[point]]\nname = \"c0.90_r1.10\"\nc_scale = 0.90\nr_scale = 1.10\n\n"
                "[[point]]\nname = \"floor\"\nc_scale = 1.0\nr_scale = 1e-300\n");
    const fs::path out = folder.path() / "out";
    const Outcome outcome = run_wirco("surface --types I --jobs 2 --written " + (folder.path() / "main").string() +
                                          " --work " + out.string(),
                                      folder.path() / "stdout.txt", project);
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find("starting 2 workers for 8 runs of 1 type, at most 2 at once"), std::string::npos)
        << outcome.output;
    EXPECT_NE(outcome.output.find("worker job type I, part 2 of 2 (folder " + (out / "runs/1").string() +
                                  ") exited with status 1"),
              std::string::npos)
        << outcome.output;
    EXPECT_EQ(outcome.output.find("part 1 of 2 (folder"), std::string::npos) << outcome.output;
    EXPECT_NE(read_text(out / "runs/1/worker.log").find("after alter to"), std::string::npos);
    EXPECT_EQ(count_of(read_text(out / "runs/1/run.log"), "> bg_tran "), 3u);
    EXPECT_FALSE(fs::exists(out / "runs/1/result.json"));
    EXPECT_FALSE(fs::exists(out / "surface_check.csv"));

    // The first part ran its four corners and keeps them
    ASSERT_TRUE(fs::exists(out / "runs/0/result.json"));
    EXPECT_EQ(nlohmann::json::parse(read_text(out / "runs/0/result.json")).at("runs").size(), 4u);
    std::size_t entries = 0;
    for (const fs::directory_entry& entry : fs::directory_iterator(out / "cache"))
        entries += entry.path().extension() == ".run" ? 1 : 0;
    EXPECT_EQ(entries, 4u);

    // Only RCmin, the failed part's corner, runs again
    const Outcome again =
        run_wirco("--out " + out.string() + " sweep --types I --jobs 2", folder.path() / "again.txt", project);
    ASSERT_EQ(again.status, 0) << again.output;
    EXPECT_NE(again.output.find("starting 1 worker for 1 run of 1 type, at most 1 at once"), std::string::npos)
        << again.output;
    const auto cached = lines_with(again.output, " cached");
    EXPECT_EQ(cached.size(), 4u) << again.output;
    for (const std::string& line : cached)
        EXPECT_EQ(line.find("RCmin"), std::string::npos) << line;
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
