#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "kit_support.h"
#include "support.h"

#include "common/error.h"
#include "common/text.h"
#include "readback/net_check.h"
#include "readback/spef_reader.h"
#include "readback/sta_report.h"
#include "spice/oscillator.h"
#include "writers/spef.h"

namespace wirco::readback {
namespace {

using wirco::testing::expect_error;
using wirco::testing::TemporaryFolder;

const std::filesystem::path root = WIRCO_SOURCE_DIR;
constexpr double limit = 0.001;  // 0.1 %

// SPEF READER
const std::string spef_header = R"(*SPEF "IEEE 1481-1998"
*DESIGN "rosc_case"
*DATE "test"
*VENDOR "Wirco"
*PROGRAM "test"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
)";

const std::string ohm_ff_units = "*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n";

// One net of two sections: 30 ohm and 6 fF in all
const std::string spef_nets = R"(
*PORTS
en I
ring_in I
ring_out O

*D_NET y1 6.0
*CONN
*I x1:Y O *D sky130_fd_sc_hd__nand2_4
*I x2:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 x1:Y 1.5
2 y1:1 3.0
3 x2:A 1.5
*RES
1 x1:Y y1:1 10.0
2 y1:1 x2:A 20.0
*END

*D_NET ring_out 4.0
*CONN
*I x5:Y O *D sky130_fd_sc_hd__inv_4
*P ring_out O
*CAP
1 x5:Y 2.0
2 ring_out 2.0
*RES
1 ring_out x5:Y 40.0
*END
)";

SpefFile parse(const std::string& text) { return parse_spef(text, "case.spef"); }

std::string with(std::string text, const std::string& from, const std::string& to)
{
    const auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + from + "' in the text");
    return text.replace(at, from.size(), to);
}

TEST(SpefReader, OhmAndFemtofaradFile)
{
    const SpefFile file = parse(spef_header + ohm_ff_units + spef_nets);
    EXPECT_EQ(file.design, "rosc_case");
    EXPECT_EQ(file.ports, (std::vector<std::string>{"en", "ring_in", "ring_out"}));
    ASSERT_EQ(file.nets.size(), 2u);
    EXPECT_EQ(file.nets[0].name, "y1");
    EXPECT_DOUBLE_EQ(file.nets[0].res_sum_ohm, 30.0);
    EXPECT_DOUBLE_EQ(file.nets[0].cap_sum_ff, 6.0);
    EXPECT_DOUBLE_EQ(file.nets[0].declared_ff, 6.0);
    EXPECT_DOUBLE_EQ(file.nets[1].res_sum_ohm, 40.0);
    EXPECT_TRUE(file.nets[1].connections[1].port);
}

TEST(SpefReader, KiloohmAndPicofaradUnitsAreApplied)
{
    std::string nets = with(spef_nets, "1 x1:Y y1:1 10.0", "1 x1:Y y1:1 0.010");
    nets = with(nets, "2 y1:1 x2:A 20.0", "2 y1:1 x2:A 0.020");
    nets = with(nets, "*D_NET y1 6.0", "*D_NET y1 0.006");
    nets = with(nets, "2 y1:1 3.0", "2 y1:1 0.003");
    const SpefFile file = parse(spef_header + "*C_UNIT 1 PF\n*R_UNIT 1 KOHM\n" + nets);
    EXPECT_DOUBLE_EQ(file.nets[0].res_sum_ohm, 30.0);
    EXPECT_DOUBLE_EQ(file.nets[0].declared_ff, 6.0);
    EXPECT_DOUBLE_EQ(file.nets[0].cap_sum_ff, 1.5e3 + 3.0 + 1.5e3);  // the two ends were left at 1.5 pF
    EXPECT_DOUBLE_EQ(file.ohm_per_unit, 1e3);
    EXPECT_DOUBLE_EQ(file.ff_per_unit, 1e3);
}

TEST(SpefReader, UnitFactorIsApplied)
{
    const SpefFile file = parse(spef_header + "*C_UNIT 10 FF\n*R_UNIT 0.5 OHM\n" + spef_nets);
    EXPECT_DOUBLE_EQ(file.nets[0].res_sum_ohm, 15.0);
    EXPECT_DOUBLE_EQ(file.nets[0].cap_sum_ff, 60.0);
}

