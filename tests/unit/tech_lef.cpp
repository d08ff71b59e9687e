#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <initializer_list>
#include <limits>
#include <optional>
#include <string>
#include <string_view>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "support.h"

#include "common/error.h"
#include "common/text.h"
#include "tech/lef.h"

namespace {

using wirco::testing::error_of;
using wirco::testing::expect_error;

using wirco::read_text;
using wirco::tech::TechLef;

const std::filesystem::path source_dir{WIRCO_SOURCE_DIR};

// PDK_ROOT missing is a failure of the test, never a skip.
std::filesystem::path kit_tech_lef()
{
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') {
        wirco::fail("PDK_ROOT is not set, so the kit's tech LEF cannot be found");
    }
    return std::filesystem::path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef";
}

// Line numbers in the messages below refer to this text.
constexpr std::string_view base_lef = R"(VERSION 5.7 ;
UNITS
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE OHMS 1 ;
END UNITS

LAYER m1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 2.5E-5 ;
  EDGECAPACITANCE 4E-5 ;
END m1

LAYER v1
  TYPE CUT ;
  WIDTH 0.15 ;
END v1
END LIBRARY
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

TechLef parse(std::string_view text)
{
    return TechLef::parse(text, "case.lef");
}

// base_lef with a resistance on v1 (line 17) and m2 above it (lines 20 to 26)
std::string stacked_lef()
{
    const std::string with_resistance = replaced(base_lef, "  WIDTH 0.15 ;\n", "  RESISTANCE 4.5 ;\n");
    return replaced(with_resistance, "END LIBRARY", R"(
LAYER m2
  TYPE ROUTING ;
  WIDTH 0.14 ;
  RESISTANCE RPERSQ 0.125 ;
  CAPACITANCE CPERSQDIST 1.6E-5 ;
  EDGECAPACITANCE 4E-5 ;
END m2
END LIBRARY)");
}

// KIT TECH LEF
TEST(TechLef, KitMet1MatchesHandValues)
{
    const TechLef lef = TechLef::read(kit_tech_lef());

    const auto narrow = lef.wire("met1", 0.14);
    EXPECT_EQ(fmt::format("{:.4f}", narrow.ohm_per_um), "0.8929");
    EXPECT_EQ(fmt::format("{:.5f}", narrow.ff_per_um), "0.08474");

    const auto wide = lef.wire("met1", 0.28);
    EXPECT_EQ(fmt::format("{:.4f}", wide.ohm_per_um), "0.4464");
    EXPECT_EQ(fmt::format("{:.5f}", wide.ff_per_um), "0.08835");

    const auto minimum = lef.wire_at_min_width("met1");
    EXPECT_EQ(minimum.ohm_per_um, narrow.ohm_per_um);
    EXPECT_EQ(minimum.ff_per_um, narrow.ff_per_um);
}

TEST(TechLef, KitRoutingLayersInFileOrder)
{
    const TechLef lef = TechLef::read(kit_tech_lef());

    std::vector<std::string> names;
    for (const auto& layer : lef.routing_layers()) {
        names.push_back(layer.name);
    }
    EXPECT_EQ(names, (std::vector<std::string>{"li1", "met1", "met2", "met3", "met4", "met5"}));

    // met1 and met3 both have a SPACINGTABLE WIDTH row after the layer WIDTH.
    EXPECT_EQ(lef.layer("met1").min_width_um, 0.14);
    EXPECT_EQ(lef.layer("met3").min_width_um, 0.3);
    EXPECT_EQ(lef.layer("met5").min_width_um, 1.6);
    EXPECT_EQ(lef.units().picofarads, 1.0);
    EXPECT_EQ(lef.units().ohms, 1.0);
}

