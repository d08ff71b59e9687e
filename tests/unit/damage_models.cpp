#include <cmath>
#include <cstdio>
#include <filesystem>
#include <initializer_list>
#include <optional>
#include <stdexcept>
#include <string>
#include <string_view>

#include <gtest/gtest.h>

#include "cli_support.h"
#include "support.h"
#include "common/text.h"

namespace {

namespace fs = std::filesystem;
using wirco::read_text;
using wirco::replace_all;
using wirco::testing::Outcome;
using wirco::testing::printed_number;
using wirco::testing::root;
using wirco::testing::run_wirco;
using wirco::testing::TemporaryFolder;

// The main job's calibration of the nominal stand-in at the outside point, written by the ctest fixture
// written_models before any of these tests runs
const fs::path good = WIRCO_WRITTEN_FIXTURE;

// A copy of the good output in a folder of its own, with a work folder beside it
struct Damaged {
    TemporaryFolder folder{"wirco_damaged"};
    fs::path written = folder.path() / "written";

    Damaged()
    {
        if (!fs::is_regular_file(good / "calibration.json") || !fs::is_regular_file(good / "layer_rc.tcl"))
            throw std::runtime_error(good.string() + " holds no good output; ctest's fixture written_models makes it");
        fs::create_directories(written);
        for (const char* file : {"calibration.json", "layer_rc.tcl"})
            fs::copy_file(good / file, written / file);
        for (const char* folder : {"spef", "sta"})
            fs::copy(good / folder, written / folder, fs::copy_options::recursive);
    }

    // Replaces the first from in the file and fails when there is none, so that no case runs undamaged.
    void edit(const std::string& file, const std::string& from, const std::string& to) const
    {
        const fs::path path = written / file;
        std::string text = read_text(path);
        const std::size_t at = text.find(from);
        if (at == std::string::npos)
            throw std::runtime_error(path.string() + " holds no '" + from + "'");
        wirco::write_text(path, text.replace(at, from.size(), to));
    }

    fs::path path(const std::string& file) const { return written / file; }
};

// One bench on the written folder, with its own work folder, and the remaining arguments after
Outcome bench(const std::string& name, const fs::path& written, const fs::path& work, const std::string& more = "")
{
    fs::create_directories(work.parent_path());
    const fs::path output = work.parent_path() / (work.filename().string() + ".txt");
    return run_wirco(name + " --written " + written.string() + " --work " + work.string() + " " + more, output);
}

// The ngspice benches time type I alone, on two workers.
std::string options_of(const std::string& name)
{
    return name == "sta-check" || name == "direct-check" ? "--types I --jobs 2" : "";
}

Outcome bench(const std::string& name, const Damaged& damaged)
{
    return bench(name, damaged.written, damaged.folder.path() / ("work_" + name), options_of(name));
}

// A bench that stops on a damaged input exits 1, names it and prints no figure.
void expect_named(const Outcome& outcome, std::initializer_list<std::string> parts)
{
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    for (const std::string& part : parts)
        EXPECT_NE(outcome.output.find(part), std::string::npos) << "'" << part << "' missing from:\n" << outcome.output;
    EXPECT_EQ(outcome.output.find("_pct = "), std::string::npos) << outcome.output;
    std::printf("%s", outcome.output.substr(outcome.output.rfind("wirco: ")).c_str());
}

// The tool of the machine that PATH gives
fs::path machine_tool(const std::string& name)
{
    const std::string command = "command -v " + name;
    FILE* pipe = ::popen(command.c_str(), "r");
    if (pipe == nullptr)
        throw std::runtime_error("cannot look for " + name);
    char line[4096] = {};
    const bool found = std::fgets(line, sizeof line, pipe) != nullptr;
    ::pclose(pipe);
    std::string path = found ? line : "";
    if (!path.empty() && path.back() == '\n')
        path.pop_back();
    if (path.empty())
        throw std::runtime_error(name + " is not on PATH");
    return path;
}

// A folder with a tool of the same name that runs the machine's one with one variable set otherwise, as if
// the bench had handed that input to the tool. PATH is set to it until the end of the test.
class ToolWithVariable {
public:
    ToolWithVariable(const TemporaryFolder& folder, const std::string& tool, const std::string& variable,
                     const fs::path& value)
        : old_path_(std::getenv("PATH"))
    {
        const fs::path bin = folder.path() / "tools";
        const fs::path script = folder.write("tools/" + tool, "#!/bin/sh\n" + variable + "='" + value.string() +
                                                                  "' exec '" + machine_tool(tool).string() +
                                                                  "' \"$@\"\n");
        fs::permissions(script, fs::perms::owner_exec, fs::perm_options::add);
        ::setenv("PATH", (bin.string() + ":" + old_path_).c_str(), 1);
    }
    ~ToolWithVariable() { ::setenv("PATH", old_path_.c_str(), 1); }
    ToolWithVariable(const ToolWithVariable&) = delete;
    ToolWithVariable& operator=(const ToolWithVariable&) = delete;

private:
    std::string old_path_;
};

std::string without_net(const std::string& spef, const std::string& net)
{
    const std::size_t begin = spef.find("*D_NET " + net + " ");
    const std::size_t end = spef.find("*END\n", begin);
    if (begin == std::string::npos || end == std::string::npos)
        throw std::runtime_error("no net " + net);
    return spef.substr(0, begin) + spef.substr(end + 5);
}

const std::string met1_resistance = "set_layer_rc -layer met1 -resistance ";

// The met1 line of layer_rc.tcl as written
std::string met1_line(const Damaged& damaged)
{
    const std::string text = read_text(damaged.path("layer_rc.tcl"));
    const std::size_t at = text.find(met1_resistance);
    if (at == std::string::npos)
        throw std::runtime_error("layer_rc.tcl holds no met1 line");
    return text.substr(at, text.find('\n', at) - at);
}

}  // namespace