TEST(SpefReader, GarbledLineFailsWithItsNumber)
{
    // Line 27 of the file is the second capacitance of y1
    expect_error([] { parse(spef_header + ohm_ff_units + with(spef_nets, "2 y1:1 3.0", "2 y1:1 3.O")); },
                 {"case.spef:27", "'3.O' is not a number"});
    expect_error([] { parse(spef_header + ohm_ff_units + with(spef_nets, "2 y1:1 x2:A 20.0", "2 y1:1 20.0")); },
                 {"case.spef:31", "not understood"});
    expect_error([] { parse(spef_header + ohm_ff_units + with(spef_nets, "*CONN\n*I x1:Y", "*CON\n*I x1:Y")); },
                 {"case.spef:22", "not understood"});
}

TEST(SpefReader, UnitThatIsNotReadFails)
{
    expect_error([] { parse(spef_header + "*C_UNIT 1 FF\n*R_UNIT 1 MOHM\n" + spef_nets); }, {"MOHM", "not read"});
    expect_error([] { parse(spef_header + "*C_UNIT 1 FF\n" + spef_nets); }, {"no *R_UNIT or no *C_UNIT"});
}

TEST(SpefReader, ResistorsThatBranchOrStopShortFail)
{
    const std::string branch = with(spef_nets, "2 y1:1 x2:A 20.0\n", "2 y1:1 x2:A 20.0\n3 y1:1 y1:9 5.0\n");
    expect_error([&] { parse(spef_header + ohm_ff_units + branch); }, {"net y1 branches at node y1:1"});
    const std::string short_chain = with(spef_nets, "2 y1:1 x2:A 20.0\n", "");
    expect_error([&] { parse(spef_header + ohm_ff_units + short_chain); },
                 {"net y1", "one chain from x1:Y to x2:A"});
}

TEST(SpefReader, CouplingCapacitanceFails)
{
    expect_error([] { parse(spef_header + ohm_ff_units + with(spef_nets, "2 y1:1 3.0", "2 y1:1 x9:A 3.0")); },
                 {"net y1 holds a coupling capacitance"});
}

TEST(SpefReader, TruncatedOrEmptyFileFails)
{
    const std::string text = spef_header + ohm_ff_units + spef_nets;
    expect_error([&] { parse(text.substr(0, text.rfind("*END"))); }, {"net ring_out has no *END"});
    expect_error([] { parse(""); }, {"case.spef is empty"});
    expect_error([] { parse("*DESIGN \"x\"\n"); }, {"begins with *SPEF"});
    expect_error([] { parse(spef_header + ohm_ff_units); }, {"holds no *D_NET"});
}

TEST(SpefReader, NetGivenTwiceFails)
{
    const std::string twice = with(spef_nets, "*D_NET ring_out", "*D_NET y1");
    expect_error([&] { parse(spef_header + ohm_ff_units + twice); }, {"net y1 is given twice"});
}

// NET COMPARISON
std::vector<ExpectedNet> expected_pair()
{
    return {{"rosc_type1", "y1", 100.0, 10.0}, {"rosc_type1", "ring_out", 200.0, 20.0}};
}

// Written as expected, then one net's R and C scaled
std::vector<WrittenNet> written_off(const std::string& net, double r_factor, double c_factor,
                                    double total_factor = 1.0)
{
    std::vector<WrittenNet> written;
    for (const ExpectedNet& entry : expected_pair()) {
        const double r = entry.net == net ? r_factor : 1.0;
        const double c = entry.net == net ? c_factor : 1.0;
        const double total = entry.net == net ? total_factor : 1.0;
        written.push_back({entry.design, entry.net, entry.ohm * r, entry.ff * c, entry.ff * total, entry.ff});
    }
    return written;
}

TEST(NetComparison, JustPastTheLimitOnEachSideFailsNamingTheNet)
{
    const auto over_r = compare_nets(written_off("ring_out", 1.0011, 1.0), expected_pair(), limit);
    EXPECT_FALSE(over_r.passed);
    EXPECT_EQ(over_r.net, "ring_out");
    EXPECT_EQ(over_r.quantity, "R");
    EXPECT_NEAR(over_r.relative_error, 0.0011, 1e-12);

    const auto under_c = compare_nets(written_off("y1", 1.0, 0.9989), expected_pair(), limit);
    EXPECT_FALSE(under_c.passed);
    EXPECT_EQ(under_c.net, "y1");
    EXPECT_EQ(under_c.quantity, "C");

    EXPECT_TRUE(compare_nets(written_off("ring_out", 1.0009, 1.0), expected_pair(), limit).passed);
    EXPECT_TRUE(compare_nets(written_off("y1", 1.0, 0.9991), expected_pair(), limit).passed);
}

TEST(NetComparison, DeclaredTotalAgainstItsCapacitances)
{
    const auto worst = compare_nets(written_off("y1", 1.0, 1.0, 1.0012), expected_pair(), limit);
    EXPECT_FALSE(worst.passed);
    EXPECT_EQ(worst.quantity, "total");
    EXPECT_EQ(worst.net, "y1");
}