TEST(TechLef, KitCutLayersRead)
{
    const TechLef lef = TechLef::read(kit_tech_lef());

    struct Expected {
        std::string_view name;
        std::optional<double> ohm_per_cut;
    };
    const std::vector<Expected> expected = {{"licon", std::nullopt}, {"mcon", 9.30}, {"via", 4.50},
                                            {"via2", 3.41},          {"via3", 3.41}, {"via4", 0.38}};
    ASSERT_EQ(lef.cut_layers().size(), expected.size());
    for (std::size_t index = 0; index < expected.size(); ++index) {
        SCOPED_TRACE(expected[index].name);
        EXPECT_EQ(lef.cut_layers()[index].name, expected[index].name);
        EXPECT_EQ(lef.cut_layers()[index].ohm_per_cut, expected[index].ohm_per_cut);
    }
}

TEST(TechLef, KitCutAfterMet1Fails)
{
    const std::string text = read_text(kit_tech_lef());
    const std::string cut = text.substr(0, text.find("END met1\n") + std::string_view("END met1\n").size());
    expect_error([&] { TechLef::parse(cut, "cut.tlef"); }, {"cut.tlef:130:", "file ends before END LIBRARY"});
}

// UNITS
TEST(TechLef, UnitsFactorsAreReadButDoNotRescale)
{
    // CAPACITANCE PICOFARADS 1000 and RESISTANCE OHMS 10000 still mean pF and ohm.
    // m1: 0.08 / 0.2 = 0.4 ohm/um, (5E-5 * 0.2 + 2 * 3E-5) pF/um = 0.07 fF/um
    // m2: 0.05 / 0.4 = 0.125 ohm/um, (2E-5 * 0.4 + 2 * 4E-5) pF/um = 0.088 fF/um
    const TechLef lef = TechLef::read(source_dir / "tests/cases/lef/scaled_units.lef");
    EXPECT_EQ(lef.units().picofarads, 1000.0);
    EXPECT_EQ(lef.units().ohms, 10000.0);

    const auto m1 = lef.wire_at_min_width("m1");
    EXPECT_NEAR(m1.ohm_per_um, 0.4, 1e-12);
    EXPECT_NEAR(m1.ff_per_um, 0.07, 1e-12);

    const auto m2 = lef.wire_at_min_width("m2");
    EXPECT_NEAR(m2.ohm_per_um, 0.125, 1e-12);
    EXPECT_NEAR(m2.ff_per_um, 0.088, 1e-12);
}

TEST(TechLef, MissingUnitsFails)
{
    const std::string text = replaced(base_lef, R"(UNITS
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE OHMS 1 ;
END UNITS
)", "");
    expect_error([&] { parse(text); }, {"case.lef", "no UNITS block"});
}

TEST(TechLef, MissingCapacitanceUnitFails)
{
    const std::string text = replaced(base_lef, "  CAPACITANCE PICOFARADS 1 ;\n", "");
    expect_error([&] { parse(text); }, {"case.lef:2:", "no CAPACITANCE PICOFARADS"});
}

TEST(TechLef, MissingResistanceUnitFails)
{
    const std::string text = replaced(base_lef, "  RESISTANCE OHMS 1 ;\n", "");
    expect_error([&] { parse(text); }, {"case.lef:2:", "no RESISTANCE OHMS"});
}

TEST(TechLef, GarbledUnitsFail)
{
    expect_error([&] { parse(replaced(base_lef, "PICOFARADS 1 ;", "PICOFARADS 1x ;")); },
                 {"case.lef:3:", "'1x' is not a positive number"});
    expect_error([&] { parse(replaced(base_lef, "PICOFARADS 1 ;", "NANOFARADS 1 ;")); },
                 {"case.lef:3:", "PICOFARADS"});
    expect_error([&] { parse(replaced(base_lef, "OHMS 1 ;", "OHMS 0 ;")); },
                 {"case.lef:4:", "'0' is not a positive number"});
    expect_error([&] { parse(replaced(base_lef, "OHMS 1 ;", "OHMS ;")); }, {"case.lef:4:", "OHMS"});
    expect_error([&] { parse(replaced(base_lef, "END UNITS\n", "")); }, {"case.lef:", "UNITS"});
}