// GOOD OUTPUT
TEST(DamagedModels, GoodOutputPassesEveryBench)
{
    TemporaryFolder work{"wirco_good_work"};
    const Outcome layer_rc = bench("layer-rc-check", good, work.path() / "layer_rc");
    ASSERT_EQ(layer_rc.status, 0) << layer_rc.output;
    EXPECT_LE(printed_number(layer_rc.output, R"(^worst_pct = ([0-9.]+)$)"), 0.1) << layer_rc.output;

    const Outcome spef = bench("spef-check", good, work.path() / "spef");
    ASSERT_EQ(spef.status, 0) << spef.output;
    EXPECT_LE(printed_number(spef.output, R"(^worst_pct = ([0-9.]+)$)"), 0.1) << spef.output;

    const Outcome sta = bench("sta-check", good, work.path() / "sta", "--jobs 2");
    ASSERT_EQ(sta.status, 0) << sta.output;
    const Outcome direct = bench("direct-check", good, work.path() / "direct", "--jobs 2");
    ASSERT_EQ(direct.status, 0) << direct.output;
    for (int type = 1; type <= 4; ++type) {
        const std::string figure = "^type" + std::to_string(type) + R"(_pct = ([0-9.]+)$)";
        EXPECT_LE(printed_number(sta.output, figure), 10.0) << sta.output;
        EXPECT_LE(printed_number(direct.output, figure), 5.0) << direct.output;
    }
    EXPECT_NE(sta.output.find("0 of the 80 stage-arc lookups lie outside"), std::string::npos) << sta.output;
}

// ACCEPTED SILENTLY
TEST(DamagedModels, StaCheckRefusesASpefWithoutAStageNet)
{
    const Damaged damaged;
    wirco::write_text(damaged.path("spef/rosc_type1.spef"), without_net(read_text(damaged.path("spef/rosc_type1.spef")), "y2"));
    expect_named(bench("sta-check", damaged),
                 {damaged.path("spef/rosc_type1.spef").string(), "no *D_NET for stage net y2 of rosc_type1"});
}

TEST(DamagedModels, StaCheckRefusesASpefOfAnotherDesign)
{
    const Damaged damaged;
    damaged.edit("spef/rosc_type1.spef", "*DESIGN \"rosc_type1\"", "*DESIGN \"rosc_type2\"");
    expect_named(bench("sta-check", damaged),
                 {damaged.path("spef/rosc_type1.spef").string(), "describes design rosc_type2, not rosc_type1"});
}

// OpenSTA's own list of unannotated drivers, on a SPEF without net y2 handed to it behind the bench's reader
TEST(DamagedModels, StaCheckNamesADriverThatOpenStaFindsUnannotated)
{
    const Damaged damaged;
    const fs::path partial = damaged.folder.write("partial.spef", without_net(read_text(damaged.path("spef/rosc_type1.spef")), "y2"));
    const ToolWithVariable sta(damaged.folder, "sta", "WIRCO_SPEF", partial);
    expect_named(bench("sta-check", damaged),
                 {"rosc_type1/sta/worker.log", "OpenSTA finds no parasitics on the net that x2/Y drives",
                  damaged.path("spef/rosc_type1.spef").string()});
}

// Both benches read the SPEF through one reader, so both refuse it.
TEST(DamagedModels, BothSpefBenchesRefuseACouplingCapacitance)
{
    const Damaged damaged;
    damaged.edit("spef/rosc_type1.spef", "*CAP\n1 y1:1 ", "*CAP\n7 y1:2 y2:2 0.5\n1 y1:1 ");
    for (const char* name : {"sta-check", "spef-check"})
        expect_named(bench(name, damaged),
                     {damaged.path("spef/rosc_type1.spef").string() + ":", "net y1 holds a coupling capacitance"});
}

