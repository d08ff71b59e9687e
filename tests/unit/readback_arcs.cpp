#include <algorithm>
#include <chrono>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "support.h"

#include "common/error.h"
#include "common/text.h"
#include "readback/liberty_arcs.h"

namespace wirco::readback {
namespace {

using wirco::testing::expect_error;
using wirco::testing::kit_file;

const std::filesystem::path root = WIRCO_SOURCE_DIR;
const std::string kit_liberty = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";

std::string with(std::string text, const std::string& from, const std::string& to)
{
    const auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + from + "' in the text");
    return text.replace(at, from.size(), to);
}

double below(double value) { return std::nextafter(value, -std::numeric_limits<double>::infinity()); }
double above(double value) { return std::nextafter(value, std::numeric_limits<double>::infinity()); }

// AXIS VERDICT
TEST(AxisVerdict, SlewAxisEndsAndTheirNeighbours)
{
    const TableAxis slew{"input_net_transition", 0.01, 1.5};
    EXPECT_EQ(axis_verdict(0.01, slew), AxisVerdict::inside);
    EXPECT_EQ(axis_verdict(1.5, slew), AxisVerdict::inside);
    EXPECT_EQ(axis_verdict(above(0.01), slew), AxisVerdict::inside);
    EXPECT_EQ(axis_verdict(below(1.5), slew), AxisVerdict::inside);
    EXPECT_EQ(axis_verdict(below(0.01), slew), AxisVerdict::below);
    EXPECT_EQ(axis_verdict(above(1.5), slew), AxisVerdict::above);
    EXPECT_EQ(axis_verdict(0.0, slew), AxisVerdict::below);
    EXPECT_EQ(axis_verdict(3.0, slew), AxisVerdict::above);
}

TEST(AxisVerdict, LoadAxisEndsAndTheirNeighbours)
{
    const TableAxis load{"total_output_net_capacitance", 0.0005, 0.5301};
    EXPECT_EQ(axis_verdict(0.0005, load), AxisVerdict::inside);
    EXPECT_EQ(axis_verdict(0.5301, load), AxisVerdict::inside);
    EXPECT_EQ(axis_verdict(above(0.0005), load), AxisVerdict::inside);
    EXPECT_EQ(axis_verdict(below(0.5301), load), AxisVerdict::inside);
    EXPECT_EQ(axis_verdict(below(0.0005), load), AxisVerdict::below);
    EXPECT_EQ(axis_verdict(above(0.5301), load), AxisVerdict::above);
}

TEST(AxisVerdict, NamesOfTheVerdicts)
{
    EXPECT_EQ(verdict_name(AxisVerdict::inside), "inside");
    EXPECT_EQ(verdict_name(AxisVerdict::below), "below");
    EXPECT_EQ(verdict_name(AxisVerdict::above), "above");
}

TEST(AxisVerdict, ValueOrAxisThatCannotBePlacedFails)
{
    const TableAxis slew{"input_net_transition", 0.01, 1.5};
    expect_error([&] { axis_verdict(std::nan(""), slew); }, {"input_net_transition"});
    expect_error([&] { axis_verdict(std::numeric_limits<double>::infinity(), slew); }, {"input_net_transition"});
    expect_error([] { axis_verdict(0.1, {"input_net_transition", 1.5, 0.01}); }, {"input_net_transition"});
}

// HAND-WRITTEN LIBERTY
// Every table ends its slew and load index on values of its own:
//   cell_rise        own index_1 and index_2, template slew-load   slew 0.011..1.51  load 0.0006..0.61
//   cell_fall        own index_1 and index_2, template load-slew   slew 0.012..1.52  load 0.0007..0.72
//   rise_transition  own index_2 only, template load-slew          slew 0.013..1.53  load 0.002..0.2
//   fall_transition  no index of its own, template slew-load       slew 0.014..1.54  load 0.0009..0.94
// The A -> Y arc of the same cell comes first and ends elsewhere, as does the template's slew index 0.03..3.
const std::string library_head = R"(/* hand-written library,
   two cells */
library ("hand_lib") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    define(def_sim_opt,library,string);
    operating_conditions ("typical") {
        voltage : 1.8;
    }
    lu_table_template ("del_slew_load") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.014, 0.5, 1.54");
        index_2("0.0009, 0.09, 0.94");
    }
    lu_table_template ("del_load_slew") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("0.002, 0.02, 0.2");
        index_2("0.03, 0.3, 3.0");
    }
)";

