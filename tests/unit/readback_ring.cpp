#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <stdexcept>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "kit_support.h"
#include "support.h"

#include "common/text.h"
#include "readback/ring_report.h"
#include "spice/oscillator.h"
#include "tech/lef.h"
#include "writers/spef.h"
#include "writers/verilog.h"

namespace wirco::readback {
namespace {

using wirco::testing::expect_error;
using wirco::testing::TemporaryFolder;

const std::filesystem::path root = WIRCO_SOURCE_DIR;

// A committed output without its leading comment lines, which say how it was made
std::string fixture(const std::string& name)
{
    std::istringstream lines(read_text(root / "tests/cases/sta" / name));
    std::string text;
    bool header = true;
    for (std::string line; std::getline(lines, line);) {
        if (header && line.starts_with("# "))
            continue;
        header = false;
        text += line + "\n";
    }
    return text;
}

std::string replace_line(const std::string& text, const std::string& starting, const std::string& with)
{
    const auto at = text.find("\n" + starting) + 1;
    const auto end = text.find('\n', at);
    return text.substr(0, at) + with + text.substr(end);
}

// REPORT

TEST(RingReport, CommittedOutputOfTypeOne)
{
    const RingReport report = parse_ring_report(fixture("ring_type1_output.txt"), "ring.log");
    EXPECT_EQ(report.delay_calculator, "dmp_ceff_elmore");
    EXPECT_NEAR(report.load_rise_ff, 9.272, 1e-9);
    EXPECT_NEAR(report.load_fall_ff, 8.388, 1e-9);
    EXPECT_EQ(report.slew_passes, 2);
    EXPECT_NEAR(report.slew_rise_ps, 59.283, 1e-9);
    EXPECT_NEAR(report.slew_fall_ps, 29.876, 1e-9);
    EXPECT_NEAR(report.traversal_rise_ps, 297.458, 1e-9);
    EXPECT_NEAR(report.traversal_fall_ps, 309.364, 1e-9);
    EXPECT_NEAR(report.ring_path_ps(), (297.458 + 309.364) / 2, 1e-9);
    EXPECT_EQ(report.unannotated, (std::vector<std::string>{"en", "ring_in"}));
    EXPECT_TRUE(report.partially_annotated.empty());

    ASSERT_EQ(report.arcs.size(), 5u);
    EXPECT_EQ(report.arcs[0].from_pin, "x1/B");
    EXPECT_EQ(report.arcs[0].to_pin, "x1/Y");
    EXPECT_EQ(report.arcs[4].from_pin, "x5/A");
    EXPECT_NE(report.arcs[0].text.find("Cell: sky130_fd_sc_hd__nand2_4"), std::string::npos);
    EXPECT_EQ(report.arcs[0].text.find("end report_dcalc"), std::string::npos);
}

TEST(RingReport, FixedSlewsNeedNoPasses)
{
    std::string text = fixture("ring_type1_output.txt");
    text = replace_line(text, "slew_pass 1", "");
    text = replace_line(text, "slew_pass 2", "");
    text = replace_line(text, "ring_in_slew", "ring_in_slew fixed 0.05928 0.02988");
    const RingReport report = parse_ring_report(text, "ring.log");
    EXPECT_EQ(report.slew_passes, 0);
    EXPECT_NEAR(report.slew_rise_ps, 59.28, 1e-9);
}

TEST(RingReport, WarningsAndGarbledLinesFail)
{
    const std::string good = fixture("ring_type1_output.txt");
    expect_error([&] { parse_ring_report("Warning: rosc_type1.spef line 12, pin x9/A not found.\n" + good, "ring.log"); },
                 {"ring.log:1", "OpenSTA reports", "x9/A"});
    expect_error([&] { parse_ring_report(good + "Error: 2173 scene rise not found.\n", "ring.log"); },
                 {"ring.log:", "2173"});
    expect_error([&] { parse_ring_report(replace_line(good, "traversal", "traversal 0.297461 0.3x9367"), "ring.log"); },
                 {"ring.log:18", "not understood"});
    expect_error([&] { parse_ring_report(replace_line(good, "traversal", "traversal 0.297461"), "ring.log"); },
                 {"ring.log:18", "not understood"});
    expect_error([&] { parse_ring_report(replace_line(good, "traversal", "traversal 0.297461 nan"), "ring.log"); },
                 {"ring.log:18"});
    expect_error([&] { parse_ring_report(replace_line(good, "ring_load", "ring load 0.009272 0.008388"), "ring.log"); },
                 {"ring.log:14", "not understood"});
    expect_error([&] { parse_ring_report(replace_line(good, "units", "units time ps capacitance fF"), "ring.log"); },
                 {"ring.log:12", "ps", "fF"});
    expect_error([&] { parse_ring_report(replace_line(good, "slew_pass 2", "slew_pass 3 0.059284 0.029877 0 0"),
                                         "ring.log"); },
                 {"ring.log:16"});
    expect_error([&] { parse_ring_report(replace_line(good, "ring_in_slew", "ring_in_slew 3 0.059284 0.029877"),
                                         "ring.log"); },
                 {"ring.log:17", "3 passes"});
}

// A warning after a step line is tied to the input that OpenSTA was reading.
TEST(RingReport, WarningNamesTheStepBeforeIt)
{
    const std::string good = fixture("ring_type1_output.txt");
    const std::string warned = replace_line(good, "begin report_parasitic_annotation",
                                            "Warning 1650: rosc_type1.spef line 240, net ring_out not found.\n"
                                            "begin report_parasitic_annotation");
    expect_error([&] { parse_ring_report(warned, "ring.log"); },
                 {"ring.log:5", "OpenSTA reports while reading SPEF rosc_type1.spef", "Warning 1650"});
}

TEST(RingReport, AnnotationListsAreRead)
{
    const std::string good = fixture("ring_type1_output.txt");
    const std::string missing_net = replace_line(good, "Found 2 unannotated", "Found 3 unannotated drivers.\n x2/Y");
    const RingReport unannotated = parse_ring_report(missing_net, "ring.log");
    EXPECT_EQ(unannotated.unannotated, (std::vector<std::string>{"x2/Y", "en", "ring_in"}));

    const std::string partly = replace_line(good, "Found 0 partially", "Found 1 partially unannotated drivers.\n x4/Y");
    EXPECT_EQ(parse_ring_report(partly, "ring.log").partially_annotated, (std::vector<std::string>{"x4/Y"}));

    // Counts that disagree with their lists, and lists out of order or missing
    expect_error([&] { parse_ring_report(replace_line(good, "Found 2 unannotated", "Found 3 unannotated drivers."),
                                         "ring.log"); },
                 {"ring.log:9", "not understood"});
    expect_error([&] { parse_ring_report(replace_line(good, "Found 2 unannotated", "Found 1 unannotated drivers."),
                                         "ring.log"); },
                 {"ring.log:8", "not understood"});
    expect_error([&] { parse_ring_report(replace_all(good, "Found 0 partially unannotated drivers.\n", ""),
                                         "ring.log"); },
                 {"ring.log:9", "before both of its lists"});
    expect_error([&] { parse_ring_report(replace_line(good, "Found 2 unannotated", "Found 2 partially unannotated "
                                                                                   "drivers."), "ring.log"); },
                 {"ring.log:6", "not understood"});
    std::string without = good;
    for (const char* line : {"begin report_parasitic", "Found 2", " en", " ring_in", "Found 0", "end report_parasitic"})
        without = replace_line(without, line, "");
    expect_error([&] { parse_ring_report(without, "ring.log"); }, {"ring.log", "annotation report"});
    expect_error([&] { parse_ring_report(good.substr(0, good.find("end report_parasitic_annotation")), "ring.log"); },
                 {"ring.log", "no end"});
}

TEST(RingReport, MissingPartsFail)
{
    const std::string good = fixture("ring_type1_output.txt");
    expect_error([&] { parse_ring_report(replace_line(good, "traversal", ""), "ring.log"); }, {"ring.log", "traversals"});
    expect_error([&] { parse_ring_report(replace_line(good, "units", ""), "ring.log"); }, {"ring.log", "units"});
    expect_error([&] { parse_ring_report(replace_line(good, "ring_load", ""), "ring.log"); }, {"ring_out load"});
    expect_error([&] { parse_ring_report(replace_line(good, "ring_in_slew", ""), "ring.log"); }, {"ring_in slews"});
    expect_error([&] { parse_ring_report(good.substr(0, good.rfind("end report_dcalc")), "ring.log"); },
                 {"x5/A", "no end"});
    expect_error([&] { parse_ring_report(good + "traversal 0.3 0.3\n", "ring.log"); }, {"twice"});
    expect_error([] { parse_ring_report("", "ring.log"); }, {"ring.log"});
}

// FIGURE

TEST(RingPathError, TwiceTheHalfPeriodReadsOneHundredPercent)
{
    EXPECT_NEAR(ring_path_error_pct(600.0, 600.0), 100.0, 1e-12);
    EXPECT_NEAR(ring_path_error_pct(300.0, 600.0), 0.0, 1e-12);
    EXPECT_NEAR(ring_path_error_pct(285.0, 600.0), 5.0, 1e-12);
    EXPECT_NEAR(ring_path_error_pct(315.0, 600.0), 5.0, 1e-12);
    expect_error([] { ring_path_error_pct(300.0, 0.0); }, {"not a positive time"});
    expect_error([] { ring_path_error_pct(300.0, NAN); }, {"not a positive time"});
}

// OPENSTA RUNS
// Type I's SPEF and Verilog at (1.20, 0.60), as the writers make them. Without the mcon, the wires are read as
// if the cells' pins lay on met1.
struct TypeOneModels {
    TemporaryFolder folder{"wirco_sta"};
    std::filesystem::path spef;
    std::filesystem::path verilog;

