#include <cmath>
#include <cstdlib>
#include <fstream>
#include <numbers>

#include <gtest/gtest.h>

#include "kit_support.h"
#include "support.h"

#include "common/error.h"
#include "common/text.h"
#include "spice/oscillator.h"

using namespace wirco;
using namespace wirco::spice;

namespace {

const std::filesystem::path root = WIRCO_SOURCE_DIR;

tech::TechLef kit_lef()
{
    return tech::TechLef::read(wirco::testing::kit_file("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"));
}

CellLibrary kit_cells()
{
    return CellLibrary::read({root / "build/extracted/sky130_fd_sc_hd__nand2_4.spice",
                              root / "build/extracted/sky130_fd_sc_hd__inv_4.spice"});
}

// A case netlist with one line replaced
std::filesystem::path variant(const std::string& from, const std::string& to)
{
    std::ifstream stream(root / "tests/cases/sky130hd/met1/rosc_type1.sp");
    std::string text((std::istreambuf_iterator<char>(stream)), std::istreambuf_iterator<char>());
    const auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + from + "' in the case netlist");
    text.replace(at, from.size(), to);
    const auto path = std::filesystem::temp_directory_path() / ("wirco_case_" + std::to_string(::getpid()) + ".sp");
    std::ofstream(path) << text;
    return path;
}

}  // namespace

// EXPANSION

TEST(Oscillator, TypeOneStageWiresAtHandValues)
{
    const Oscillator oscillator = Oscillator::read(root / "tests/cases/sky130hd/met1/rosc_type1.sp", kit_lef(), wirco::testing::sky130_kit().pin_layer);
    ASSERT_EQ(oscillator.wires.size(), 5u);
    ASSERT_EQ(oscillator.elements.size(), 55u);

    // met1 at 0.14 um: 0.8929 ohm/um and 0.08474 fF/um, so 100 um is 89.29 ohm and 8.474 fF
    for (int stage = 1; stage <= 5; ++stage) {
        double ohm = 0;
        double farad = 0;
        for (const auto& element : oscillator.elements)
            if (element.stage == stage)
                (element.kind == ElementKind::resistor ? ohm : farad) += element.nominal;
        EXPECT_NEAR(ohm, 89.29, 0.01) << "stage " << stage;
        EXPECT_NEAR(farad * 1e15, 8.474, 0.001) << "stage " << stage;
    }

    const auto& first = oscillator.elements.front();
    EXPECT_EQ(first.name, "rwire1_1");
    EXPECT_EQ(first.flat_name("xosc"), "r.xosc.rwire1_1");
    EXPECT_EQ(first.node_a, "wire1_0");
    EXPECT_NEAR(first.nominal, 89.2857 / 5, 1e-3);

    const auto& end_cap = oscillator.elements[5];
    const auto& inner_cap = oscillator.elements[6];
    EXPECT_EQ(end_cap.name, "cwire1_0");
    EXPECT_EQ(end_cap.flat_name("xosc"), "c.xosc.cwire1_0");
    EXPECT_EQ(end_cap.node_a, "wire1_0");
    EXPECT_NEAR(inner_cap.nominal / end_cap.nominal, 2.0, 1e-12);
    EXPECT_EQ(oscillator.elements[10].node_a, "wire1_5");
    EXPECT_EQ(oscillator.elements.back().node_a, "wire5_5");

    // One mcon of the LEF's 9.30 ohm between each cell pin on li1 and the met1 wire
    ASSERT_EQ(oscillator.vias.size(), 10u);
    for (const StageWire& wire : oscillator.wires) {
        EXPECT_EQ(wire.via_cuts, std::vector<std::string>{"mcon"});
        EXPECT_DOUBLE_EQ(wire.via_ohm, 9.30);
    }
    const ViaElement& driver = oscillator.vias[0];
    const ViaElement& load = oscillator.vias[1];
    EXPECT_EQ(driver.name, "rvia1_a");
    EXPECT_EQ(driver.flat_name("xosc"), "r.xosc.rvia1_a");
    EXPECT_TRUE(driver.at_driver);
    EXPECT_EQ(driver.node_a, "y1");
    EXPECT_EQ(driver.node_b, "wire1_0");
    EXPECT_EQ(load.name, "rvia1_b");
    EXPECT_FALSE(load.at_driver);
    EXPECT_EQ(load.node_a, "wire1_5");
    EXPECT_EQ(load.node_b, "a2");
    EXPECT_DOUBLE_EQ(oscillator.vias.back().ohm, 9.30);
    EXPECT_EQ(oscillator.vias.back().node_b, "b1");
}