// LAYERS AND TERMS
TEST(TechLef, MissingLayerFails)
{
    const TechLef lef = parse(base_lef);
    expect_error([&] { lef.layer("m9"); }, {"case.lef", "no layer m9"});
    expect_error([&] { lef.wire_at_min_width("m9"); }, {"no layer m9"});
    expect_error([&] { lef.wire("v1", 0.15); }, {"layer v1 is not a routing layer"});
}

TEST(TechLef, MissingTermFails)
{
    struct Case {
        std::string_view line;
        std::string_view term;
    };
    for (const Case& item : {Case{"  WIDTH 0.14 ;\n", "WIDTH"},
                             Case{"  RESISTANCE RPERSQ 0.125 ;\n", "RESISTANCE RPERSQ"},
                             Case{"  CAPACITANCE CPERSQDIST 2.5E-5 ;\n", "CAPACITANCE CPERSQDIST"}}) {
        SCOPED_TRACE(item.term);
        expect_error([&] { parse(replaced(base_lef, item.line, "")); },
                     {"case.lef:7:", fmt::format("routing layer m1 has no {}", item.term)});
    }
}

TEST(TechLef, MissingEdgeCapacitanceFails)
{
    const std::string text = replaced(base_lef, "  EDGECAPACITANCE 4E-5 ;\n", "");
    expect_error([&] { parse(text); }, {"case.lef:7:", "routing layer m1 has no EDGECAPACITANCE"});
}

TEST(TechLef, GarbledNumberFails)
{
    struct Case {
        std::string_view width;
        std::string_view problem;
    };
    for (const Case& item : {Case{"0.1x5", "'0.1x5' is not a number"}, Case{"abc", "'abc' is not a number"},
                             Case{"", "takes one number, found 0"}, Case{"0.14 0.2", "found 2"},
                             Case{"-0.14", "-0.14 must be positive"}, Case{"0", "0 must be positive"},
                             Case{"nan", "'nan' is not a number"}, Case{"inf", "'inf' is not a number"},
                             Case{"+0.14", "'+0.14' is not a number"}}) {
        SCOPED_TRACE(item.width);
        const std::string text = replaced(base_lef, "WIDTH 0.14 ;", fmt::format("WIDTH {} ;", item.width));
        expect_error([&] { parse(text); }, {"case.lef:9:", "layer m1", "WIDTH", item.problem});
    }

    expect_error([&] { parse(replaced(base_lef, "RPERSQ 0.125", "RPERSQ 0.12.5")); },
                 {"case.lef:10:", "RESISTANCE RPERSQ value '0.12.5' is not a number"});
    expect_error([&] { parse(replaced(base_lef, "CPERSQDIST 2.5E-5", "CPERSQDIST 2.5E")); },
                 {"case.lef:11:", "CAPACITANCE CPERSQDIST value '2.5E' is not a number"});
    expect_error([&] { parse(replaced(base_lef, "EDGECAPACITANCE 4E-5", "EDGECAPACITANCE -4E-5")); },
                 {"case.lef:12:", "EDGECAPACITANCE value -4E-5 must be positive"});
}

TEST(TechLef, RepeatedTermFails)
{
    const std::string text = replaced(base_lef, "  EDGECAPACITANCE 4E-5 ;\n",
                                      "  EDGECAPACITANCE 4E-5 ;\n  EDGECAPACITANCE 5E-5 ;\n");
    expect_error([&] { parse(text); }, {"case.lef:13:", "gives EDGECAPACITANCE twice"});
}

TEST(TechLef, BrokenLayerBlockFails)
{
    expect_error([&] { parse(replaced(base_lef, "END m1", "END m2")); },
                 {"case.lef:13:", "END m2 does not close layer m1"});
    expect_error([&] { parse(replaced(base_lef, "  TYPE ROUTING ;\n", "")); },
                 {"case.lef:7:", "layer m1 has no TYPE"});
    expect_error([&] { parse(replaced(base_lef, "END v1", "END m1")); },
                 {"END m1 does not close layer v1"});
    expect_error([&] { parse(replaced(base_lef, "LAYER v1\n  TYPE CUT ;\n  WIDTH 0.15 ;\nEND v1",
                                      "LAYER m1\n  TYPE CUT ;\n  WIDTH 0.15 ;\nEND m1")); },
                 {"case.lef:15:", "layer m1 is defined twice"});
    expect_error([&] { parse(replaced(base_lef, "EDGECAPACITANCE 4E-5 ;", "EDGECAPACITANCE 4E-5")); },
                 {"case.lef:18:", "END v1 does not close layer m1"});
    expect_error([&] { parse(base_lef.substr(0, base_lef.find("END m1"))); },
                 {"case.lef:7:", "layer m1 has no END m1"});
}