    explicit TypeOneModels(bool with_mcon = true)
    {
        const tech::TechLef lef = tech::TechLef::read(
            wirco::testing::kit_file("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"));
        const spice::CellLibrary cells = spice::CellLibrary::read(
            {root / "build/extracted/sky130_fd_sc_hd__nand2_4.spice", root / "build/extracted/sky130_fd_sc_hd__inv_4.spice"});
        const spice::Oscillator type1 = spice::Oscillator::read(
            root / "tests/cases/sky130hd/met1/rosc_type1.sp", lef,
            with_mcon ? wirco::testing::sky130_kit().pin_layer : std::string("met1"));
        const writers::SpefHeader header{"2026-01-01 00:00:00 UTC", "1", {"type I at C 1.20 and R 0.60 for a test"}};
        spef = folder.write("rosc_type1.spef", writers::spef_text(type1, cells, 1.20, 0.60, header));
        verilog = folder.write("rosc_type1.v", writers::cut_verilog(type1, cells));
    }
};

// Runs a copy of the bench's Tcl in sta_folder on type I, with ring_in slews fixed when given.
std::string run_sta_ring(const TypeOneModels& models, const std::filesystem::path& sta_folder,
                         const std::string& fixed_slews_ps)
{
    const std::map<std::string, std::string> variables = {
        {"WIRCO_LIBERTY",
         wirco::testing::kit_file("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib").string()},
        {"WIRCO_VERILOG", models.verilog.string()},
        {"WIRCO_TOP", "rosc_type1"},
        {"WIRCO_SPEF", models.spef.string()},
        {"WIRCO_STAGE_ARCS", "x1/B x1/Y x2/A x2/Y x3/A x3/Y x4/A x4/Y x5/A x5/Y"},
        {"WIRCO_RING_LOAD", "0.009272 0.008388"},  // nand2_4 B, rise_capacitance and fall_capacitance in pF
        {"WIRCO_RING_IN_SLEWS_PS", fixed_slews_ps},
    };
    for (const auto& [name, value] : variables)
        ::setenv(name.c_str(), value.c_str(), 1);

    const std::string command = "sta -no_init -no_splash -exit " + (sta_folder / "sta_ring.tcl").string() + " 2>&1";
    FILE* pipe = ::popen(command.c_str(), "r");
    if (pipe == nullptr)
        throw std::runtime_error("cannot start sta");
    std::string output;
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe) != nullptr)
        output += buffer;
    if (::pclose(pipe) != 0)
        throw std::runtime_error("sta failed:\n" + output);
    return output;
}

