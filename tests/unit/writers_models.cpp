#include <cmath>
#include <filesystem>
#include <map>
#include <regex>
#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "kit_support.h"
#include "support.h"

#include "common/error.h"
#include "common/text.h"
#include "readback/spef_reader.h"
#include "spice/oscillator.h"
#include "writers/cut.h"
#include "writers/layer_rc.h"
#include "writers/spef.h"
#include "writers/verilog.h"

namespace wirco::writers {
namespace {

using wirco::testing::expect_error;
using wirco::testing::TemporaryFolder;

const std::filesystem::path root = WIRCO_SOURCE_DIR;
constexpr double outside_c = 1.20;
constexpr double outside_r = 0.60;
constexpr double hand_match = 1e-4;  // relative, for values taken to four digits

tech::TechLef kit_lef()
{
    return tech::TechLef::read(
        wirco::testing::kit_file("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"));
}

spice::CellLibrary kit_cells()
{
    return spice::CellLibrary::read({root / "build/extracted/sky130_fd_sc_hd__nand2_4.spice",
                                     root / "build/extracted/sky130_fd_sc_hd__inv_4.spice"});
}

spice::Oscillator case_oscillator(int type)
{
    return spice::Oscillator::read(root / "tests/cases/sky130hd/met1" / ("rosc_type" + std::to_string(type) + ".sp"), kit_lef(), wirco::testing::sky130_kit().pin_layer);
}

const SpefHeader test_header{.date = "2026-12-20 00:00:00 UTC", .version = "1", .comments = {"test"}};

// LAYER RC
// The set_layer_rc lines by layer: resistance, capacitance
std::map<std::string, std::pair<double, double>> layer_lines(const std::string& text)
{
    static const std::regex line{R"(set_layer_rc -layer (\S+) -resistance (\S+) -capacitance (\S+))"};
    std::map<std::string, std::pair<double, double>> layers;
    std::istringstream stream(text);
    for (std::string row; std::getline(stream, row);) {
        std::smatch match;
        if (std::regex_match(row, match, line))
            layers[match[1]] = {std::stod(match[2]), std::stod(match[3])};
        else if (!row.starts_with("# "))
            ADD_FAILURE() << "line neither a comment nor set_layer_rc: " << row;
    }
    return layers;
}

TEST(LayerRcWriter, Met1AtTheOutsidePointMatchesTheHandValues)
{
    const std::string text = layer_rc_tcl(kit_lef(), outside_c, outside_r, {"Written by a test."});
    const auto layers = layer_lines(text);

    // 0.8929 ohm/um x 0.60 = 5.3574e-4 kohm/um and 0.08474 fF/um x 1.20 = 1.01688e-4 pF/um
    ASSERT_TRUE(layers.contains("met1")) << text;
    EXPECT_NEAR(layers.at("met1").first / 5.3574e-4, 1.0, hand_match);
    EXPECT_NEAR(layers.at("met1").second / 1.01688e-4, 1.0, hand_match);
}

TEST(LayerRcWriter, EveryRoutingLayerOnceAtItsMinimumWidth)
{
    const tech::TechLef lef = kit_lef();
    const auto layers = layer_lines(layer_rc_tcl(lef, outside_c, outside_r, {}));
    ASSERT_EQ(layers.size(), lef.routing_layers().size());
    for (const tech::RoutingLayer& layer : lef.routing_layers()) {
        const tech::WireRc wire = lef.wire_at_min_width(layer.name);
        ASSERT_TRUE(layers.contains(layer.name)) << layer.name;
        EXPECT_NEAR(layers.at(layer.name).first, wire.ohm_per_um * outside_r / 1000, 1e-15 * wire.ohm_per_um);
        EXPECT_NEAR(layers.at(layer.name).second, wire.ff_per_um * outside_c / 1000, 1e-15 * wire.ff_per_um);
    }
    EXPECT_TRUE(layers.contains("li1"));
    EXPECT_TRUE(layers.contains("met5"));
}

TEST(LayerRcWriter, FirstCommentNamesMinimumWidthAndTheLibertyUnits)
{
    const std::string text = layer_rc_tcl(kit_lef(), outside_c, outside_r, {});
    EXPECT_TRUE(text.starts_with("# Minimum-width values")) << text;
    EXPECT_NE(text.find("measured on met1"), std::string::npos);
    EXPECT_NE(text.find("Read a Liberty in kohm and pF before"), std::string::npos);
    EXPECT_NE(text.find("kohm/um"), std::string::npos);
}

TEST(LayerRcWriter, ScaleThatIsNotPositiveFails)
{
    expect_error([] { layer_rc_tcl(kit_lef(), 0.0, outside_r, {}); }, {"finite and positive"});
    expect_error([] { layer_rc_tcl(kit_lef(), outside_c, std::nan(""), {}); }, {"finite and positive"});
}

// SPEF
TEST(SpefWriter, TypeThreeNetsAtTheirOwnWidth)
{
    const std::string text = spef_text(case_oscillator(3), kit_cells(), outside_c, outside_r, test_header);
    const readback::SpefFile spef = readback::parse_spef(text, "rosc_type3.spef");
    ASSERT_EQ(spef.nets.size(), 5u);

    // 0.4464 ohm/um x 1000 um x 0.60 = 267.84 ohm plus two mcon of 9.30 ohm = 286.44 ohm, and
    // 0.08835 fF/um x 1000 um x 1.20 = 106.02 fF
    for (const readback::SpefNet& net : spef.nets) {
        EXPECT_NEAR(net.res_sum_ohm / 286.44, 1.0, hand_match) << net.name;
        EXPECT_NEAR(net.cap_sum_ff / 106.02, 1.0, hand_match) << net.name;
        EXPECT_NEAR(net.declared_ff / net.cap_sum_ff, 1.0, 1e-9) << net.name;
    }
}

TEST(SpefWriter, TypeFourNetsMatchTheHandValues)
{
    const std::string text = spef_text(case_oscillator(4), kit_cells(), outside_c, outside_r, test_header);
    const readback::SpefFile spef = readback::parse_spef(text, "rosc_type4.spef");
    ASSERT_EQ(spef.nets.size(), 5u);

    // 0.8929 x 3000 x 0.60 = 1607.2 ohm plus two mcon of 9.30 ohm = 1625.8 ohm, and 0.08474 x 3000 x 1.20 =
    // 305.06 fF
    for (const readback::SpefNet& net : spef.nets) {
        EXPECT_NEAR(net.res_sum_ohm / 1625.8, 1.0, hand_match) << net.name;
        EXPECT_NEAR(net.cap_sum_ff / 305.06, 1.0, hand_match) << net.name;
    }
}

TEST(SpefWriter, UnitsPortsAndTheLastNetAsRingOut)
{
    const std::string text = spef_text(case_oscillator(1), kit_cells(), outside_c, outside_r, test_header);
    for (const char* line : {"*C_UNIT 1 FF\n", "*R_UNIT 1 OHM\n", "*T_UNIT 1 PS\n", "*DESIGN \"rosc_type1\"\n",
                             "*PORTS\nen I\nring_in I\nring_out O\n"})
        EXPECT_NE(text.find(line), std::string::npos) << line;

    const readback::SpefFile spef = readback::parse_spef(text, "rosc_type1.spef");
    ASSERT_EQ(spef.nets.size(), 5u);
    const readback::SpefNet& last = spef.nets.back();
    EXPECT_EQ(last.name, "ring_out");
    ASSERT_EQ(last.connections.size(), 2u);
    EXPECT_EQ(last.connections[0].name, "x5:Y");
    EXPECT_EQ(last.connections[0].direction, 'O');
    EXPECT_TRUE(last.connections[1].port);
    EXPECT_EQ(last.connections[1].name, "ring_out");

    // The first wire runs from the NAND's output to the first inverter's input
    const readback::SpefNet& first = spef.nets.front();
    EXPECT_EQ(first.name, "y1");
    EXPECT_EQ(first.connections[0].name, "x1:Y");
    EXPECT_EQ(first.connections[1].name, "x2:A");
    EXPECT_EQ(first.connections[1].direction, 'I');
    EXPECT_EQ(text.find("x1:B"), std::string::npos) << "the B pin lies on ring_in, which has no parasitics";

    // Each mcon is one resistor between a pin and the wire's own end, and no capacitance sits on a pin
    EXPECT_NE(text.find("*RES\n1 x1:Y y1:1 9.3\n"), std::string::npos) << text;
    EXPECT_NE(text.find("\n7 y1:6 x2:A 9.3\n*END\n"), std::string::npos) << text;
    EXPECT_NE(text.find("\n7 ring_out:6 ring_out 9.3\n*END\n"), std::string::npos) << text;
    EXPECT_NE(text.find("*CAP\n1 y1:1 "), std::string::npos) << text;
    EXPECT_NE(text.find("// via stack at each end: mcon, 9.3000 ohm at nominal\n"), std::string::npos) << text;
}

TEST(SpefWriter, CommentWithALineBreakFails)
{
    SpefHeader header = test_header;
    header.comments = {"one", "two\nlines"};
    expect_error([&] { spef_text(case_oscillator(1), kit_cells(), outside_c, outside_r, header); },
                 {"line break"});
}

// VERILOG
TEST(VerilogWriter, RingCutAtTheNandInput)
{
    const std::string text = cut_verilog(case_oscillator(2), kit_cells());
    for (const char* line : {"module rosc_type2 (en, ring_in, ring_out);",
                             "sky130_fd_sc_hd__nand2_4 x1 (.A(en), .B(ring_in), .Y(y1));",
                             "sky130_fd_sc_hd__inv_4 x2 (.A(y1), .Y(y2));",
                             "sky130_fd_sc_hd__inv_4 x5 (.A(y4), .Y(ring_out));", "endmodule"})
        EXPECT_NE(text.find(line), std::string::npos) << line << "\n" << text;
    EXPECT_EQ(text.find("VPWR"), std::string::npos) << "supply pins stay out of the cut netlist";
    EXPECT_EQ(text.find("wire ring_out"), std::string::npos);
}

// CUT
std::filesystem::path case_variant(const TemporaryFolder& folder, const std::string& from, const std::string& to)
{
    std::string text = read_text(root / "tests/cases/sky130hd/met1/rosc_type1.sp");
    const auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + from + "' in the case netlist");
    text.replace(at, from.size(), to);
    return folder.write("rosc_type1.sp", text);
}

TEST(RingCut, RingThatDoesNotCloseAtTheEnableCellFails)
{
    TemporaryFolder folder{"wirco_cut"};
    const auto path = case_variant(folder, "xwire5 y5 b1", "xwire5 y5 a2");
    expect_error([&] { cut_ring(spice::Oscillator::read(path, kit_lef(), wirco::testing::sky130_kit().pin_layer), kit_cells()); }, {"no stage wire ends at the enable cell x1"});
}

TEST(RingCut, PinOnAnUnknownNodeFails)
{
    TemporaryFolder folder{"wirco_cut"};
    const auto path = case_variant(folder, "x3 a3 VGND", "x3 q3 VGND");
    expect_error([&] { cut_ring(spice::Oscillator::read(path, kit_lef(), wirco::testing::sky130_kit().pin_layer), kit_cells()); }, {"node a3"});
}

}  // namespace
}  // namespace wirco::writers
