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
using wirco::replace_all;
using wirco::testing::Outcome;
using wirco::testing::root;
using wirco::testing::run_wirco;
using wirco::testing::TemporaryFolder;

const fs::path outside_nominal = root / "tests/cases/standin/outside_nominal.csv";
const std::vector<std::string> model_files = {
    "layer_rc.tcl",         "spef/rosc_type1.spef", "spef/rosc_type2.spef", "spef/rosc_type3.spef",
    "spef/rosc_type4.spef", "sta/rosc_type1.v",     "sta/rosc_type2.v",     "sta/rosc_type3.v",
    "sta/rosc_type4.v",
};

Outcome calibrate(const fs::path& out, const fs::path& measured)
{
    fs::create_directories(out);
    return run_wirco("calibrate --measured " + measured.string() + " --out " + out.string() + " --jobs 2" +
                         wirco::testing::main_job_cache(),
                     out / "stdout.txt");
}

Outcome spef_check(const fs::path& written, const fs::path& work)
{
    fs::create_directories(work);
    return run_wirco("spef-check --written " + written.string() + " --work " + work.string(), work / "stdout.txt");
}

double figure_of(const std::string& output)
{
    static const std::regex line{R"(^worst_pct = ([0-9.]+)$)", std::regex::multiline};
    std::smatch match;
    if (!std::regex_search(output, match, line))
        return -1.0;
    return std::stod(match[1]);
}

// Copies the written models of a calibration, so that a test can spoil one of them.
fs::path copy_models(const fs::path& from, const fs::path& to)
{
    fs::create_directories(to);
    fs::copy_file(from / "calibration.json", to / "calibration.json");
    fs::copy(from / "spef", to / "spef", fs::copy_options::recursive);
    fs::copy(from / "sta", to / "sta", fs::copy_options::recursive);
    return to;
}

// The last net named n4 at the NAND's B pin, as a SPEF written around the ring would have it (D10)
std::string last_net_as_n4(const std::string& text)
{
    const std::size_t last = text.find("*D_NET ring_out");
    if (last == std::string::npos)
        return text;
    std::string net = replace_all(text.substr(last), "*D_NET ring_out", "*D_NET n4");
    net = replace_all(net, "*P ring_out O", "*I x1:B I *D sky130_fd_sc_hd__nand2_4");
    net = replace_all(net, "ring_out:", "n4:");
    net = replace_all(net, " ring_out ", " x1:B ");
    net = replace_all(net, " ring_out\n", " x1:B\n");
    return text.substr(0, last) + net;
}

// One calibration of the nominal stand-in at the outside point serves every step.
TEST(WrittenModels, WrittenReadBackAndRemovedOnAFlag)
{
    TemporaryFolder folder{"wirco_models"};
    const fs::path out = folder.path() / "out";
    const Outcome outcome = calibrate(out, outside_nominal);
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    for (const std::string& file : model_files)
        EXPECT_TRUE(fs::is_regular_file(out / file)) << file;
    EXPECT_NE(outcome.output.find("layer RC, SPEF and Verilog written"), std::string::npos) << outcome.output;

    // OPENSTA READS EVERY SPEF
    const Outcome check = spef_check(out, folder.path() / "work");
    ASSERT_EQ(check.status, 0) << check.output;
    const double worst = figure_of(check.output);
    EXPECT_GE(worst, 0.0) << check.output;
    EXPECT_LE(worst, 0.1) << check.output;
    EXPECT_EQ(check.output.find("Warning"), std::string::npos) << check.output;
    EXPECT_TRUE(fs::is_regular_file(folder.path() / "work/rosc_type4/worker.log"));
    for (const std::string& file : model_files)
        EXPECT_TRUE(fs::is_regular_file(out / file)) << "the bench removed " << file;

    // LAST NET NAMED N4
    const fs::path n4 = copy_models(out, folder.path() / "n4");
    wirco::write_text(n4 / "spef/rosc_type4.spef", last_net_as_n4(read_text(n4 / "spef/rosc_type4.spef")));
    ASSERT_NE(read_text(n4 / "spef/rosc_type4.spef").find("*D_NET n4"), std::string::npos);
    const Outcome refused = spef_check(n4, folder.path() / "n4_work");
    EXPECT_NE(refused.status, 0) << refused.output;
    EXPECT_NE(refused.output.find("net n4 is not a stage net of rosc_type4"), std::string::npos) << refused.output;
    EXPECT_LT(figure_of(refused.output), 0.0) << "no figure may be printed: " << refused.output;

    // MISSING SPEF
    const fs::path missing = copy_models(out, folder.path() / "missing");
    fs::remove(missing / "spef/rosc_type3.spef");
    const Outcome without = spef_check(missing, folder.path() / "missing_work");
    EXPECT_NE(without.status, 0);
    EXPECT_NE(without.output.find("rosc_type3.spef is missing"), std::string::npos) << without.output;

    // FLAGGED OR MISSING RESULT
    const fs::path flagged = copy_models(out, folder.path() / "flagged");
    std::string json = read_text(flagged / "calibration.json");
    json = replace_all(json, "\"flags\": []", "\"flags\": [{\"kind\": \"bound\", \"message\": \"test\"}]");
    wirco::write_text(flagged / "calibration.json", json);
    const Outcome raised = spef_check(flagged, folder.path() / "flagged_work");
    EXPECT_NE(raised.status, 0);
    EXPECT_NE(raised.output.find("raised flags (bound)"), std::string::npos) << raised.output;
    fs::remove(flagged / "calibration.json");
    const Outcome no_result = spef_check(flagged, folder.path() / "flagged_work");
    EXPECT_NE(no_result.status, 0);
    EXPECT_NE(no_result.output.find("calibration.json is missing"), std::string::npos) << no_result.output;

    // FLAGGED CALIBRATION IN THE SAME FOLDER (D9)
    std::string text = read_text(outside_nominal);
    text = replace_all(text, "median_period_ps", "median_period_ns");
    const fs::path measured = folder.write("ns_over_ps.csv", text);
    const Outcome relabelled = calibrate(out, measured);
    EXPECT_EQ(relabelled.status, 1) << relabelled.output;
    for (const std::string& file : model_files)
        EXPECT_FALSE(fs::exists(out / file)) << file;
    EXPECT_FALSE(fs::exists(out / "spef"));
    EXPECT_FALSE(fs::exists(out / "sta"));
    EXPECT_TRUE(fs::exists(out / "calibration.json"));
}

TEST(SpefCheckCommand, BenchWithoutAFolderOfItsOwnFails)
{
    TemporaryFolder folder{"wirco_spef_check"};
    ::unsetenv("SIGNOFF_DIR");
    const Outcome check = run_wirco("spef-check --written " + folder.path().string(), folder.path() / "out.txt");
    EXPECT_NE(check.status, 0);
    EXPECT_NE(check.output.find("needs --work or SIGNOFF_DIR"), std::string::npos) << check.output;
}

TEST(CalibrateCommand, FailedReadLeavesNoOlderModel)
{
    TemporaryFolder out{"wirco_models_garbled"};
    for (const std::string& file : model_files)
        out.write(file, "stale\n");
    std::string text = read_text(outside_nominal);
    text = replace_all(text, "2987.3909", "29x7.3909");
    const fs::path measured = out.write("garbled.csv", text);

    const Outcome outcome = calibrate(out.path(), measured);
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    for (const std::string& file : model_files)
        EXPECT_FALSE(fs::exists(out.path() / file)) << file;
}

}  // namespace