TEST(TechLef, LayerAfterEndLibraryFails)
{
    const std::string again = std::string(base_lef) + R"(
LAYER m1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  RESISTANCE RPERSQ 0.25 ;
  CAPACITANCE CPERSQDIST 2.5E-5 ;
  EDGECAPACITANCE 4E-5 ;
END m1
)";
    expect_error([&] { parse(again); }, {"case.lef:21: LAYER after END LIBRARY"});
    expect_error([&] { parse(std::string(base_lef) + "END LIBRARY\n"); }, {"case.lef:20: END after END LIBRARY"});
}

TEST(TechLef, CommentsAfterEndLibraryAreRead)
{
    const TechLef lef = parse(std::string(base_lef) + "# written by hand\n\n   # LAYER m1\n");
    EXPECT_EQ(lef.layer("m1").min_width_um, 0.14);
}

TEST(TechLef, NoRoutingLayerFails)
{
    const std::string text = replaced(base_lef, "TYPE ROUTING", "TYPE MASTERSLICE");
    expect_error([&] { parse(text); }, {"case.lef", "no layer of TYPE ROUTING"});
}

// SKIPPED STATEMENTS
TEST(TechLef, SpacingTableWidthDoesNotReplaceLayerWidth)
{
    const std::string after = replaced(base_lef, "  WIDTH 0.14 ;\n", R"(  WIDTH 0.14 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.14
     WIDTH 3 0.28 ;
)");
    EXPECT_EQ(parse(after).layer("m1").min_width_um, 0.14);

    const std::string before = replaced(base_lef, "  WIDTH 0.14 ;\n", R"(  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.14
     WIDTH 3 0.28 ;
  WIDTH 0.14 ;
)");
    EXPECT_EQ(parse(before).layer("m1").min_width_um, 0.14);

    const TechLef fixture = TechLef::read(source_dir / "tests/cases/lef/scaled_units.lef");
    EXPECT_EQ(fixture.layer("m1").min_width_um, 0.2);
}

TEST(TechLef, OtherStatementsAreSkipped)
{
    const std::string text = replaced(base_lef, "LAYER v1", R"(# WIDTH 9 ; EDGECAPACITANCE 1 ;
PROPERTYDEFINITIONS
  LAYER LEF58_TYPE STRING ;
END PROPERTYDEFINITIONS
SITE core
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END core
LAYER v1)");
    const std::string layer_extras = replaced(text, "  WIDTH 0.14 ;\n", R"(  WIDTH 0.14 ;   # WIDTH 0.5 ;
  PROPERTY LEF58_TYPE "TYPE X ; WIDTH 0.5 ; # not a comment" ;
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 400 ) ( 0.0125 400 ) ) ;
  DCCURRENTDENSITY AVERAGE 2.8 ;
)");
    const std::string full = replaced(layer_extras, "END LIBRARY", R"(VIA m1_v1 DEFAULT
  LAYER m1 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER v1 ;
    RECT -0.075 -0.075 0.075 0.075 ;
END m1_v1
VIARULE m1_gen GENERATE
  LAYER m1 ;
    ENCLOSURE 0 0 ;
    WIDTH 0.5 TO 2 ;
END m1_gen
NONDEFAULTRULE wide
  LAYER m1
    WIDTH 0.5 ;
  END m1
END wide
MACRO cell
  FOREIGN cell ;
  PIN A
    PORT
      LAYER m1 ;
        RECT 0 0 0.2 0.2 ;
    END
  END A
  OBS
    LAYER m1 ;
      RECT 0 0 1 1 ;
  END
END cell
BEGINEXT "tag"
  anything ; LAYER m9
ENDEXT
END LIBRARY)");

    const TechLef lef = parse(full);
    ASSERT_EQ(lef.routing_layers().size(), 1u);
    const auto& m1 = lef.routing_layers().front();
    EXPECT_EQ(m1.name, "m1");
    EXPECT_EQ(m1.min_width_um, 0.14);
    EXPECT_EQ(m1.sheet_ohm, 0.125);
    EXPECT_EQ(m1.area_cap_pf_per_um2, 2.5E-5);
    EXPECT_EQ(m1.edge_cap_pf_per_um, 4E-5);
}

