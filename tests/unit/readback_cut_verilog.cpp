#include <algorithm>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "spice_kit.h"
#include "support.h"

#include "common/text.h"
#include "readback/cut_verilog.h"
#include "spice/oscillator.h"
#include "writers/cut.h"
#include "writers/verilog.h"

namespace wirco::readback {
namespace {

using wirco::testing::error_of;
using wirco::testing::expect_error;
using wirco::testing::TemporaryFolder;

const std::string type_one_netlist = "tests/cases/sky130hd/met1/rosc_type1.sp";

std::string case_netlist(int type)
{
    return "tests/cases/sky130hd/met1/rosc_type" + std::to_string(type) + ".sp";
}

// Type I's ring and the Verilog that the writer makes of it
struct TypeOne {
    wirco::testing::SpiceKit kit;
    spice::Oscillator oscillator = kit.oscillator(1);
    writers::CutRing ring = writers::cut_ring(oscillator, kit.library);
    std::string text = writers::cut_verilog(oscillator, kit.library);
};

const TypeOne& type_one()
{
    static const TypeOne models;
    return models;
}

// The text with the first occurrence of from replaced
std::string edited(const std::string& text, const std::string& from, const std::string& to)
{
    const auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + from + "' in the written Verilog");
    return text.substr(0, at) + to + text.substr(at + from.size());
}

// The line, counted from 1, on which piece first appears
int line_of(const std::string& text, const std::string& piece)
{
    const auto at = text.find(piece);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + piece + "' in the Verilog");
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<std::ptrdiff_t>(at), '\n'));
}

std::string at_line(int line)
{
    return "x.v:" + std::to_string(line) + ": ";
}

void check_type_one(const std::string& text)
{
    require_cut_ring(parse_cut_verilog(text, "x.v"), type_one().ring, type_one_netlist);
}

// WRITTEN CUTS

TEST(CutVerilogReader, EveryTypeAsWrittenPassesItsRing)
{
    const wirco::testing::SpiceKit kit;
    TemporaryFolder folder{"wirco_cut_verilog"};
    for (int type = 1; type <= 4; ++type) {
        SCOPED_TRACE(case_netlist(type));
        const spice::Oscillator oscillator = kit.oscillator(type);
        const writers::CutRing ring = writers::cut_ring(oscillator, kit.library);
        const auto path = folder.write(ring.module + ".v", writers::cut_verilog(oscillator, kit.library));

        const CutVerilog verilog = parse_cut_verilog(read_text(path), path.string());
        EXPECT_NO_THROW(require_cut_ring(verilog, ring, case_netlist(type)));

        EXPECT_EQ(verilog.module, "rosc_type" + std::to_string(type));
        EXPECT_EQ(verilog.module_line, 2);
        EXPECT_EQ(verilog.ports, (std::vector<std::string>{"en", "ring_in", "ring_out"}));
        EXPECT_EQ(verilog.directions, (std::vector<std::pair<std::string, std::string>>{
                                          {"en", "input"}, {"ring_in", "input"}, {"ring_out", "output"}}));
        EXPECT_EQ(verilog.wires, (std::vector<std::string>{"y1", "y2", "y3", "y4"}));
        ASSERT_EQ(verilog.instances.size(), 5u);
        EXPECT_EQ(verilog.instances[0].cell, "sky130_fd_sc_hd__nand2_4");
        EXPECT_EQ(verilog.instances[0].pins, (std::vector<std::pair<std::string, std::string>>{
                                                 {"A", "en"}, {"B", "ring_in"}, {"Y", "y1"}}));
        EXPECT_EQ(verilog.instances[2].name, "x3");
        EXPECT_EQ(verilog.instances[2].line, 14);
    }
}

TEST(CutVerilogReader, StatementsOverTwoLinesKeepTheirFirstLine)
{
    const std::string& written = type_one().text;
    std::string text = edited(written, "module rosc_type1 (en, ring_in, ring_out);",
                              "module rosc_type1 (en,\n    ring_in, ring_out);  // header\n");
    text = edited(text, "x3 (.A(y2), .Y(y3));", "x3 (.A(y2),\n      .Y(y3)\n  );\n\n  // stage four");

    const CutVerilog verilog = parse_cut_verilog(text, "x.v");
    EXPECT_EQ(verilog.module_line, 2);
    EXPECT_EQ(verilog.ports, (std::vector<std::string>{"en", "ring_in", "ring_out"}));
    EXPECT_EQ(verilog.declared_at.at("en"), 5);
    ASSERT_EQ(verilog.instances.size(), 5u);
    EXPECT_EQ(verilog.instances[2].line, line_of(written, "x3 (") + 2);
    EXPECT_EQ(verilog.instances[2].pins, (std::vector<std::pair<std::string, std::string>>{{"A", "y2"}, {"Y", "y3"}}));
    EXPECT_EQ(verilog.instances[3].line, line_of(written, "x4 (") + 6);
    EXPECT_NO_THROW(require_cut_ring(verilog, type_one().ring, type_one_netlist));
}

// READER FAILURES

