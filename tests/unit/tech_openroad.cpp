#include <sys/wait.h>

#include <algorithm>
#include <array>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <initializer_list>
#include <limits>
#include <string>
#include <string_view>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "support.h"

#include "common/error.h"
#include "tech/lef.h"
#include "tech/openroad_report.h"

namespace {

using wirco::testing::error_of;
using wirco::testing::expect_error;

using wirco::tech::LayerRc;
using wirco::tech::TechLef;
using wirco::tech::compare_layer_rc;
using wirco::tech::parse_layer_rc_report;
using wirco::tech::require_layers;

constexpr double layer_rc_limit = 0.001;   // D2, 0.1% on every routing layer

const std::filesystem::path source_dir{WIRCO_SOURCE_DIR};

std::filesystem::path pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') {
        wirco::fail("PDK_ROOT is not set, so the kit's tech LEF and Liberty cannot be found");
    }
    return root;
}

std::filesystem::path kit_tech_lef()
{
    return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef";
}

std::filesystem::path kit_tt_liberty()
{
    return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

std::string shell_quoted(const std::string& text)
{
    std::string quoted = "'";
    for (const char c : text) {
        quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    }
    return quoted + "'";
}

std::vector<LayerRc> openroad_layer_rc(const std::filesystem::path& lef,
                                       const std::filesystem::path& liberty)
{
    const std::string command = fmt::format(
        "WIRCO_TECH_LEF={} WIRCO_LIBERTY={} timeout 600 openroad -no_init -no_splash -exit {} 2>&1",
        shell_quoted(lef.string()), shell_quoted(liberty.string()),
        shell_quoted((source_dir / "sta/layer_rc_lef.tcl").string()));
    FILE* pipe = popen(command.c_str(), "r");
    if (pipe == nullptr) {
        wirco::fail("cannot start: {}", command);
    }
    std::string output;
    std::array<char, 4096> buffer{};
    for (std::size_t count; (count = std::fread(buffer.data(), 1, buffer.size(), pipe)) > 0;) {
        output.append(buffer.data(), count);
    }
    const int status = pclose(pipe);
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        wirco::fail("openroad ended with status {} on {}:\n{}", status, lef.string(), output);
    }
    return parse_layer_rc_report(output, "openroad on " + lef.string());
}

std::vector<LayerRc> reader_layer_rc(const TechLef& lef)
{
    std::vector<LayerRc> result;
    for (const auto& layer : lef.routing_layers()) {
        const auto wire = lef.wire_at_min_width(layer.name);
        result.push_back({layer.name, wire.ohm_per_um, wire.ff_per_um});
    }
    return result;
}

// AGAINST OPENROAD
TEST(TechOpenroad, KitTechLefMatchesOpenroad)
{
    const TechLef lef = TechLef::read(kit_tech_lef());
    const auto reference = openroad_layer_rc(kit_tech_lef(), kit_tt_liberty());
    ASSERT_EQ(reference.size(), lef.routing_layers().size());

    const auto worst = compare_layer_rc(reader_layer_rc(lef), reference, layer_rc_limit);
    RecordProperty("worst_layer", worst.layer);
    RecordProperty("worst_error_pct", fmt::format("{:.3e}", worst.relative_error * 100));
    EXPECT_TRUE(worst.passed) << "worst layer " << worst.layer << " " << worst.quantity << " off by "
                              << worst.relative_error * 100 << "%";
}

TEST(TechOpenroad, ScaledUnitsFixtureMatchesOpenroad)
{
    const auto fixture = source_dir / "tests/cases/lef/scaled_units.lef";
    const TechLef lef = TechLef::read(fixture);
    const auto reference = openroad_layer_rc(fixture, kit_tt_liberty());

    const auto worst = compare_layer_rc(reader_layer_rc(lef), reference, layer_rc_limit);
    EXPECT_TRUE(worst.passed) << "worst layer " << worst.layer << " " << worst.quantity << " off by "
                              << worst.relative_error * 100 << "%";
}

TEST(TechOpenroad, MissingLefFails)
{
    expect_error([&] { openroad_layer_rc(source_dir / "tests/cases/lef/missing.lef", kit_tt_liberty()); },
                 {"openroad ended with status", "missing.lef"});
}

// OUTPUT PARSER
constexpr std::string_view case_log = "case.log";

constexpr std::string_view good_output = R"([INFO ODB-0227] LEF file: case.lef, created 4 layers
begin report_layer_rc
   Layer   | Unit Resistance | Unit Capacitance 
           |       (kohm/um) |          (pF/um)
------------------------------------------------
        m1 |        4.00e-04 |         7.00e-05
        m2 |        1.25e-04 |         8.80e-05
------------------------------------------------

   Layer   | Via Resistance 
           |         (kohm) 
----------------------------
        v1 |       2.50e-03 