TEST(TechLef, KeywordsAreCaseInsensitive)
{
    const TechLef lef = parse(R"(units
  capacitance picofarads 1 ;
  resistance ohms 1 ;
end units
layer M1
  type routing ;
  width 0.2 ;
  resistance rpersq 0.1 ;
  capacitance cpersqdist 1e-5 ;
  edgecapacitance 2e-5 ;
end M1
end library
)");
    EXPECT_NEAR(lef.wire_at_min_width("M1").ohm_per_um, 0.5, 1e-12);
    expect_error([&] { lef.layer("m1"); }, {"no layer m1"});
}

TEST(TechLef, UnclosedQuoteFails)
{
    const std::string text = replaced(base_lef, "  TYPE ROUTING ;\n", "  TYPE ROUTING ;\n  PROPERTY X \"open ;\n");
    expect_error([&] { parse(text); }, {"case.lef:9:", "quoted string is not closed"});
}

// WIRES
TEST(TechLef, WireFollowsWidth)
{
    const TechLef lef = parse(base_lef);
    const auto wire = lef.wire("m1", 0.5);
    EXPECT_NEAR(wire.ohm_per_um, 0.125 / 0.5, 1e-15);
    EXPECT_NEAR(wire.ff_per_um, (2.5E-5 * 0.5 + 2 * 4E-5) * 1000, 1e-15);
}

TEST(TechLef, WireBelowMinimumWidthFails)
{
    const TechLef lef = parse(base_lef);
    EXPECT_NO_THROW(lef.wire("m1", 0.14));
    expect_error([&] { lef.wire("m1", 0.139); }, {"layer m1", "width 0.139 um is below the minimum width 0.14 um"});
    expect_error([&] { lef.wire("m1", 0.0); }, {"below the minimum width"});
    expect_error([&] { lef.wire("m1", -0.14); }, {"below the minimum width"});
    expect_error([&] { lef.wire("m1", std::numeric_limits<double>::quiet_NaN()); }, {"not a finite number"});
    expect_error([&] { lef.wire("m1", std::numeric_limits<double>::infinity()); }, {"not a finite number"});
}

// VIA STACKS
TEST(TechLefVias, KitStacksFromLi1)
{
    const TechLef lef = TechLef::read(kit_tech_lef());

    const auto li1 = lef.via_stack("li1", "li1");
    EXPECT_TRUE(li1.cuts.empty());
    EXPECT_EQ(li1.ohm, 0.0);

    const auto met1 = lef.via_stack("li1", "met1");
    EXPECT_EQ(met1.cuts, (std::vector<std::string>{"mcon"}));
    EXPECT_NEAR(met1.ohm, 9.30, 1e-9);

    const auto met2 = lef.via_stack("li1", "met2");
    EXPECT_EQ(met2.cuts, (std::vector<std::string>{"mcon", "via"}));
    EXPECT_NEAR(met2.ohm, 9.30 + 4.50, 1e-9);

    const auto met3 = lef.via_stack("li1", "met3");
    EXPECT_EQ(met3.cuts, (std::vector<std::string>{"mcon", "via", "via2"}));
    EXPECT_NEAR(met3.ohm, 9.30 + 4.50 + 3.41, 1e-9);
}