TEST(Oscillator, WireOnThePinLayerHasNoStack)
{
    const auto path = variant("xwire1 y1 a2 VGND wirco_wire layer=met1", "xwire1 y1 a2 VGND wirco_wire layer=li1");
    const Oscillator oscillator = Oscillator::read(path, kit_lef(), wirco::testing::sky130_kit().pin_layer);
    EXPECT_TRUE(oscillator.wires[0].via_cuts.empty());
    EXPECT_EQ(oscillator.elements.front().node_a, "y1");
    EXPECT_EQ(oscillator.elements[10].node_a, "a2");
    ASSERT_EQ(oscillator.vias.size(), 8u);
    EXPECT_EQ(oscillator.vias.front().name, "rvia2_a");
}

TEST(Oscillator, StackCutWithoutResistanceFails)
{
    const std::string text = read_text(wirco::testing::kit_file("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"));
    const auto resistance = text.find("RESISTANCE 9.30 ;");
    ASSERT_NE(resistance, std::string::npos);
    std::string damaged = text;
    damaged.erase(resistance, std::string("RESISTANCE 9.30 ;").size());
    const tech::TechLef lef = tech::TechLef::parse(damaged, "no_mcon.tlef");
    wirco::testing::expect_error(
        [&] { Oscillator::read(root / "tests/cases/sky130hd/met1/rosc_type1.sp", lef, wirco::testing::sky130_kit().pin_layer); },
        {"rosc_type1.sp:10", "cut layer mcon has no RESISTANCE", "li1 to met1"});
}

TEST(Oscillator, TypeTwoIsTenTimesTypeOne)
{
    const auto lef = kit_lef();
    const Oscillator one = Oscillator::read(root / "tests/cases/sky130hd/met1/rosc_type1.sp", lef, wirco::testing::sky130_kit().pin_layer);
    const Oscillator two = Oscillator::read(root / "tests/cases/sky130hd/met1/rosc_type2.sp", lef, wirco::testing::sky130_kit().pin_layer);
    ASSERT_EQ(one.elements.size(), two.elements.size());
    for (std::size_t index = 0; index < one.elements.size(); ++index)
        EXPECT_NEAR(two.elements[index].nominal / one.elements[index].nominal, 10.0, 1e-9);
}

TEST(Oscillator, ScalesMoveOnlyTheirOwnKind)
{
    const Oscillator oscillator = Oscillator::read(root / "tests/cases/sky130hd/met1/rosc_type1.sp", kit_lef(), wirco::testing::sky130_kit().pin_layer);
    const auto values = oscillator.element_values(0.6, 1.2);
    for (std::size_t index = 0; index < values.size(); ++index) {
        const double expected = oscillator.elements[index].kind == ElementKind::resistor ? 0.6 : 1.2;
        EXPECT_DOUBLE_EQ(values[index] / oscillator.elements[index].nominal, expected);
    }

    // The stacks stay at nominal in a scaled subcircuit
    const std::string text = oscillator.subcircuit("scaled", kit_cells(), 0.6, 1.2);
    EXPECT_NE(text.find("\nrvia1_a y1 wire1_0 9.3\n"), std::string::npos) << text;
    EXPECT_NE(text.find("\nrvia5_b wire5_5 b1 9.3\n"), std::string::npos) << text;
}

TEST(Oscillator, NetlistHoldsSubcircuitThenCells)
{
    const Oscillator oscillator = Oscillator::read(root / "tests/cases/sky130hd/met1/rosc_type1.sp", kit_lef(), wirco::testing::sky130_kit().pin_layer);
    const std::string text = oscillator.netlist(kit_cells());
    EXPECT_NE(text.find(".subckt rosc_type1 en y1 VPWR VGND\n"), std::string::npos);
    EXPECT_NE(text.find("\nrwire3_4 wire3_3 wire3_4 "), std::string::npos);
    EXPECT_NE(text.find("\ncwire5_5 wire5_5 VGND "), std::string::npos);
    EXPECT_NE(text.find("\nrvia5_b wire5_5 b1 9.3\n"), std::string::npos);
    EXPECT_LT(text.find("\nrvia1_a "), text.find("\nrwire1_1 "));
    EXPECT_LT(text.find("\ncwire1_5 "), text.find("\nrvia1_b "));
    EXPECT_LT(text.find(".ends rosc_type1"), text.find(".subckt sky130_fd_sc_hd__nand2_4"));
    EXPECT_NE(text.find(".subckt sky130_fd_sc_hd__inv_4"), std::string::npos);
    EXPECT_EQ(text.find("wirco_wire"), std::string::npos);
}

// GARBLED CASES