const std::string inv_cell = R"(    cell ("sky130_fd_sc_hd__inv_4") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_slew_load") {
                    index_1("0.021, 1.61");
                    index_2("0.0016, 0.71");
                    values("1, 2", \
                        "3, 4");
                }
                cell_fall ("del_slew_load") {
                    index_1("0.022, 1.62");
                    index_2("0.0017, 0.72");
                    values("1, 2", "3, 4");
                }
                rise_transition ("del_slew_load") {
                    index_1("0.023, 1.63");
                    index_2("0.0018, 0.73");
                    values("1, 2", "3, 4");
                }
                fall_transition ("del_slew_load") {
                    index_1("0.024, 1.64");
                    index_2("0.0019, 0.74");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
)";

const std::string a_timing = R"(            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_slew_load") {
                    index_1("0.031, 1.71");
                    index_2("0.0026, 0.81");
                }
                cell_fall ("del_slew_load") {
                    index_1("0.032, 1.72");
                    index_2("0.0027, 0.82");
                }
                rise_transition ("del_slew_load") {
                    index_1("0.033, 1.73");
                    index_2("0.0028, 0.83");
                }
                fall_transition ("del_slew_load") {
                    index_1("0.034, 1.74");
                    index_2("0.0029, 0.84");
                }
            }
)";

const std::string b_timing = R"(            timing () {
                cell_rise ("del_slew_load") {
                    index_1("0.011, 0.1, 1.51");
                    index_2("0.0006, 0.05, 0.61");
                    values("1, 2, 3", \
                        "4, 5, 6", \
                        "7, 8, 9");
                }
                /* index_1 is the load here */
                cell_fall ("del_load_slew") {
                    index_1("0.0007, 0.07, 0.72");
                    index_2("0.012, 0.2, 1.52");
                }
                related_pin : "B";
                rise_transition ("del_load_slew") {
                    index_2("0.013, 0.3, 1.53");
                }
                fall_transition ("del_slew_load") {
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
)";

std::string nand_cell(const std::string& timings)
{
    return R"lib(    cell ("sky130_fd_sc_hd__nand2_4") {
        area : 11.26;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs") {
                    index_1("5, 6");
                    values("1, 2");
                }
            }
)lib" + timings + "        }\n    }\n";
}

const std::string hand_liberty = library_head + inv_cell + nand_cell(a_timing + b_timing) + "}\n";

std::vector<ArcTable> hand_tables(const std::string& text, const std::string& cell = "sky130_fd_sc_hd__nand2_4",
                                  const std::string& from = "B", const std::string& to = "Y")
{
    return liberty_arc_tables(text, "hand.lib", cell, from, to);
}

void expect_table(const ArcTable& table, const std::string& name, double slew_first, double slew_last,
                  double load_first, double load_last)
{
    EXPECT_EQ(table.name, name);
    EXPECT_EQ(table.slew.variable, "input_net_transition") << name;
    EXPECT_EQ(table.load.variable, "total_output_net_capacitance") << name;
    EXPECT_DOUBLE_EQ(table.slew.first, slew_first) << name;
    EXPECT_DOUBLE_EQ(table.slew.last, slew_last) << name;
    EXPECT_DOUBLE_EQ(table.load.first, load_first) << name;
    EXPECT_DOUBLE_EQ(table.load.last, load_last) << name;
}

TEST(LibertyArcs, HandLibraryTablesThroughBothTemplates)
{
    const std::vector<ArcTable> tables = hand_tables(hand_liberty);
    ASSERT_EQ(tables.size(), 4u);
    expect_table(tables[0], "cell_rise", 0.011, 1.51, 0.0006, 0.61);
    expect_table(tables[1], "cell_fall", 0.012, 1.52, 0.0007, 0.72);
    expect_table(tables[2], "rise_transition", 0.013, 1.53, 0.002, 0.2);
    expect_table(tables[3], "fall_transition", 0.014, 1.54, 0.0009, 0.94);
}

TEST(LibertyArcs, TimingGroupIsPickedByRelatedPinInEitherOrder)
{
    const std::vector<ArcTable> first = hand_tables(hand_liberty, "sky130_fd_sc_hd__nand2_4", "A");
    ASSERT_EQ(first.size(), 4u);
    expect_table(first[0], "cell_rise", 0.031, 1.71, 0.0026, 0.81);
    expect_table(first[3], "fall_transition", 0.034, 1.74, 0.0029, 0.84);

    // The B group first, then A
    const std::string swapped = library_head + inv_cell + nand_cell(b_timing + a_timing) + "}\n";
    expect_table(hand_tables(swapped, "sky130_fd_sc_hd__nand2_4", "A")[0], "cell_rise", 0.031, 1.71, 0.0026, 0.81);
    expect_table(hand_tables(swapped, "sky130_fd_sc_hd__nand2_4", "B")[0], "cell_rise", 0.011, 1.51, 0.0006, 0.61);
}