----------------------------
end report_layer_rc
units kohm pF um
routing_layers 2
layer_rc m1 0.00039999999899009708 7.0000000102973193e-05
layer_rc m2 0.00012499999968440534 8.8000000129452016e-05
)";

std::string replaced(std::string_view text, std::string_view from, std::string_view to)
{
    std::string result(text);
    const std::size_t at = result.find(from);
    if (at == std::string::npos || result.find(from, at + 1) != std::string::npos) {
        wirco::fail("test text must hold '{}' exactly once", from);
    }
    return result.replace(at, from.size(), to);
}

TEST(TechOpenroad, OutputParserReadsEveryLayer)
{
    const auto rows = parse_layer_rc_report(good_output, case_log);
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].layer, "m1");
    EXPECT_NEAR(rows[0].ohm_per_um, 0.4, 1e-8);
    EXPECT_NEAR(rows[0].ff_per_um, 0.07, 1e-8);
    EXPECT_EQ(rows[1].layer, "m2");
    EXPECT_NEAR(rows[1].ohm_per_um, 0.125, 1e-8);
    EXPECT_NEAR(rows[1].ff_per_um, 0.088, 1e-8);
}

TEST(TechOpenroad, OutputParserFailsOnBadOutput)
{
    const std::string last_row = "layer_rc m2 0.00012499999968440534 8.8000000129452016e-05\n";
    expect_error([&] { parse_layer_rc_report(std::string(good_output) + "something else\n", case_log); },
                 {"line 20 is not understood"});
    expect_error([&] { parse_layer_rc_report(replaced(good_output, last_row, ""), case_log); },
                 {"2 routing layers, 1 full-precision rows and 2 table rows"});
    expect_error([&] { parse_layer_rc_report(replaced(good_output, "0.00012499999968440534", "0.0001249x"), case_log); },
                 {"line 19 is not understood"});
    expect_error([&] { parse_layer_rc_report(replaced(good_output, "1.25e-04 |", "1.26e-04 |"), case_log); },
                 {"layer m2", "report_layer_rc prints 1.26e-04"});
    expect_error([&] { parse_layer_rc_report(replaced(good_output, "layer_rc m2", "layer_rc m3"), case_log); },
                 {"layer m3 at full precision and m2"});
    expect_error([&] { parse_layer_rc_report(replaced(good_output, "units kohm pF um", "units ohm pF um"), case_log); },
                 {"not kohm pF um"});
    expect_error([&] { parse_layer_rc_report(replaced(good_output, "(kohm/um)", "(ohm/um)"), case_log); },
                 {"report_layer_rc prints (ohm/um) (pF/um)"});
    expect_error([&] { parse_layer_rc_report(replaced(good_output, "[INFO ODB-0227]", "[WARNING ODB-0227]"), case_log); },
                 {"line 1 is a warning or an error", "[WARNING ODB-0227]"});
    expect_error([&] { parse_layer_rc_report(replaced(good_output, "end report_layer_rc\n", ""), case_log); },
                 {"not understood"});
    expect_error([&] { parse_layer_rc_report("", case_log); }, {"incomplete"});
}

TEST(TechOpenroad, OutputParserFailsOnWarningOrError)
{
    const std::string warning = "[WARNING EST-0001] layer met1 has no resistance.\n";
    expect_error([&] { parse_layer_rc_report(warning + std::string(good_output), case_log); },
                 {"case.log", "line 1 is a warning or an error", warning.substr(0, warning.size() - 1)});
    expect_error([&] { parse_layer_rc_report(replaced(good_output, "units kohm", "[ERROR EST-0202] layer m9 not found.\nunits kohm"), case_log); },
                 {"line 16 is a warning or an error", "[ERROR EST-0202]"});
    expect_error([&] { parse_layer_rc_report(std::string(good_output) + "Error: layer_rc.tcl, 3 EST-0202\n", case_log); },
                 {"line 20 is a warning or an error", "Error: layer_rc.tcl"});
    expect_error([&] { parse_layer_rc_report(replaced(good_output, "        v1 |", "Warning: no vias\n        v1 |"), case_log); },
                 {"line 13 is a warning or an error", "Warning: no vias"});
}

// The bench scripts print a step line before each input they read.
TEST(TechOpenroad, OutputParserNamesTheStepBeforeAWarning)
{
    const std::string stepped = "while reading tech LEF case.lef\n" + std::string(good_output);
    EXPECT_EQ(parse_layer_rc_report(stepped, case_log).size(), 2u);

    const std::string warned = replaced(stepped, "begin report_layer_rc\n",
                                        "while sourcing layer RC layer_rc.tcl\n"
                                        "[WARNING ORD-0001] layer m9 is not found\nbegin report_layer_rc\n");
    expect_error([&] { parse_layer_rc_report(warned, case_log); },
                 {"line 4 is a warning or an error while sourcing layer RC layer_rc.tcl", "[WARNING ORD-0001]"});
}