TEST(DamagedModels, BothSpefBenchesRefuseASwappedCell)
{
    const Damaged damaged;
    damaged.edit("sta/rosc_type1.v", "sky130_fd_sc_hd__inv_4 x3", "sky130_fd_sc_hd__inv_2 x3");
    for (const char* name : {"sta-check", "spef-check"})
        expect_named(bench(name, damaged),
                     {damaged.path("sta/rosc_type1.v").string() + ":14:",
                      "instance x3 is a sky130_fd_sc_hd__inv_2, and the oscillator netlist",
                      "rosc_type1.sp gives it a sky130_fd_sc_hd__inv_4"});
}

// Both benches of layer_rc.tcl read it through one reader, so both refuse it.
TEST(DamagedModels, BothLayerRcBenchesRefuseAMissingLayerLine)
{
    const Damaged damaged;
    damaged.edit("layer_rc.tcl", met1_line(damaged) + "\n", "");
    for (const char* name : {"direct-check", "layer-rc-check"})
        expect_named(bench(name, damaged),
                     {damaged.path("layer_rc.tcl").string() + ": routing layer met1 of the tech LEF is missing"});
    EXPECT_FALSE(fs::exists(damaged.folder.path() / "work_direct-check/rosc_type1")) << "a direct run started";
}

// UNCAUGHT ERROR
TEST(DamagedModels, EveryBenchNamesTheFieldOutOfTheRangeOfADouble)
{
    const Damaged damaged;
    const std::string text = read_text(damaged.path("calibration.json"));
    const std::size_t at = text.find("\"c_si\": ");
    ASSERT_NE(at, std::string::npos) << text;
    damaged.edit("calibration.json", text.substr(at, text.find(',', at) - at), "\"c_si\": 1e999");
    for (const char* name : {"layer-rc-check", "spef-check", "direct-check", "sta-check"})
        expect_named(bench(name, damaged),
                     {damaged.path("calibration.json").string() + ": field c_si holds a number out of the range"});
}

// NAMED UNCLEARLY
// A SPEF that OpenSTA cannot parse, handed to it behind the bench's own reader
TEST(DamagedModels, ToolFailureNamesTheInputAndQuotesItsFirstError)
{
    const Damaged damaged;
    std::string text = read_text(damaged.path("spef/rosc_type1.spef"));
    ASSERT_NE(text.find("*CAP\n1 y1:1 "), std::string::npos) << text;
    const fs::path garbled = damaged.folder.write("garbled.spef", replace_all(text, "*CAP\n1 y1:1 ", "*CAP\n1 y1:1 0x"));
    const ToolWithVariable sta(damaged.folder, "sta", "WIRCO_SPEF", garbled);
    const Outcome outcome = bench("spef-check", damaged);
    expect_named(outcome, {"sta failed while reading SPEF " + garbled.string() + ": Error: ", "syntax error",
                           "rosc_type1/worker.log", "sta/spef_nets.tcl"});
}

TEST(DamagedModels, OpenroadFailureNamesTheInputAndQuotesItsFirstError)
{
    const Damaged damaged;
    const fs::path unset = damaged.folder.write(
        "unset.tcl", replace_all(read_text(damaged.path("layer_rc.tcl")), met1_line(damaged),
                                 met1_resistance + "$met1_resistance -capacitance 1e-4"));
    const ToolWithVariable openroad(damaged.folder, "openroad", "WIRCO_LAYER_RC", unset);
    expect_named(bench("layer-rc-check", damaged),
                 {"openroad failed while sourcing layer RC " + unset.string() + ": Error: ",
                  "can't read \"met1_resistance\": no such variable", "layer_rc_check/worker.log"});
}

TEST(DamagedModels, NonNumericSpefValueIsNamedByItsLine)
{
    const Damaged damaged;
    damaged.edit("spef/rosc_type1.spef", "*CAP\n1 y1:1 1.", "*CAP\n1 y1:1 1.x");
    expect_named(bench("sta-check", damaged),
                 {damaged.path("spef/rosc_type1.spef").string() + ":", "is not a number"});
}

TEST(DamagedModels, RenamedVerilogPortIsNamedInTheVerilog)
{
    const Damaged damaged;
    const std::string text = read_text(damaged.path("sta/rosc_type1.v"));
    wirco::write_text(damaged.path("sta/rosc_type1.v"), replace_all(text, "ring_out", "ring_exit"));
    for (const char* name : {"sta-check", "spef-check"})
        expect_named(bench(name, damaged),
                     {damaged.path("sta/rosc_type1.v").string() + ":2: port ring_out of rosc_type1 is missing",
                      "(the module declares en, ring_in, ring_exit)"});
}