TEST(LibertyArcs, CellIsPickedByNameInEitherOrder)
{
    expect_table(hand_tables(hand_liberty, "sky130_fd_sc_hd__inv_4", "A")[1], "cell_fall", 0.022, 1.62, 0.0017, 0.72);

    // The nand2 cell first, then inv
    const std::string swapped = library_head + nand_cell(a_timing + b_timing) + inv_cell + "}\n";
    expect_table(hand_tables(swapped, "sky130_fd_sc_hd__inv_4", "A")[1], "cell_fall", 0.022, 1.62, 0.0017, 0.72);
    expect_table(hand_tables(swapped)[1], "cell_fall", 0.012, 1.52, 0.0007, 0.72);
}

TEST(LibertyArcs, CellNameMustMatchWhole)
{
    expect_error([] { hand_tables(hand_liberty, "sky130_fd_sc_hd__nand2"); },
                 {"hand.lib", "no cell sky130_fd_sc_hd__nand2"});
}

TEST(LibertyArcs, MissingCellPinOrRelatedPinFailsNamingTheFile)
{
    expect_error([] { hand_tables(hand_liberty, "sky130_fd_sc_hd__nand2_8"); },
                 {"hand.lib", "no cell sky130_fd_sc_hd__nand2_8"});
    expect_error([] { hand_tables(hand_liberty, "sky130_fd_sc_hd__nand2_4", "B", "Z"); }, {"hand.lib:", "no pin Z"});
    expect_error([] { hand_tables(hand_liberty, "sky130_fd_sc_hd__nand2_4", "C", "Y"); },
                 {"hand.lib:", "related_pin C"});

    // The power group relates to B but is no timing group.
    const std::string no_b = library_head + inv_cell + nand_cell(a_timing + with(b_timing, "\"B\"", "\"C\"")) + "}\n";
    expect_error([&] { hand_tables(no_b); }, {"hand.lib:", "related_pin B"});
}

TEST(LibertyArcs, NonCombinationalTimingGroupIsNotTheArc)
{
    const std::string setup_b = with(b_timing, "\"combinational\"", "\"setup_rising\"");
    const std::string setup = library_head + inv_cell + nand_cell(a_timing + setup_b) + "}\n";
    expect_error([&] { hand_tables(setup); }, {"hand.lib:", "no combinational timing group"});
}

TEST(LibertyArcs, SecondCellPinOrTimingGroupFails)
{
    const std::string inv_twice =
        with(hand_liberty, "cell (\"sky130_fd_sc_hd__nand2_4\")", "cell (\"sky130_fd_sc_hd__inv_4\")");
    expect_error([&] { hand_tables(inv_twice, "sky130_fd_sc_hd__inv_4", "A"); }, {"hand.lib:", "given twice"});

    const std::string b_twice = library_head + inv_cell + nand_cell(b_timing + a_timing + b_timing) + "}\n";
    expect_error([&] { hand_tables(b_twice); }, {"hand.lib:", "second combinational timing group"});

    const std::string rise_twice = library_head + inv_cell +
                                   nand_cell(a_timing + with(b_timing, "fall_transition", "rise_transition")) + "}\n";
    expect_error([&] { hand_tables(rise_twice); }, {"hand.lib:", "rise_transition is given twice"});
}

TEST(LibertyArcs, MissingTemplateFailsNamingTheFile)
{
    const std::string text = with(hand_liberty, "cell_fall (\"del_load_slew\")", "cell_fall (\"del_9_9\")");
    expect_error([&] { hand_tables(text); }, {"hand.lib:", "template del_9_9", "does not define"});

    const std::string scalar = with(hand_liberty, "cell_fall (\"del_load_slew\")", "cell_fall (\"scalar\")");
    expect_error([&] { hand_tables(scalar); }, {"hand.lib:", "scalar"});
}

TEST(LibertyArcs, TemplateWithoutBothVariablesFails)
{
    std::string neither = with(hand_liberty, "variable_1 : \"total_output_net_capacitance\"",
                               "variable_1 : \"input_transition_time\"");
    neither = with(neither, "variable_2 : \"input_net_transition\"", "variable_2 : \"related_pin_transition\"");
    expect_error([&] { hand_tables(neither); }, {"hand.lib:", "del_load_slew", "neither"});

    const std::string one =
        with(hand_liberty, "variable_2 : \"input_net_transition\"", "variable_2 : \"total_output_net_capacitance\"");
    expect_error([&] { hand_tables(one); }, {"hand.lib:", "del_load_slew"});

    const std::string third = with(hand_liberty, "variable_2 : \"input_net_transition\";",
                                   "variable_2 : \"input_net_transition\";\n"
                                   "        variable_3 : \"related_pin_transition\";");
    expect_error([&] { hand_tables(third); }, {"hand.lib:", "third variable"});
}