TEST(NetComparison, WorstOfRAndCInBothOrders)
{
    const auto c_worse = compare_nets(written_off("y1", 1.0005, 0.9992), expected_pair(), limit);
    EXPECT_EQ(c_worse.quantity, "C");
    EXPECT_NEAR(c_worse.relative_error, 0.0008, 1e-12);
    const auto r_worse = compare_nets(written_off("y1", 0.9992, 1.0005), expected_pair(), limit);
    EXPECT_EQ(r_worse.quantity, "R");

    // Two nets off, the worse one first and last
    std::vector<WrittenNet> written = written_off("y1", 1.0004, 1.0);
    written[1].ohm *= 1.0007;
    EXPECT_EQ(compare_nets(written, expected_pair(), limit).net, "ring_out");
    std::swap(written[0], written[1]);
    EXPECT_EQ(compare_nets(written, expected_pair(), limit).net, "ring_out");
    written[1].ohm *= 1.0004;  // y1 now 1.00080016 against ring_out's 1.0007
    EXPECT_EQ(compare_nets(written, expected_pair(), limit).net, "y1");
}

TEST(NetComparison, MissingExtraOrDoubledNetFailsNamingIt)
{
    std::vector<WrittenNet> missing = written_off("y1", 1.0, 1.0);
    missing.pop_back();
    expect_error([&] { compare_nets(missing, expected_pair(), limit); }, {"ring_out is missing"});

    std::vector<WrittenNet> extra = written_off("y1", 1.0, 1.0);
    extra.push_back({"rosc_type1", "n4", 200.0, 20.0, 20.0, 20.0});
    expect_error([&] { compare_nets(extra, expected_pair(), limit); }, {"net n4 is written but"});

    std::vector<WrittenNet> doubled = written_off("y1", 1.0, 1.0);
    doubled.push_back(doubled.front());
    expect_error([&] { compare_nets(doubled, expected_pair(), limit); }, {"y1 is written more than once"});

    expect_error([] { compare_nets({}, expected_pair(), limit); }, {"0 written nets"});
}

// A type III SPEF written from the 0.14 um values doubles R and lowers C by 4 % (S2).
TEST(NetComparison, TypeThreeAtMinimumWidthFails)
{
    const auto lef = tech::TechLef::read(
        wirco::testing::kit_file("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"));
    const auto cells = spice::CellLibrary::read({root / "build/extracted/sky130_fd_sc_hd__nand2_4.spice",
                                                 root / "build/extracted/sky130_fd_sc_hd__inv_4.spice"});
    TemporaryFolder folder{"wirco_min_width"};
    const std::string case_text = read_text(root / "tests/cases/sky130hd/met1/rosc_type3.sp");
    const auto narrow = folder.write("rosc_type3.sp", replace_all(case_text, "width_x=2", "width_x=1"));
    const auto oscillator = spice::Oscillator::read(narrow, lef, wirco::testing::sky130_kit().pin_layer);
    const SpefFile spef =
        parse_spef(writers::spef_text(oscillator, cells, 1.20, 0.60, {"test", "1", {"minimum width"}}), "narrow.spef");

    std::vector<WrittenNet> written;
    std::vector<ExpectedNet> expected;
    const tech::WireRc wide = lef.wire("met1", 0.28);
    for (const SpefNet& net : spef.nets) {
        written.push_back({"rosc_type3", net.name, net.res_sum_ohm, net.cap_sum_ff, net.declared_ff, net.cap_sum_ff});
        expected.push_back({"rosc_type3", net.name, wide.ohm_per_um * 1000 * 0.60 + 2 * 9.30,
                            wide.ff_per_um * 1000 * 1.20});
    }
    // (535.68 + 18.60) / (267.84 + 18.60) - 1, the two mcon being the same in both
    const auto worst = compare_nets(written, expected, limit);
    EXPECT_FALSE(worst.passed);
    EXPECT_EQ(worst.quantity, "R");
    EXPECT_NEAR(worst.relative_error, 0.9351, 0.001);
}

// OPENSTA NET REPORT
const std::string net_report = R"(units pF
begin report_net en
Net en
 Pin capacitance: 0.0082790004-0.0087959999
 Wire capacitance: 0.0000000000
 Total capacitance: 0.0082790004-0.0087959999
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 en input port

Load pins
 x1/A input (sky130_fd_sc_hd__nand2_4) 0.0082790004-0.0087959999

end report_net en
begin report_net ring_out
Net ring_out
 Pin capacitance: 0.0000000000
 Wire capacitance: 0.0101593621
 Total capacitance: 0.0101593621
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 x5/Y output (sky130_fd_sc_hd__inv_4)