// LAYER SET
TEST(TechOpenroad, ReportMissingOrExtraLayerFailsNamingIt)
{
    const std::string one_layer = replaced(
        replaced(replaced(good_output, "        m2 |        1.25e-04 |         8.80e-05\n", ""),
                 "layer_rc m2 0.00012499999968440534 8.8000000129452016e-05\n", ""),
        "routing_layers 2", "routing_layers 1");
    const auto rows = parse_layer_rc_report(one_layer, case_log);
    ASSERT_EQ(rows.size(), 1u);
    expect_error([&] { require_layers(rows, {"m1", "m2"}, "OpenROAD in case.log"); },
                 {"OpenROAD in case.log", "routing layer m2 of the tech LEF is missing"});

    const auto both = parse_layer_rc_report(good_output, case_log);
    expect_error([&] { require_layers(both, {"m1"}, "OpenROAD in case.log"); },
                 {"OpenROAD in case.log", "layer m2 is not a routing layer"});
    auto doubled = both;
    doubled.push_back(both.front());
    expect_error([&] { require_layers(doubled, {"m1", "m2"}, "case.log"); }, {"layer m1 is given more than once"});
    EXPECT_EQ(error_of([&] { require_layers(both, {"m2", "m1"}, "case.log"); }), "");
}

// WRITTEN LAYER RC
constexpr std::string_view good_script = R"(# layer RC at C_si 1.2 R_si 0.6 x nominal
# units kohm/um and pF/um
set_layer_rc -layer m1 -resistance 5.3574e-04 -capacitance 1.01688e-04

set_layer_rc -layer m2 -resistance 5.3571428571428569e-04 -capacitance 9.3467906400000002e-05
)";

TEST(TechOpenroad, ScriptParserReadsEveryLayer)
{
    const auto rows = wirco::tech::parse_layer_rc_script(good_script, "layer_rc.tcl");
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].layer, "m1");
    EXPECT_NEAR(rows[0].ohm_per_um, 0.53574, 1e-12);
    EXPECT_NEAR(rows[0].ff_per_um, 0.101688, 1e-12);
    EXPECT_EQ(rows[1].layer, "m2");
    EXPECT_NEAR(rows[1].ohm_per_um, 0.53571428571428569, 1e-12);
    EXPECT_NEAR(rows[1].ff_per_um, 0.093467906400000002, 1e-12);
}

TEST(TechOpenroad, ScriptParserFailsOnOtherLines)
{
    const auto parse = [](const std::string& text) { wirco::tech::parse_layer_rc_script(text, "layer_rc.tcl"); };
    expect_error([&] { parse(replaced(good_script, "-resistance 5.3574e-04 ", "")); },
                 {"layer_rc.tcl", "line 3 is not a comment nor set_layer_rc"});
    expect_error([&] { parse(replaced(good_script, "-capacitance 1.01688e-04", "-capacitance 1.01688e-04 -corner tt")); },
                 {"line 3 is not a comment"});
    expect_error([&] { parse(replaced(good_script, "5.3574e-04", "-5.3574e-04")); },
                 {"line 3: layer m1 needs a finite positive"});
    expect_error([&] { parse(replaced(good_script, "9.3467906400000002e-05", "nan")); },
                 {"line 5: layer m2 needs a finite positive"});
    expect_error([&] { parse(std::string(good_script) + "set_layer_rc -via via1 -resistance 1e-3\n"); },
                 {"line 6 is not a comment"});
}

// Both benches of the written file read it through this one reader.
TEST(TechOpenroad, FileReaderHoldsEveryLayerOfTheLef)
{
    const wirco::testing::TemporaryFolder folder{"wirco_layer_rc_file"};
    const TechLef lef = TechLef::read(kit_tech_lef());
    std::string text = "# every routing layer of the kit LEF\n";
    for (const auto& layer : lef.routing_layers())
        text += fmt::format("set_layer_rc -layer {} -resistance 1e-4 -capacitance 1e-4\n", layer.name);
    const auto path = folder.write("layer_rc.tcl", text);
    EXPECT_EQ(wirco::tech::read_layer_rc_file(path, lef).size(), lef.routing_layers().size());

    folder.write("layer_rc.tcl", replaced(text, "set_layer_rc -layer met1 -resistance 1e-4 -capacitance 1e-4\n", ""));
    expect_error([&] { wirco::tech::read_layer_rc_file(path, lef); },
                 {path.string(), "routing layer met1 of the tech LEF is missing"});
    folder.write("layer_rc.tcl", text + "set_layer_rc -layer met1 -resistance 2e-4 -capacitance 1e-4\n");
    expect_error([&] { wirco::tech::read_layer_rc_file(path, lef); }, {path.string(), "layer met1 is given more than once"});
    folder.write("layer_rc.tcl", replaced(text, "-layer met1 -resistance 1e-4", "-layer met1 -resistance $r"));
    expect_error([&] { wirco::tech::read_layer_rc_file(path, lef); }, {path.string(), "layer met1 needs a finite positive"});
    expect_error([&] { wirco::tech::read_layer_rc_file(folder.path() / "none.tcl", lef); }, {"none.tcl is missing"});
}