TEST(CutVerilogReader, GarbledLineFails)
{
    const std::string& written = type_one().text;
    const std::string text = edited(written, "endmodule", "  assign ring_out = y4;\nendmodule");
    expect_error([&] { parse_cut_verilog(text, "x.v"); },
                 {at_line(line_of(written, "endmodule")), "not understood", "assign ring_out = y4;"});

    expect_error([&] { parse_cut_verilog(edited(written, "wire y3;", "wire y3 y4;"), "x.v"); },
                 {at_line(line_of(written, "wire y3")), "'wire y3 y4;'"});
    expect_error([&] { parse_cut_verilog(edited(written, "wire y3;", "wire y3"), "x.v"); },
                 {at_line(line_of(written, "wire y3")), "not understood: 'wire y3 wire y4;'"});
    expect_error([&] { parse_cut_verilog(edited(written, ".Y(ring_out));", ".Y(ring_out))"), "x.v"); },
                 {at_line(line_of(written, "x5 (")),
                  "'sky130_fd_sc_hd__inv_4 x5 (.A(y4), .Y(ring_out))' does not end with ;"});
}

TEST(CutVerilogReader, EmptyTextFails)
{
    expect_error([] { parse_cut_verilog("", "x.v"); }, {"x.v:1: no module is declared"});
    expect_error([] { parse_cut_verilog("// only a comment\n\n", "x.v"); }, {"x.v:1: no module is declared"});
}

TEST(CutVerilogReader, MissingEndmoduleFails)
{
    const std::string text = edited(type_one().text, "endmodule\n", "");
    expect_error([&] { parse_cut_verilog(text, "x.v"); }, {"x.v:2: module rosc_type1 has no endmodule"});
}

TEST(CutVerilogReader, SecondModuleFails)
{
    const std::string& written = type_one().text;
    const std::string inside = edited(written, "endmodule", "module spare (a);\nendmodule");
    expect_error([&] { parse_cut_verilog(inside, "x.v"); },
                 {at_line(line_of(written, "endmodule")), "a second module", "spare"});

    const std::string after = written + "module spare (a);\n  input a;\nendmodule\n";
    expect_error([&] { parse_cut_verilog(after, "x.v"); },
                 {at_line(line_of(written, "endmodule") + 1), "text after endmodule", "module spare (a);"});
}

TEST(CutVerilogReader, PortDeclaredTwiceFails)
{
    const std::string& written = type_one().text;
    const std::string text = edited(written, "  output ring_out;\n", "  output ring_out;\n  input en;\n");
    expect_error([&] { parse_cut_verilog(text, "x.v"); },
                 {at_line(line_of(written, "output ring_out") + 1), "en is declared twice, first at line 3"});

    const std::string header = edited(written, "(en, ring_in, ring_out)", "(en, ring_in, en, ring_out)");
    expect_error([&] { parse_cut_verilog(header, "x.v"); }, {"x.v:2: ", "port en is listed twice"});
}

TEST(CutVerilogReader, InstanceNamedTwiceFails)
{
    const std::string& written = type_one().text;
    const std::string text = edited(written, "x4 (.A(y3)", "x3 (.A(y3)");
    expect_error([&] { parse_cut_verilog(text, "x.v"); },
                 {at_line(line_of(written, "x4 (")), "instance x3 is named twice",
                  "first at line " + std::to_string(line_of(written, "x3 ("))});
}

TEST(CutVerilogReader, PinGivenTwiceFails)
{
    const std::string& written = type_one().text;
    const std::string text = edited(written, "x3 (.A(y2), .Y(y3));", "x3 (.A(y2), .A(y2), .Y(y3));");
    expect_error([&] { parse_cut_verilog(text, "x.v"); },
                 {at_line(line_of(written, "x3 (")), "pin A of instance x3 is given twice"});
}

TEST(CutVerilogReader, PositionalConnectionsFail)
{
    const std::string& written = type_one().text;
    const std::string text = edited(written, "x3 (.A(y2), .Y(y3));", "x3 (y2, y3);");
    expect_error([&] { parse_cut_verilog(text, "x.v"); },
                 {at_line(line_of(written, "x3 (")), "instance x3 connects by position", "x3 (y2, y3);"});
}

TEST(CutVerilogReader, EscapedIdentifierFails)
{
    const std::string& written = type_one().text;
    const std::string text = edited(written, "wire y3;", "wire \\y3 ;");
    expect_error([&] { parse_cut_verilog(text, "x.v"); },
                 {at_line(line_of(written, "wire y3")), "escaped identifier \\y3 is not read"});
}

// CHECK AGAINST THE RING

TEST(CutVerilogCheck, SwappedCellNamesBothCellsAndTheNetlist)
{
    const std::string& written = type_one().text;
    const std::string text = edited(written, "sky130_fd_sc_hd__inv_4 x3", "sky130_fd_sc_hd__inv_2 x3");
    expect_error([&] { check_type_one(text); },
                 {"x.v:14: instance x3 is a sky130_fd_sc_hd__inv_2, and the oscillator netlist "
                  "tests/cases/sky130hd/met1/rosc_type1.sp gives it a sky130_fd_sc_hd__inv_4"});
}