TEST(LibertyArcs, TableWithoutIndexFails)
{
    const std::string text = with(hand_liberty, "        index_1(\"0.014, 0.5, 1.54\");\n", "");
    expect_error([&] { hand_tables(text); }, {"hand.lib:", "fall_transition has no index_1"});
}

TEST(LibertyArcs, GarbledIndexFailsWithItsLine)
{
    const std::string index = "index_1(\"0.0007, 0.07, 0.72\");";
    const auto line_of = [](const std::string& text, const std::string& part) {
        return std::to_string(std::count(text.begin(), text.begin() + static_cast<long>(text.find(part)), '\n') + 1);
    };
    const std::string where = "hand.lib:" + line_of(hand_liberty, index);
    for (const std::string garbled : {"index_1(\"0.0007, 0.07x, 0.72\");", "index_1(\"0.0007, 0.72, 0.07\");",
                                      "index_1(\"0.0007, 0.07, 0.07\");", "index_1(\"0.0007, , 0.72\");",
                                      "index_1(\"\");", "index_1(\"0.0007, nan, 0.72\");"})
        expect_error([&] { hand_tables(with(hand_liberty, index, garbled)); },
                     {where + ":", "not a list of increasing numbers"});
}

TEST(LibertyArcs, BrokenSyntaxFailsWithItsLine)
{
    expect_error([] { hand_tables(with(hand_liberty, "area : 11.26;", "area : 11.26")); }, {"hand.lib:", "area"});
    expect_error([] { hand_tables(with(hand_liberty, "/* index_1 is the load here */", "/* index_1 is the load")); },
                 {"hand.lib:", "comment is not closed"});
    expect_error([] { hand_tables(with(hand_liberty, "values(\"1, 2\", \"3, 4\");", "values(\"1, 2\", \"3, 4);")); },
                 {"hand.lib:", "string is not closed"});
    expect_error([] { hand_tables(hand_liberty.substr(0, hand_liberty.rfind('}'))); },
                 {"hand.lib:", "library", "not closed"});
    expect_error([] { hand_tables(hand_liberty + "cell (\"x\") { }\n"); },
                 {"hand.lib:", "after the end of the library"});
    expect_error([] { hand_tables("cell (\"x\") { }\n"); }, {"hand.lib:1:", "library group"});
    expect_error([] { hand_tables(with(hand_liberty, "values(\"1, 2\", \\", "values(\"1, 2\", \\ x")); },
                 {"hand.lib:", "backslash"});
}

TEST(LibertyArcs, ErrorLineCountsCommentsAndContinuedLines)
{
    const std::string text = with(hand_liberty, "rise_transition (\"del_load_slew\")", "rise_transition (\"del_9_9\")");
    const std::string line = std::to_string(
        std::count(text.begin(), text.begin() + static_cast<long>(text.find("del_9_9")), '\n') + 1);
    expect_error([&] { hand_tables(text); }, {"hand.lib:" + line + ":"});
}

TEST(LibertyUnits, HandLibraryUnits)
{
    const LibertyUnits units = liberty_units(hand_liberty, "hand.lib");
    EXPECT_EQ(units.time, "1ns");
    EXPECT_EQ(units.capacitance, "1pf");
    EXPECT_DOUBLE_EQ(units.second_per_unit, 1e-9);
    EXPECT_DOUBLE_EQ(units.farad_per_unit, 1e-12);

    const std::string other = with(with(hand_liberty, "time_unit : \"1ns\";", "time_unit : \"10ps\";"),
                                   "capacitive_load_unit (1.0000000000, \"pf\");", "capacitive_load_unit (1, ff);");
    const LibertyUnits scaled = liberty_units(other, "hand.lib");
    EXPECT_EQ(scaled.time, "10ps");
    EXPECT_EQ(scaled.capacitance, "1ff");
    EXPECT_DOUBLE_EQ(scaled.second_per_unit, 1e-11);
    EXPECT_DOUBLE_EQ(scaled.farad_per_unit, 1e-15);
}

TEST(LibertyUnits, MissingOrUnknownUnitFails)
{
    expect_error([] { liberty_units(with(hand_liberty, "    time_unit : \"1ns\";\n", ""), "hand.lib"); },
                 {"hand.lib", "no time_unit"});
    expect_error(
        [] { liberty_units(with(hand_liberty, "    capacitive_load_unit (1.0000000000, \"pf\");\n", ""), "hand.lib"); },
        {"hand.lib", "no capacitive_load_unit"});
    expect_error([] { liberty_units(with(hand_liberty, "time_unit : \"1ns\";", "time_unit : \"1nV\";"), "hand.lib"); },
                 {"hand.lib:5:", "time_unit"});
    expect_error([] { liberty_units(with(hand_liberty, "(1.0000000000, \"pf\")", "(1, \"pa\")"), "hand.lib"); },
                 {"hand.lib:6:", "capacitive_load_unit"});
    expect_error([] { liberty_units(with(hand_liberty, "(1.0000000000, \"pf\")", "(-1, \"pf\")"), "hand.lib"); },
                 {"hand.lib:6:", "capacitive_load_unit"});
}