TEST(Oscillator, GarbledWireLinesFail)
{
    const auto lef = kit_lef();
    const std::string line = "xwire3 y3 a4 VGND wirco_wire layer=met1 length_um=100 width_x=1";
    for (const std::string& bad : {
             std::string("xwire3 y3 a4 VGND wirco_wire layer=met1 length_um=100"),
             std::string("xwire3 y3 a4 VGND wirco_wire layer=met1 length_um=1o0 width_x=1"),
             std::string("xwire3 y3 a4 VGND wirco_wire layer=met1 length_um=-100 width_x=1"),
             std::string("xwire3 y3 a4 VGND wirco_wire layer=met9 length_um=100 width_x=1"),
             std::string("xwire3 y3 a4 VGND wirco_wire layer=met1 length_um=100 width_x=1 extra=2"),
             std::string("xwire3 y3 a4 VGND wirco_wire layer=met1 length=100 width_x=1"),
             std::string("xwire3 y3 a4 VGND wirco_wire layer=met1 length_um=100 length_um=100"),
             std::string("rwire3 y3 a4 100"),
         })
        EXPECT_THROW(Oscillator::read(variant(line, bad), lef, wirco::testing::sky130_kit().pin_layer), Error) << bad;
}

TEST(Oscillator, UnknownCellOrWrongPortCountFails)
{
    const auto lef = kit_lef();
    const auto cells = kit_cells();
    const std::string line = "x2 a2 VGND VGND VPWR VPWR y2 sky130_fd_sc_hd__inv_4";
    EXPECT_THROW(Oscillator::read(variant(line, "x2 a2 VGND VGND VPWR VPWR y2 sky130_fd_sc_hd__inv_8"), lef, wirco::testing::sky130_kit().pin_layer)
                     .netlist(cells),
                 Error);
    EXPECT_THROW(Oscillator::read(variant(line, "x2 a2 VGND VGND VPWR y2 sky130_fd_sc_hd__inv_4"), lef, wirco::testing::sky130_kit().pin_layer)
                     .netlist(cells),
                 Error);
    EXPECT_THROW(Oscillator::read(root / "tests/cases/no_such_case.sp", lef, wirco::testing::sky130_kit().pin_layer), Error);
}

// PERIOD ESTIMATE

TEST(Oscillator, EstimateMatchesTheClosedFormElmoreDelay)
{
    const Oscillator oscillator = Oscillator::read(root / "tests/cases/sky130hd/met1/rosc_type1.sp", kit_lef(), wirco::testing::sky130_kit().pin_layer);
    const StageModels models = StageModels::read(root / "decks/stage_estimate.toml");
    const auto& inv = models.cells.at("sky130_fd_sc_hd__inv_4");
    const auto& nand = models.cells.at("sky130_fd_sc_hd__nand2_4");

    // For five pi sections the wire term sums to R (C / 2 + Cpin), as for a distributed line. The driver's mcon
    // sees the wire and the pin, the load's mcon the pin alone.
    const double r_scale = 0.6;
    const double c_scale = 1.2;
    const double ohm = 89.2857142857 * r_scale;
    const double farad = 8.4742976e-15 * c_scale;
    const double mcon = 9.30;
    auto stage = [&](const StageModel& driver, double pin) {
        return driver.drive_ohm * (driver.self_farad + farad + pin) + ohm * (farad / 2 + pin) +
               mcon * (farad + pin) + mcon * pin;
    };
    const double tau = stage(nand, inv.input_farad.at("A")) + 3 * stage(inv, inv.input_farad.at("A"))
                       + stage(inv, nand.input_farad.at("B"));
    const double hand = 2 * std::numbers::ln2 * tau;

    const double estimate
        = estimate_period_s(oscillator, kit_cells(), models, oscillator.element_values(r_scale, c_scale));
    EXPECT_NEAR(estimate / hand - 1, 0.0, 1e-9);
}

TEST(Oscillator, StageModelsWithoutDriveFail)
{
    const auto path = std::filesystem::temp_directory_path() / ("wirco_stage_" + std::to_string(::getpid()) + ".toml");
    std::ofstream(path) << "[sky130_fd_sc_hd__inv_4]\noutput = \"Y\"\nself_ff = 17.0\ninput_ff = { A = 9.6 }\n";
    EXPECT_THROW(StageModels::read(path), Error);
    std::ofstream(path) << "[sky130_fd_sc_hd__inv_4]\noutput = \"Y\"\ndrive_ohm = 2100\nself_ff = 17.0\n"
                           "input_ff = { A = 0 }\n";
    EXPECT_THROW(StageModels::read(path), Error);
    std::ofstream(path) << "[sky130_fd_sc_hd__inv_4\n";
    EXPECT_THROW(StageModels::read(path), Error);
}