Load pins
 ring_out output port

end report_net ring_out
)";

TEST(NetReport, WireCapacitanceInFemtofarad)
{
    const auto nets = parse_net_report(net_report, "sta.log");
    ASSERT_EQ(nets.size(), 2u);
    EXPECT_DOUBLE_EQ(nets.at("en").min_ff, 0.0);
    EXPECT_DOUBLE_EQ(nets.at("en").max_ff, 0.0);
    EXPECT_NEAR(nets.at("ring_out").min_ff, 10.1593621, 1e-9);
    EXPECT_EQ(nets.at("ring_out").max_ff, nets.at("ring_out").min_ff);
    EXPECT_NEAR(parse_net_report(with(net_report, "units pF", "units fF"), "sta.log").at("ring_out").min_ff,
                0.0101593621, 1e-15);
}

// OpenSTA's single precision gives type II's net y1 two ends at C_si 1.198807 (the main job of 2026-12-20).
TEST(NetReport, WireCapacitanceRangeKeepsBothEnds)
{
    const std::string ranged =
        with(net_report, " Wire capacitance: 0.0101593621", " Wire capacitance: 0.1015904993-0.1015905067");
    const auto nets = parse_net_report(ranged, "sta.log");
    EXPECT_NEAR(nets.at("ring_out").min_ff, 101.5904993, 1e-7);
    EXPECT_NEAR(nets.at("ring_out").max_ff, 101.5905067, 1e-7);

    const auto exponent = parse_net_report(with(net_report, " Wire capacitance: 0.0101593621",
                                                " Wire capacitance: 1.01593621e-02"),
                                           "sta.log");
    EXPECT_NEAR(exponent.at("ring_out").min_ff, 10.1593621, 1e-9);
    EXPECT_EQ(exponent.at("ring_out").max_ff, exponent.at("ring_out").min_ff);

    expect_error([&] { parse_net_report(with(ranged, "0.1015904993-0.1015905067", "0.1015905067-0.1015904993"),
                                        "sta.log"); },
                 {"sta.log:21", "net ring_out runs from 101.5905067 fF down to 101.5904993 fF"});
    for (const char* garbled : {"0.1015904993-", "0.1015904993-0.10x", "-0.1015904993-0.1015905067-1"}) {
        SCOPED_TRACE(garbled);
        expect_error([&] { parse_net_report(with(ranged, "0.1015904993-0.1015905067", garbled), "sta.log"); },
                     {"sta.log:21", "not understood"});
    }
}

TEST(NetReport, FartherEndIsPickedInBothOrders)
{
    EXPECT_EQ(farther_end({101.0, 101.3}, 101.1), 101.3);
    EXPECT_EQ(farther_end({100.8, 101.2}, 101.1), 100.8);
    EXPECT_EQ(farther_end({99.0, 101.0}, 100.0), 99.0);
    EXPECT_EQ(farther_end({101.5, 101.5}, 101.1), 101.5);
}

TEST(NetReport, WarningOrErrorOfOpenstaFails)
{
    expect_error([] { parse_net_report("Warning 1650: rosc.spef line 104, net n4 not found.\n" + net_report, "sta.log"); },
                 {"sta.log:1", "Warning 1650"});
    expect_error([] { parse_net_report(net_report + "Error: rosc.v line 3, syntax error\n", "sta.log"); },
                 {"Error: rosc.v"});
}

TEST(NetReport, UnreadableOutputFails)
{
    expect_error([] { parse_net_report(with(net_report, " Wire capacitance: 0.0101593621", " Wire capacitance: 0.01O1"), "sta.log"); },
                 {"sta.log:21", "not understood"});
    expect_error([] { parse_net_report(with(net_report, " Wire capacitance: 0.0101593621\n", ""), "sta.log"); },
                 {"net ring_out gives no wire capacitance"});
    expect_error([] { parse_net_report(with(net_report, "units pF\n", ""), "sta.log"); }, {"not understood"});
    expect_error([] { parse_net_report(with(net_report, "units pF", "units nF"), "sta.log"); }, {"nF", "not read"});
    expect_error([] { parse_net_report(net_report.substr(0, net_report.rfind("end report_net")), "sta.log"); },
                 {"net ring_out has no end"});
    expect_error([] { parse_net_report("units pF\n", "sta.log"); }, {"no net"});
    expect_error([] { parse_net_report(net_report + "begin report_net en\nNet en\n Wire capacitance: 0\nend report_net en\n", "sta.log"); },
                 {"net en is reported twice"});
}

}  // namespace
}  // namespace wirco::readback