// KIT LIBERTY
// Index ends as read by hand from the kit's tt Liberty: every table of nand2_4 B -> Y and of inv_4 A -> Y has
// index_1 "0.0100000000, ..., 1.5000000000" on template del_1_7_7 (variable_1 input_net_transition,
// variable_2 total_output_net_capacitance); index_2 runs 0.0005000000 .. 0.5301000000 for nand2_4 and
// 0.0005000000 .. 0.5630590000 for inv_4.
TEST(LibertyArcs, KitLibraryStageArcs)
{
    const std::string path = kit_file(kit_liberty).string();
    const std::string text = read_text(path);

    const auto start = std::chrono::steady_clock::now();
    const std::vector<ArcTable> nand = liberty_arc_tables(text, path, "sky130_fd_sc_hd__nand2_4", "B", "Y");
    const std::vector<ArcTable> inv = liberty_arc_tables(text, path, "sky130_fd_sc_hd__inv_4", "A", "Y");
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    EXPECT_LT(seconds, 1.0);  // both reads

    ASSERT_EQ(nand.size(), 4u);
    ASSERT_EQ(inv.size(), 4u);
    const std::vector<std::string> order{"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
    for (std::size_t at = 0; at < 4; ++at) {
        expect_table(nand[at], order[at], 0.01, 1.5, 0.0005, 0.5301);
        expect_table(inv[at], order[at], 0.01, 1.5, 0.0005, 0.563059);
    }
}

TEST(LibertyUnits, KitLibraryUnits)
{
    const std::string path = kit_file(kit_liberty).string();
    const LibertyUnits units = liberty_units(read_text(path), path);
    EXPECT_EQ(units.time, "1ns");          // time_unit : "1ns";
    EXPECT_EQ(units.capacitance, "1pf");   // capacitive_load_unit(1.0000000000, "pf");
}

// PIN CAPACITANCE
TEST(LibertyPins, KitNandRingPin)
{
    // nand2_4 pin B, read from the kit Liberty: rise_capacitance 0.0092720000, fall_capacitance 0.0083880000
    const std::string path = kit_file(kit_liberty).string();
    const PinCapacitance pin = liberty_pin_capacitance(read_text(path), path, "sky130_fd_sc_hd__nand2_4", "B");
    EXPECT_DOUBLE_EQ(pin.rise, 0.009272);
    EXPECT_DOUBLE_EQ(pin.fall, 0.008388);
}

TEST(LibertyPins, RiseAndFallAreNotSwapped)
{
    const std::string text = "library (\"hand_lib\") {\n"
                             "    cell (\"cell_a\") {\n"
                             "        pin (\"B\") {\n"
                             "            fall_capacitance : 0.002;\n"
                             "            rise_capacitance : 0.003;\n"
                             "        }\n"
                             "    }\n"
                             "    cell (\"cell_b\") {\n"
                             "        pin (\"B\") {\n"
                             "            rise_capacitance : 0.005;\n"
                             "            fall_capacitance : 0.004;\n"
                             "        }\n"
                             "    }\n"
                             "}\n";
    const PinCapacitance a = liberty_pin_capacitance(text, "hand.lib", "cell_a", "B");
    EXPECT_DOUBLE_EQ(a.rise, 0.003);
    EXPECT_DOUBLE_EQ(a.fall, 0.002);
    const PinCapacitance b = liberty_pin_capacitance(text, "hand.lib", "cell_b", "B");
    EXPECT_DOUBLE_EQ(b.rise, 0.005);
    EXPECT_DOUBLE_EQ(b.fall, 0.004);

    expect_error([&] { liberty_pin_capacitance(text, "hand.lib", "cell_a", "A"); }, {"hand.lib:2", "has no pin A"});
    expect_error([&] { liberty_pin_capacitance(with(text, "rise_capacitance : 0.003;", ""), "hand.lib", "cell_a", "B"); },
                 {"hand.lib:3", "no rise_capacitance"});
    expect_error([&] { liberty_pin_capacitance(with(text, "0.004", "0.0x4"), "hand.lib", "cell_b", "B"); },
                 {"hand.lib:11", "fall_capacitance", "0.0x4"});
    expect_error([&] { liberty_pin_capacitance(with(text, "0.002", "0"), "hand.lib", "cell_a", "B"); },
                 {"hand.lib:4", "not a positive number"});
    expect_error([&] { liberty_pin_capacitance(text, "hand.lib", "nokit_cell", "B"); }, {"no cell nokit_cell"});
}

TEST(LibertyArcs, KitLibraryMissesFailNamingTheFile)
{
    const std::string path = kit_file(kit_liberty).string();
    const std::string text = read_text(path);
    expect_error([&] { liberty_arc_tables(text, path, "nokit__inv_4", "A", "Y"); }, {path, "no cell nokit__inv_4"});
    expect_error([&] { liberty_arc_tables(text, path, "sky130_fd_sc_hd__inv_4", "A", "Z"); }, {path + ":", "no pin Z"});
    expect_error([&] { liberty_arc_tables(text, path, "sky130_fd_sc_hd__inv_4", "B", "Y"); },
                 {path + ":", "related_pin B"});
}

// REPORT_DCALC
// The fixtures are OpenSTA 3.1.0 output of tests/cases/sta/stage_dcalc.tcl on the kit's tt Liberty and the
// cut models written by wirco calibrate:
//   dcalc_rosc_type4.txt         rosc_type4 with its SPEF, stages "x1 B x2 A", rise and fall slews 0.06 and
//                                0.03 ns at ring_in, 0.009 pF at ring_out
//   dcalc_rosc_type1_lumped.txt  rosc_type1 without SPEF, stages "x1 B x5 A", slews 3.0 and 0.001 ns,
//                                0.0001 pF at ring_out, so that both slews and the last stage's load lie
//                                outside the tables
const std::filesystem::path type4_fixture = root / "tests/cases/sta/dcalc_rosc_type4.txt";
const std::filesystem::path type1_fixture = root / "tests/cases/sta/dcalc_rosc_type1_lumped.txt";

std::vector<DcalcLookup> parse_text(const std::string& text) { return parse_dcalc_report(text, "dcalc.txt"); }

TEST(DcalcReport, WrittenModelWithPiLoads)
{
    const std::vector<DcalcLookup> lookups = parse_dcalc_report(read_text(type4_fixture), type4_fixture.string());
    ASSERT_EQ(lookups.size(), 8u);

    // Lines 5 to 16
    const DcalcLookup& delay = lookups[0];
    EXPECT_EQ(delay.cell, "sky130_fd_sc_hd__nand2_4");
    EXPECT_EQ(delay.from_pin, "B");
    EXPECT_EQ(delay.to_pin, "Y");
    EXPECT_TRUE(delay.input_rising);
    EXPECT_FALSE(delay.output_rising);
    EXPECT_EQ(delay.kind, "delay");
    EXPECT_EQ(delay.line, 8);
    EXPECT_DOUBLE_EQ(delay.input_slew, 0.06);
    EXPECT_DOUBLE_EQ(delay.load, 0.214219);
    EXPECT_DOUBLE_EQ(delay.value, 0.354605);
    ASSERT_TRUE(delay.ceff.has_value());
    EXPECT_DOUBLE_EQ(*delay.ceff, 0.214219);

    // Lines 18 to 27
    EXPECT_EQ(lookups[1].kind, "slew");
    EXPECT_DOUBLE_EQ(lookups[1].value, 0.442883);

    // Lines 100 to 109: the slew of A v -> Y ^ in inv_4
    const DcalcLookup& slew = lookups[7];
    EXPECT_EQ(slew.cell, "sky130_fd_sc_hd__inv_4");
    EXPECT_EQ(slew.from_pin, "A");
    EXPECT_FALSE(slew.input_rising);
    EXPECT_TRUE(slew.output_rising);
    EXPECT_EQ(slew.kind, "slew");
    EXPECT_DOUBLE_EQ(slew.input_slew, 0.802476);
    EXPECT_DOUBLE_EQ(slew.load, 0.243641);
    EXPECT_DOUBLE_EQ(slew.value, 0.691317);
    ASSERT_TRUE(slew.ceff.has_value());
    EXPECT_DOUBLE_EQ(*slew.ceff, 0.243641);

    const std::vector<std::string> kinds{"delay", "slew", "delay", "slew", "delay", "slew", "delay", "slew"};
    for (std::size_t at = 0; at < lookups.size(); ++at)
        EXPECT_EQ(lookups[at].kind, kinds[at]);
}

TEST(DcalcReport, LumpedLoadsHaveNoCeff)
{
    const std::vector<DcalcLookup> lookups = parse_dcalc_report(read_text(type1_fixture), type1_fixture.string());
    ASSERT_EQ(lookups.size(), 8u);
    for (const DcalcLookup& lookup : lookups)
        EXPECT_FALSE(lookup.ceff.has_value()) << lookup.line;
    EXPECT_DOUBLE_EQ(lookups[0].input_slew, 3.0);
    EXPECT_DOUBLE_EQ(lookups[0].load, 0.0086);
    EXPECT_DOUBLE_EQ(lookups[0].value, 0.023841);
    EXPECT_DOUBLE_EQ(lookups[4].load, 0.0001);
}

TEST(DcalcReport, ExtrapolatedArcsAgainstTheKitLibrary)
{
    const std::string path = kit_file(kit_liberty).string();
    const std::string liberty = read_text(path);
    const std::vector<ArcTable> nand = liberty_arc_tables(liberty, path, "sky130_fd_sc_hd__nand2_4", "B", "Y");
    const std::vector<ArcTable> inv = liberty_arc_tables(liberty, path, "sky130_fd_sc_hd__inv_4", "A", "Y");
    const std::vector<DcalcLookup> lookups = parse_dcalc_report(read_text(type1_fixture), type1_fixture.string());
    ASSERT_EQ(lookups.size(), 8u);

    std::vector<std::string> verdicts;
    for (const DcalcLookup& lookup : lookups) {
        const ArcTable& table = table_of(lookup.cell == "sky130_fd_sc_hd__inv_4" ? inv : nand, lookup);
        verdicts.push_back(fmt::format("{} {} {}", table.name,
                                       verdict_name(axis_verdict(lookup.input_slew, table.slew)),
                                       verdict_name(axis_verdict(lookup.load, table.load))));
    }
    const std::vector<std::string> expected{
        "cell_fall above inside", "fall_transition above inside",  // 3 ns rise at ring_in
        "cell_rise below inside", "rise_transition below inside",  // 0.001 ns fall at ring_in
        "cell_fall inside below", "fall_transition inside below",  // 0.0001 pF at ring_out
        "cell_rise inside below", "rise_transition inside below"};
    EXPECT_EQ(verdicts, expected);

    // The written model's stage arcs stay inside on both axes.
    for (const DcalcLookup& lookup : parse_dcalc_report(read_text(type4_fixture), type4_fixture.string())) {
        const ArcTable& table = table_of(lookup.cell == "sky130_fd_sc_hd__inv_4" ? inv : nand, lookup);
        EXPECT_EQ(axis_verdict(lookup.input_slew, table.slew), AxisVerdict::inside) << lookup.line;
        EXPECT_EQ(axis_verdict(lookup.load, table.load), AxisVerdict::inside) << lookup.line;
    }
}

TEST(DcalcReport, VariablesInEitherOrder)
{
    const std::string text = read_text(type4_fixture);
    const std::string swapped = with(text,
                                     "------- input_net_transition = 0.060000\n"
                                     "|       total_output_net_capacitance = 0.214219\n",
                                     "------- total_output_net_capacitance = 0.214219\n"
                                     "|       input_net_transition = 0.060000\n");
    const std::vector<DcalcLookup> lookups = parse_text(swapped);
    ASSERT_EQ(lookups.size(), 8u);
    EXPECT_DOUBLE_EQ(lookups[0].input_slew, 0.06);
    EXPECT_DOUBLE_EQ(lookups[0].load, 0.214219);
    EXPECT_DOUBLE_EQ(lookups[1].input_slew, 0.06);
    EXPECT_DOUBLE_EQ(lookups[1].load, 0.214219);

    const std::string twice =
        with(text, "|       total_output_net_capacitance = 0.214219", "|       input_net_transition = 0.214219");
    expect_error([&] { parse_text(twice); }, {"dcalc.txt:9:", "not understood"});
}

TEST(DcalcReport, EdgesInEitherOrder)
{
    const std::string text = read_text(type4_fixture);
    const std::string falling_first = with(with(text, "B ^ -> Y v", "B x -> Y x"), "B v -> Y ^", "B ^ -> Y v");
    const std::vector<DcalcLookup> lookups = parse_text(with(falling_first, "B x -> Y x", "B v -> Y ^"));
    EXPECT_FALSE(lookups[0].input_rising);
    EXPECT_TRUE(lookups[0].output_rising);
    EXPECT_TRUE(lookups[2].input_rising);
    EXPECT_FALSE(lookups[2].output_rising);
    EXPECT_DOUBLE_EQ(lookups[0].input_slew, 0.06);
}

TEST(DcalcReport, TableIsPickedByEdgeAndKind)
{
    const std::vector<ArcTable> tables = hand_tables(hand_liberty);
    DcalcLookup lookup;
    const auto first_slew = [&](bool rising, const std::string& kind, const std::vector<ArcTable>& from) {
        lookup.output_rising = rising;
        lookup.kind = kind;
        return table_of(from, lookup).slew.first;
    };
    std::vector<ArcTable> reversed(tables.rbegin(), tables.rend());
    for (const auto& from : {tables, reversed}) {
        EXPECT_DOUBLE_EQ(first_slew(true, "delay", from), 0.011);
        EXPECT_DOUBLE_EQ(first_slew(false, "delay", from), 0.012);
        EXPECT_DOUBLE_EQ(first_slew(true, "slew", from), 0.013);
        EXPECT_DOUBLE_EQ(first_slew(false, "slew", from), 0.014);
    }
    expect_error([&] { first_slew(true, "slew", {tables[0], tables[1], tables[3]}); }, {"rise_transition"});
    expect_error([&] { first_slew(true, "power", tables); }, {"power"});
}

TEST(DcalcReport, GarbledNumberFailsWithItsLine)
{
    const std::string text = read_text(type4_fixture);
    expect_error([&] { parse_text(with(text, "Delay = 0.354605", "Delay = 0.35x605")); },
                 {"dcalc.txt:16:", "0.35x605"});
    expect_error([&] { parse_text(with(text, "input_net_transition = 0.060000", "input_net_transition = 0.06O000")); },
                 {"dcalc.txt:8:", "0.06O000"});
    expect_error([&] { parse_text(with(text, "Ceff=0.214219", "Ceff=inf")); }, {"dcalc.txt:6:", "inf"});
    expect_error([&] { parse_text(with(text, "0.053133 | 0.282558", "0.053133 | 0.28255.8")); }, {"dcalc.txt:12:"});
}

TEST(DcalcReport, UnknownLineFailsWithItsLine)
{
    const std::string text = read_text(type4_fixture);
    expect_error([&] { parse_text(with(text, "\nDelay = 0.354605", "\nDelay time = 0.1\nDelay = 0.354605")); },
                 {"dcalc.txt:16:", "not understood"});
    expect_error([&] { parse_text(with(text, "Arc type: combinational\n", "Arc type: combinational\nArc role: x\n")); },
                 {"dcalc.txt:5:", "not understood"});
    expect_error([&] { parse_text("Cell: sky130_fd_sc_hd__inv_4\n"); }, {"dcalc.txt:1:", "not understood"});
}

TEST(DcalcReport, WarningOrErrorLineFails)
{
    const std::string text = read_text(type4_fixture);
    expect_error([&] { parse_text("Warning 363: stage_dcalc.tcl line 1, pin 'x9/Y' not found.\n" + text); },
                 {"dcalc.txt:1:", "Warning 363"});
    expect_error([&] { parse_text(text + "Error 130: stage_dcalc.tcl line 1, pin  not found.\n"); },
                 {"dcalc.txt:113:", "Error 130"});
}

TEST(DcalcReport, BlockWithoutDelayOrSlewLineFails)
{
    const std::string text = read_text(type4_fixture);
    expect_error([&] { parse_text(with(text, "Delay = 0.354605\n", "")); }, {"dcalc.txt:16:", "lookup of line 8"});
    expect_error([&] { parse_text(with(text, "Slew = 0.442883\n", "")); },
                 {"dcalc.txt:26:", "lookup of line 18", "Delay or Slew"});

    // The whole slew lookup of the first block left out
    const std::size_t from = text.find("------- ", text.find("Delay = 0.354605"));
    const std::string end = "Driver waveform slew = 0.642683\n";
    const std::string slew_lookup = text.substr(from, text.find(end) + end.size() - from);
    expect_error([&] { parse_text(with(text, slew_lookup, "")); }, {"dcalc.txt:19:", "1 Delay and 0 Slew"});

    // Delay line without its table lookup, as the unit calculator prints
    expect_error([&] { parse_text("Library: lib\nCell: cell\nArc sense: negative_unate\nArc type: combinational\n"
                                  "B ^ -> Y v\nDelay = 1.0\nSlew = 0.0\n\n......\n"); },
                 {"dcalc.txt:6:", "outside a table lookup"});
}

TEST(DcalcReport, CutReportFails)
{
    const std::string text = read_text(type4_fixture);
    const std::string dots(45, '.');
    expect_error([&] { parse_text(text.substr(0, text.rfind(dots))); }, {"dcalc.txt:87:", "line of dots"});
    expect_error([&] { parse_text(text.substr(0, text.find("Arc sense"))); }, {"dcalc.txt", "arc header"});
    expect_error([&] { parse_text(""); }, {"dcalc.txt", "no table lookup"});
    expect_error([&] { parse_text(with(text, "\n" + dots + "\n\nA v -> Y ^", "\nA v -> Y ^")); },
                 {"dcalc.txt:85:", "line of dots"});
}

}  // namespace
}  // namespace wirco::readback