TEST(CutVerilogCheck, RenamedPortNamesTheVerilog)
{
    const std::string text = replace_all(type_one().text, "ring_out", "ring_outx");
    const std::string message = error_of([&] { check_type_one(text); });
    EXPECT_EQ(message, "x.v:2: port ring_out of rosc_type1 is missing (the module declares en, ring_in, ring_outx)");
    EXPECT_EQ(lower(message).find("spef"), std::string::npos) << message;
}

TEST(CutVerilogCheck, MissingPortNamesTheVerilog)
{
    std::string text = edited(type_one().text, "(en, ring_in, ring_out)", "(en, ring_out)");
    text = edited(text, "  input ring_in;\n", "");
    const std::string message = error_of([&] { check_type_one(text); });
    EXPECT_EQ(message, "x.v:2: port ring_in of rosc_type1 is missing (the module declares en, ring_out)");
    EXPECT_EQ(lower(message).find("spef"), std::string::npos) << message;
}

TEST(CutVerilogCheck, PortOutsideTheCutFails)
{
    const std::string& written = type_one().text;
    std::string text = edited(written, "(en, ring_in, ring_out)", "(en, ring_in, ring_out, scan)");
    text = edited(text, "  output ring_out;\n", "  output ring_out;\n  input scan;\n");
    expect_error([&] { check_type_one(text); },
                 {at_line(line_of(written, "output ring_out") + 1), "port scan of rosc_type1 is not one of",
                  "en, ring_in and ring_out"});
}

TEST(CutVerilogCheck, PortOfTheOtherDirectionFails)
{
    const std::string& written = type_one().text;
    const std::string text = edited(written, "output ring_out;", "input ring_out;");
    expect_error([&] { check_type_one(text); },
                 {at_line(line_of(written, "output ring_out")),
                  "port ring_out of rosc_type1 is declared input, and the cut needs it as an output"});
}

TEST(CutVerilogCheck, ModuleOfAnotherNameFails)
{
    const std::string text = edited(type_one().text, "module rosc_type1 ", "module rosc_type2 ");
    expect_error([&] { check_type_one(text); },
                 {"x.v:2: the module is named rosc_type2", "tests/cases/sky130hd/met1/rosc_type1.sp gives rosc_type1"});
}

TEST(CutVerilogCheck, MissingInstanceFails)
{
    const std::string text = edited(type_one().text, "  sky130_fd_sc_hd__inv_4 x3 (.A(y2), .Y(y3));\n", "");
    expect_error([&] { check_type_one(text); },
                 {"x.v:2: instance x3 of rosc_type1 is missing", "tests/cases/sky130hd/met1/rosc_type1.sp",
                  "sky130_fd_sc_hd__inv_4"});
}

TEST(CutVerilogCheck, ExtraInstanceFails)
{
    const std::string& written = type_one().text;
    const std::string text = edited(written, "endmodule", "  sky130_fd_sc_hd__inv_4 x6 (.A(y4), .Y(y6));\nendmodule");
    expect_error([&] { check_type_one(text); },
                 {at_line(line_of(written, "endmodule")), "instance x6 is not in the oscillator netlist",
                  type_one_netlist});
}

TEST(CutVerilogCheck, PinOnAnotherNetFails)
{
    const std::string& written = type_one().text;
    const std::string text = edited(written, "x3 (.A(y2)", "x3 (.A(y1)");
    expect_error([&] { check_type_one(text); },
                 {at_line(line_of(written, "x3 (")), "pin A of instance x3 is on net y1",
                  "tests/cases/sky130hd/met1/rosc_type1.sp puts it on net y2"});
}

TEST(CutVerilogCheck, MissingPinFails)
{
    const std::string& written = type_one().text;
    const std::string text = edited(written, "x3 (.A(y2), .Y(y3))", "x3 (.Y(y3))");
    expect_error([&] { check_type_one(text); },
                 {at_line(line_of(written, "x3 (")), "pin A of instance x3 is not connected", "net y2"});
}

TEST(CutVerilogCheck, ExtraPinFails)
{
    const std::string& written = type_one().text;
    const std::string text = edited(written, "x3 (.A(y2), .Y(y3))", "x3 (.A(y2), .Y(y3), .VPWR(en))");
    expect_error([&] { check_type_one(text); },
                 {at_line(line_of(written, "x3 (")), "pin VPWR of instance x3 is on net en",
                  "does not connect it"});
}

TEST(CutVerilogCheck, MissingWireFails)
{
    const std::string text = edited(type_one().text, "  wire y3;\n", "");
    expect_error([&] { check_type_one(text); }, {"x.v:2: wire y3 of rosc_type1 is missing"});
}

TEST(CutVerilogCheck, ExtraWireFails)
{
    const std::string& written = type_one().text;
    const std::string text = edited(written, "  wire y4;\n", "  wire y4;\n  wire y5;\n");
    expect_error([&] { check_type_one(text); },
                 {at_line(line_of(written, "wire y4") + 1), "wire y5 is not a stage net", type_one_netlist});
}

}  // namespace
}  // namespace wirco::readback
