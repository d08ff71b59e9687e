#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <string>

#include <gtest/gtest.h>

#include "cli_support.h"
#include "support.h"
#include "common/text.h"

namespace {

namespace fs = std::filesystem;
using wirco::read_text;
using wirco::testing::Outcome;
using wirco::testing::root;
using wirco::testing::TemporaryFolder;

const fs::path outside_nominal = root / "tests/cases/standin/outside_nominal.csv";

// A project root of links to this one, with an omitted list and a sta/ folder of its own
fs::path linked_root(const TemporaryFolder& folder, const std::string& name, const std::string& omitted)
{
    const fs::path linked = folder.path() / name;
    fs::create_directories(linked / "signoff");
    for (const char* entry : {"build", "corners", "decks", "kits", "report", "tests"})
        fs::create_directory_symlink(root / entry, linked / entry);
    fs::copy(root / "sta", linked / "sta", fs::copy_options::recursive);
    wirco::write_text(linked / "signoff/omitted_types", omitted);
    return linked;
}

Outcome run_in(const fs::path& project, const std::string& arguments, const fs::path& output)
{
    fs::create_directories(output.parent_path());
    return wirco::testing::run_wirco(arguments, output, project);
}

double figure(const std::string& output, const std::string& name)
{
    return wirco::testing::printed_number(output, "^" + name + R"( = ([0-9.]+)$)");
}

}  // namespace