// spef-check named the SPEF, on OpenSTA's warning about the net, before the Verilog was read.
TEST(DamagedModels, SpefCheckNamesTheVerilogWhenItsPortIsMissing)
{
    const Damaged damaged;
    damaged.edit("sta/rosc_type2.v", "(en, ring_in, ring_out);", "(en, ring_in);");
    const Outcome outcome = bench("spef-check", damaged);
    expect_named(outcome, {damaged.path("sta/rosc_type2.v").string() +
                           ":5: output ring_out is not in the port list of module rosc_type2"});
    EXPECT_EQ(outcome.output.find("rosc_type2.spef"), std::string::npos) << outcome.output;
}

TEST(DamagedModels, UnsetTclVariableInLayerRcIsNamedByItsLine)
{
    const Damaged damaged;
    damaged.edit("layer_rc.tcl", met1_line(damaged), met1_resistance + "$met1_resistance -capacitance 1e-4");
    for (const char* name : {"layer-rc-check", "direct-check"})
        expect_named(bench(name, damaged),
                     {damaged.path("layer_rc.tcl").string() + ": line ",
                      "layer met1 needs a finite positive resistance and capacitance",
                      "-resistance $met1_resistance"});
}

// A work folder below a regular file can never be made, by root either.
TEST(DamagedModels, WorkFolderThatCannotBeMadeIsNamed)
{
    const Damaged damaged;
    const fs::path file = damaged.folder.write("plain_file", "not a folder\n");
    for (const char* name : {"layer-rc-check", "spef-check", "direct-check", "sta-check"}) {
        const Outcome outcome = run_wirco(std::string(name) + " " + options_of(name) + " --written " +
                                              damaged.written.string() + " --work " + (file / "work").string(),
                                          damaged.folder.path() / (std::string(name) + ".txt"));
        expect_named(outcome, {"the bench's folder " + (file / "work").string() + " cannot be made"});
        EXPECT_EQ(outcome.output.find(".tcl"), std::string::npos) << outcome.output;
    }
}

TEST(DamagedModels, SpefCheckNamesAUnitLineOffByAThousand)
{
    const Damaged capacitance;
    capacitance.edit("spef/rosc_type3.spef", "*C_UNIT 1 FF", "*C_UNIT 1 PF");
    expect_named(bench("spef-check", capacitance),
                 {capacitance.path("spef/rosc_type3.spef").string() + ":12: net ", "1000 times the",
                  "so the unit line '*C_UNIT 1 PF' disagrees with the values"});

    const Damaged resistance;
    resistance.edit("spef/rosc_type3.spef", "*R_UNIT 1 OHM", "*R_UNIT 1 KOHM");
    expect_named(bench("spef-check", resistance),
                 {resistance.path("spef/rosc_type3.spef").string() + ":13: net ", "1000 times the",
                  "so the unit line '*R_UNIT 1 KOHM' disagrees with the values"});
}

TEST(DamagedModels, StaCheckNamesTheUnitLinesOfARingPathOffByMoreThanTwice)
{
    for (const auto& [from, to] : {std::pair<std::string, std::string>{"*R_UNIT 1 OHM", "*R_UNIT 1 KOHM"},
                                   std::pair<std::string, std::string>{"*C_UNIT 1 FF", "*C_UNIT 1 PF"}}) {
        const Damaged damaged;
        damaged.edit("spef/rosc_type1.spef", from, to);
        const std::string spef = damaged.path("spef/rosc_type1.spef").string();
        expect_named(bench("sta-check", damaged),
                     {"rosc_type1: the ring path is ", "times half the engine's period",
                      spef + ":12 *C_UNIT 1 " + (to.starts_with("*C") ? "PF" : "FF"),
                      spef + ":13 *R_UNIT 1 " + (to.starts_with("*R") ? "KOHM" : "OHM")});
    }
}

TEST(DamagedModels, DirectRunThatDoesNotConvergeNamesItsTypeLayerAndValues)
{
    const Damaged damaged;
    const std::string line = met1_line(damaged);
    damaged.edit("layer_rc.tcl", line, line.substr(0, line.find(" -capacitance ")) + " -capacitance 1e30");
    expect_named(bench("direct-check", damaged),
                 {"direct run of type I (met1 at 0.14 um: ", " ohm/um, 1e+33 fF/um)", "Timestep too small"});

    // ngspice raises the wire resistors to 1e-12 ohm and ends the run normally, with no period measured.
    const Damaged shorted;
    shorted.edit("layer_rc.tcl", line, met1_resistance + "1e-40" + line.substr(line.find(" -capacitance ")));
    expect_named(bench("direct-check", shorted),
                 {"the direct run of type I gave no period with met1 at 0.14 um: 1e-37 ohm/um, ",
                  "rosc_type1/run/worker.log: direct has no period 1"});
}