// The output with each step line's input path cut to its file name, so that a committed copy names no folder
std::string without_folders(const std::string& output)
{
    std::istringstream lines(output);
    std::string text;
    for (std::string line; std::getline(lines, line);) {
        const auto slash = line.rfind('/');
        if (line.starts_with("while reading ") && slash != std::string::npos)
            line = line.substr(0, line.find(' ', 14) + 1) + line.substr(slash + 1);
        text += line + "\n";
    }
    return text;
}

// A copy of sta/ with a patch of tests/sta applied
std::filesystem::path patched_tcl(const TemporaryFolder& folder, const std::string& patch)
{
    const std::filesystem::path copy = folder.path() / "patched" / "sta";
    std::filesystem::create_directories(copy);
    for (const char* name : {"read_inputs.tcl", "ring_path.tcl", "sta_ring.tcl"})
        std::filesystem::copy_file(root / "sta" / name, copy / name);
    const std::string command = "cd " + (folder.path() / "patched").string() + " && git apply " +
                                (root / "tests/sta" / patch).string() + " 2>&1";
    if (std::system(command.c_str()) != 0)
        throw std::runtime_error("cannot apply " + patch);
    return copy;
}

// In review, ring_in slews of 59.28 ps and 29.88 ps gave type I traversals of 297.46 ps and 309.37 ps, with
// wires that had no mcon. The mcon must slow both.
TEST(StaRingPath, FixedSlewsOfTypeOneWithoutMconHoldToTheReview)
{
    const TypeOneModels with_mcon;
    const TypeOneModels without_mcon(false);
    ASSERT_EQ(read_text(without_mcon.spef).find("9.3\n"), std::string::npos);

    const RingReport mcon = parse_ring_report(run_sta_ring(with_mcon, root / "sta", "59.28 29.88"), "sta");
    const RingReport bare = parse_ring_report(run_sta_ring(without_mcon, root / "sta", "59.28 29.88"), "sta");
    EXPECT_NEAR(bare.traversal_rise_ps / 297.46, 1.0, 1e-3);
    EXPECT_NEAR(bare.traversal_fall_ps / 309.37, 1.0, 1e-3);
    EXPECT_GT(mcon.traversal_rise_ps, bare.traversal_rise_ps);
    EXPECT_GT(mcon.traversal_fall_ps, bare.traversal_fall_ps);
}