// One calibration of the nominal stand-in at the outside point, with type II on the omitted list, serves every
// step.
TEST(OmittedTypeCommands, CalibrateAndBothOpenStaBenchesReadTheOneList)
{
    TemporaryFolder folder{"wirco_omitted"};
    const fs::path omitting = linked_root(folder, "omitting", "# test list\nspef-type2    sta_type2 11.0 %: a test\n");
    const fs::path out = folder.path() / "out";

    // CALIBRATE
    const Outcome calibrated =
        run_in(omitting,
               "calibrate --jobs 2 --measured " + outside_nominal.string() + " --out " + out.string() +
                   wirco::testing::main_job_cache(),
               folder.path() / "calibrate.txt");
    ASSERT_EQ(calibrated.status, 0) << calibrated.output;
    EXPECT_NE(calibrated.output.find("type II left out of the SPEF and Verilog"), std::string::npos)
        << calibrated.output;
    EXPECT_FALSE(fs::exists(out / "spef/rosc_type2.spef"));
    EXPECT_FALSE(fs::exists(out / "sta/rosc_type2.v"));
    for (const char* file : {"layer_rc.tcl", "spef/rosc_type1.spef", "spef/rosc_type3.spef", "sta/rosc_type4.v"})
        EXPECT_TRUE(fs::is_regular_file(out / file)) << file;

    // SPEF BENCH
    const Outcome spef = run_in(omitting, "spef-check --written " + out.string() + " --work " +
                                              (folder.path() / "spef_work").string(),
                                folder.path() / "spef.txt");
    ASSERT_EQ(spef.status, 0) << spef.output;
    EXPECT_NE(spef.output.find("rosc_type2 is left out of the written models: sta_type2 11.0 %: a test"),
              std::string::npos)
        << spef.output;
    EXPECT_LE(figure(spef.output, "worst_pct"), 0.1) << spef.output;

    // The committed list is empty, so there type II's SPEF must be there.
    const Outcome committed = run_in(root, "spef-check --written " + out.string() + " --work " +
                                               (folder.path() / "committed_work").string(),
                                     folder.path() / "committed.txt");
    EXPECT_NE(committed.status, 0);
    EXPECT_NE(committed.output.find("rosc_type2.spef is missing"), std::string::npos) << committed.output;

    // STA BENCH
    // Type II is timed from a SPEF of the bench's own.
    const fs::path sta_work = folder.path() / "sta_work";
    const Outcome sta = run_in(omitting, "sta-check --types I,II --jobs 2 --written " + out.string() + " --work " +
                                             sta_work.string(),
                               folder.path() / "sta.txt");
    ASSERT_EQ(sta.status, 0) << sta.output;
    EXPECT_NE(sta.output.find("rosc_type2 is left out of the written models (sta_type2 11.0 %: a test), so it is "
                              "timed from a scratch SPEF"),
              std::string::npos)
        << sta.output;
    EXPECT_TRUE(fs::is_regular_file(sta_work / "rosc_type2/scratch/rosc_type2.spef"));
    EXPECT_FALSE(fs::exists(out / "spef/rosc_type2.spef"));
    EXPECT_LE(figure(sta.output, "type1_pct"), 10.0) << sta.output;
    EXPECT_LE(figure(sta.output, "type2_pct"), 10.0) << sta.output;
    EXPECT_NE(sta.output.find("0 of the 40 stage-arc lookups lie outside"), std::string::npos) << sta.output;

    const Outcome missing = run_in(root, "sta-check --types II --jobs 2 --written " + out.string() + " --work " +
                                             (folder.path() / "missing_work").string(),
                                   folder.path() / "missing.txt");
    EXPECT_NE(missing.status, 0);
    EXPECT_NE(missing.output.find("rosc_type2.spef is missing"), std::string::npos) << missing.output;

    // A SPEF of a listed type fails the SPEF bench.
    fs::copy_file(out / "spef/rosc_type1.spef", out / "spef/rosc_type2.spef");
    const Outcome stray = run_in(omitting, "spef-check --written " + out.string() + " --work " +
                                               (folder.path() / "stray_work").string(),
                                 folder.path() / "stray.txt");
    EXPECT_NE(stray.status, 0);
    EXPECT_NE(stray.output.find("rosc_type2.spef is written, though"), std::string::npos) << stray.output;
    fs::remove(out / "spef/rosc_type2.spef");

    // DIRECT RUN
    const Outcome direct = run_in(omitting, "direct-check --types I --jobs 2 --written " + out.string() + " --work " +
                                                (folder.path() / "direct_work").string(),
                                  folder.path() / "direct.txt");
    ASSERT_EQ(direct.status, 0) << direct.output;
    EXPECT_LE(figure(direct.output, "type1_pct"), 5.0) << direct.output;

    // GARBLED OPENSTA LINE
    wirco::write_text(omitting / "sta/sta_ring.tcl", read_text(omitting / "sta/sta_ring.tcl") + "puts \"ring_out 0.3\"\n");
    const Outcome garbled = run_in(omitting, "sta-check --types I --jobs 2 --written " + out.string() + " --work " +
                                                 (folder.path() / "garbled_work").string(),
                                   folder.path() / "garbled.txt");
    EXPECT_NE(garbled.status, 0);
    EXPECT_TRUE(std::regex_search(garbled.output, std::regex(R"(worker\.log:[0-9]+: line not understood: ring_out 0\.3)")))
        << garbled.output;
    EXPECT_TRUE(std::isnan(figure(garbled.output, "type1_pct"))) << garbled.output;

    // MISSING RESULT
    fs::remove(out / "calibration.json");
    const Outcome no_result = run_in(omitting, "sta-check --types I --jobs 2 --written " + out.string() + " --work " +
                                                   (folder.path() / "no_result_work").string(),
                                     folder.path() / "no_result.txt");
    EXPECT_NE(no_result.status, 0);
    EXPECT_NE(no_result.output.find("calibration.json is missing"), std::string::npos) << no_result.output;
}

TEST(OmittedTypeCommands, GarbledListStopsCalibrateBeforeTheSweep)
{
    TemporaryFolder folder{"wirco_omitted_garbled"};
    const fs::path garbled = linked_root(folder, "garbled", "spef-type7  sta 12 %\n");
    const Outcome outcome =
        run_in(garbled, "calibrate --jobs 2 --measured " + outside_nominal.string() + " --out " +
                            (folder.path() / "out").string(),
               folder.path() / "calibrate.txt");
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find("omitted_types:1: 'spef-type7'"), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(folder.path() / "out/corner_periods.csv"));
}