TEST(TechLefVias, CutWithoutResistanceFailsOnlyWhenStacked)
{
    const std::string text = replaced(read_text(kit_tech_lef()), "  RESISTANCE 4.50 ;\n", "");
    const TechLef lef = TechLef::parse(text, "kit.tlef");

    EXPECT_NEAR(lef.via_stack("li1", "met1").ohm, 9.30, 1e-9);
    expect_error([&] { lef.via_stack("li1", "met2"); },
                 {"kit.tlef:132:", "cut layer via has no RESISTANCE", "met2"});
}

TEST(TechLefVias, BadLayerRangeFails)
{
    const TechLef lef = TechLef::read(kit_tech_lef());
    expect_error([&] { lef.via_stack("met2", "met1"); }, {"wire layer met1 lies below the pin layer met2"});
    expect_error([&] { lef.via_stack("li1", "met9"); }, {"no layer met9"});
    expect_error([&] { lef.via_stack("li1", "via"); }, {"layer via is not a routing layer"});
}

TEST(TechLefVias, CutCountBetweenRoutingLayersFails)
{
    EXPECT_NEAR(parse(stacked_lef()).via_stack("m1", "m2").ohm, 4.5, 1e-12);

    const TechLef none = parse(replaced(stacked_lef(), "TYPE CUT", "TYPE MASTERSLICE"));
    expect_error([&] { none.via_stack("m1", "m2"); }, {"case.lef:", "m1 and m2 have 0 cut layers"});

    const std::string second_cut = "END v1\nLAYER v1b\n  TYPE CUT ;\n  RESISTANCE 1 ;\nEND v1b\n";
    const TechLef two = parse(replaced(stacked_lef(), "END v1\n", second_cut));
    expect_error([&] { two.via_stack("m1", "m2"); }, {"case.lef:", "m1 and m2 have 2 cut layers"});
}

TEST(TechLefVias, GarbledCutResistanceFails)
{
    struct Case {
        std::string_view statement;
        std::string_view where;
        std::string_view problem;
    };
    for (const Case& item : {Case{"RESISTANCE 4.5x ;", "case.lef:17:", "RESISTANCE value '4.5x' is not a number"},
                             Case{"RESISTANCE 0 ;", "case.lef:17:", "RESISTANCE value 0 must be positive"},
                             Case{"RESISTANCE 4.5 2 ;", "case.lef:17:", "found 2 words"},
                             Case{"RESISTANCE ;", "case.lef:17:", "found 0 words"},
                             Case{"RESISTANCE 4.5 ;\n  RESISTANCE 4.5 ;", "case.lef:18:",
                                  "cut layer v1 gives RESISTANCE twice"}}) {
        SCOPED_TRACE(item.statement);
        const std::string text = replaced(stacked_lef(), "RESISTANCE 4.5 ;", item.statement);
        expect_error([&] { parse(text); }, {item.where, "layer v1", item.problem});
    }
}

// FILES
TEST(TechLef, UnreadableFileFails)
{
    const auto missing = source_dir / "tests/cases/lef/missing.lef";
    expect_error([&] { TechLef::read(missing); }, {"missing.lef", "cannot be read"});
    expect_error([&] { TechLef::read(source_dir / "tests/cases/lef"); }, {"cannot be read"});
}

TEST(TechLef, EmptyFileFails)
{
    expect_error([&] { parse(""); }, {"case.lef", "no UNITS block"});
}

}  // namespace

// FILE READING
// Every reader takes its file through read_text, which reads the file's size in one piece.
TEST(ReadText, WholeFileEmptyFileAndFolder)
{
    const wirco::testing::TemporaryFolder folder{"wirco_read_text"};
    std::string text;
    for (int line = 0; line < 20000; ++line)
        text += "line " + std::to_string(line) + std::string(" \0 of a file\n", 13);
    text += std::string("no newline at the end\0", 22);
    EXPECT_EQ(read_text(folder.write("large.txt", text)), text);
    EXPECT_EQ(read_text(folder.write("empty.txt", "")), "");
    expect_error([&] { read_text(folder.path()); }, {"cannot read", folder.path().string()});
    expect_error([&] { read_text(folder.path() / "none.txt"); }, {"cannot read", "none.txt"});
}