TEST(StaRingPath, FixedSlewsOfTypeOneHoldToTheCommittedRun)
{
    const TypeOneModels models;
    const std::string output = run_sta_ring(models, root / "sta", "59.28 29.88");
    if (std::getenv("WIRCO_WRITE_FIXTURES") != nullptr)
        write_text(root / "tests/cases/sta/type1_fixed_slews.txt",
                   "# Written by the test StaRingPath.FixedSlewsOfTypeOneHoldToTheCommittedRun with WIRCO_WRITE_FIXTURES=1:\n"
                   "# sta/sta_ring.tcl on type I's SPEF and Verilog written at C 1.20 and R 0.60, ring_in slews fixed.\n"
                   "# The step lines keep the file names of their inputs, without the folders.\n" +
                       without_folders(output));

    const RingReport committed = parse_ring_report(fixture("type1_fixed_slews.txt"), "type1_fixed_slews.txt");
    const RingReport report = parse_ring_report(output, "sta");
    EXPECT_EQ(report.slew_passes, 0);
    EXPECT_NEAR(report.traversal_rise_ps / committed.traversal_rise_ps, 1.0, 1e-3);
    EXPECT_NEAR(report.traversal_fall_ps / committed.traversal_fall_ps, 1.0, 1e-3);
}

// The ring path is the mean of both traversals, so swapping them moves nothing. Feeding each ring_out slew to
// the other edge at ring_in must move it.
TEST(StaRingPath, CrossedSlewsMoveTheRingPath)
{
    const TypeOneModels models;
    const std::filesystem::path crossed = patched_tcl(models.folder, "crossed_slews.patch");
    const RingReport committed = parse_ring_report(fixture("type1_fixed_slews.txt"), "type1_fixed_slews.txt");

    const RingReport fixed = parse_ring_report(run_sta_ring(models, crossed, "59.28 29.88"), "crossed");
    EXPECT_GT(std::abs(fixed.ring_path_ps() / committed.ring_path_ps() - 1), 1e-3);

    const RingReport settled = parse_ring_report(run_sta_ring(models, root / "sta", ""), "sta");
    const RingReport crossed_settled = parse_ring_report(run_sta_ring(models, crossed, ""), "crossed");
    EXPECT_GT(std::abs(crossed_settled.ring_path_ps() / settled.ring_path_ps() - 1), 1e-3);
}

}  // namespace
}  // namespace wirco::readback