// COMPARISON LIMIT
std::vector<LayerRc> reference_set()
{
    return {{"m1", 0.9, 0.085}, {"m2", 0.45, 0.078}, {"m3", 0.16, 0.086}};
}

std::vector<LayerRc> off_by(std::vector<LayerRc> set, std::string_view layer, double r_factor, double c_factor)
{
    for (auto& entry : set) {
        if (entry.layer == layer) {
            entry.ohm_per_um *= r_factor;
            entry.ff_per_um *= c_factor;
        }
    }
    return set;
}

TEST(TechOpenroad, CompareFailsJustPastLimit)
{
    const auto over_r = compare_layer_rc(off_by(reference_set(), "m2", 1.0011, 1.0), reference_set(), layer_rc_limit);
    EXPECT_FALSE(over_r.passed);
    EXPECT_EQ(over_r.layer, "m2");
    EXPECT_EQ(over_r.quantity, "R");
    EXPECT_NEAR(over_r.relative_error, 0.0011, 1e-12);

    const auto over_c = compare_layer_rc(off_by(reference_set(), "m2", 1.0, 0.9989), reference_set(), layer_rc_limit);
    EXPECT_FALSE(over_c.passed);
    EXPECT_EQ(over_c.quantity, "C");

    const auto under_r = compare_layer_rc(off_by(reference_set(), "m2", 1.0009, 1.0), reference_set(), layer_rc_limit);
    EXPECT_TRUE(under_r.passed);
    EXPECT_NEAR(under_r.relative_error, 0.0009, 1e-12);

    const auto under_c = compare_layer_rc(off_by(reference_set(), "m2", 1.0, 0.9991), reference_set(), layer_rc_limit);
    EXPECT_TRUE(under_c.passed);
}

TEST(TechOpenroad, CompareNamesWorstLayerFirstOrLast)
{
    auto ours = off_by(off_by(off_by(reference_set(), "m1", 1.0012, 1.0), "m2", 1.0, 1.0002), "m3", 1.0005, 1.0);
    const auto first = compare_layer_rc(ours, reference_set(), layer_rc_limit);
    EXPECT_EQ(first.layer, "m1");
    EXPECT_FALSE(first.passed);

    ours = off_by(off_by(off_by(reference_set(), "m1", 1.0005, 1.0), "m2", 1.0, 1.0002), "m3", 1.0, 0.9988);
    const auto last = compare_layer_rc(ours, reference_set(), layer_rc_limit);
    EXPECT_EQ(last.layer, "m3");
    EXPECT_EQ(last.quantity, "C");
    EXPECT_FALSE(last.passed);

    std::vector<LayerRc> reversed = reference_set();
    std::ranges::reverse(reversed);
    const auto shuffled = compare_layer_rc(off_by(reference_set(), "m3", 1.0012, 1.0), reversed, layer_rc_limit);
    EXPECT_EQ(shuffled.layer, "m3");
}

TEST(TechOpenroad, CompareFailsOnMissingOrBadLayers)
{
    auto short_set = reference_set();
    short_set.pop_back();
    expect_error([&] { compare_layer_rc(short_set, reference_set(), layer_rc_limit); },
                 {"reference layer m3 is missing from ours"});
    expect_error([&] { compare_layer_rc(reference_set(), short_set, layer_rc_limit); },
                 {"layer m3 is missing from the reference"});
    expect_error([&] { compare_layer_rc({}, reference_set(), layer_rc_limit); }, {"0 of our layers"});

    auto doubled = reference_set();
    doubled.push_back(doubled.front());
    expect_error([&] { compare_layer_rc(doubled, reference_set(), layer_rc_limit); }, {"m1 more than once"});
    expect_error([&] { compare_layer_rc(reference_set(), doubled, layer_rc_limit); }, {"m1 more than once"});

    expect_error([&] { compare_layer_rc(reference_set(), off_by(reference_set(), "m2", 0.0, 1.0), layer_rc_limit); },
                 {"layer m2 R"});
    expect_error([&] { compare_layer_rc(off_by(reference_set(), "m2", 1.0, std::numeric_limits<double>::quiet_NaN()), reference_set(), layer_rc_limit); },
                 {"layer m2 C"});
    expect_error([&] { compare_layer_rc(reference_set(), reference_set(), -0.001); }, {"limit"});
}

}  // namespace
