#include <cmath>
#include <filesystem>
#include <limits>
#include <string>

#include <gtest/gtest.h>

#include "spice_kit.h"
#include "support.h"

#include "common/text.h"
#include "common/tool_log.h"
#include "readback/ring_spef.h"
#include "writers/cut.h"
#include "writers/spef.h"

namespace wirco::readback {
namespace {

using wirco::testing::error_of;
using wirco::testing::expect_error;
using wirco::testing::TemporaryFolder;

// Type I's cut ring and its SPEF at (1.20, 0.60), as the writers make them
struct TypeOne {
    TemporaryFolder folder{"wirco_ring_spef"};
    wirco::testing::SpiceKit kit;
    spice::Oscillator oscillator = kit.oscillator(1);
    writers::CutRing ring = writers::cut_ring(oscillator, kit.library);
    std::string text =
        writers::spef_text(oscillator, kit.library, 1.20, 0.60, {"2026-12-21 00:00:00 UTC", "1", {"test"}});

    std::filesystem::path write(const std::string& spef) const { return folder.write("rosc_type1.spef", spef); }
};

// WRITTEN SPEF
TEST(RingSpef, WrittenSpefHoldsEveryStageNet)
{
    const TypeOne type1;
    const SpefFile spef = read_ring_spef(type1.write(type1.text), type1.ring);
    ASSERT_EQ(spef.nets.size(), type1.ring.nets.size());
    EXPECT_EQ(spef.nets.back().name, "ring_out");
    EXPECT_EQ(spef.c_unit.text, "*C_UNIT 1 FF");
    EXPECT_EQ(spef.r_unit.text, "*R_UNIT 1 OHM");
    EXPECT_EQ(spef.c_unit.number + 1, spef.r_unit.number);
}

TEST(RingSpef, MissingExtraOrForeignNetFails)
{
    const TypeOne type1;
    const std::size_t begin = type1.text.find("*D_NET y3 ");
    const std::size_t end = type1.text.find("*END\n", begin) + 5;
    const std::string y3 = type1.text.substr(begin, end - begin);

    const auto path = type1.write(type1.text.substr(0, begin) + type1.text.substr(end));
    expect_error([&] { read_ring_spef(path, type1.ring); },
                 {path.string(), "no *D_NET for stage net y3 of rosc_type1"});

    type1.write(type1.text + "\n" + replace_all(y3, "y3", "y9"));
    expect_error([&] { read_ring_spef(path, type1.ring); }, {path.string() + ":", "net y9 is not a stage net"});

    type1.write(replace_all(type1.text, "*DESIGN \"rosc_type1\"", "*DESIGN \"rosc_type4\""));
    expect_error([&] { read_ring_spef(path, type1.ring); }, {"describes design rosc_type4, not rosc_type1"});

    expect_error([&] { read_ring_spef(type1.folder.path() / "none.spef", type1.ring); }, {"none.spef is missing"});
}

// UNIT LINES
TEST(RingSpef, UnitFactorJustPastTwiceOrHalf)
{
    EXPECT_FALSE(beyond_unit_factor(1.0));
    EXPECT_FALSE(beyond_unit_factor(2.0));
    EXPECT_TRUE(beyond_unit_factor(2.0001));
    EXPECT_FALSE(beyond_unit_factor(0.5));
    EXPECT_TRUE(beyond_unit_factor(0.4999));
    EXPECT_TRUE(beyond_unit_factor(1000.0));
    EXPECT_TRUE(beyond_unit_factor(0.0));
    EXPECT_TRUE(beyond_unit_factor(std::numeric_limits<double>::quiet_NaN()));
    EXPECT_TRUE(beyond_unit_factor(std::numeric_limits<double>::infinity()));
}

// Each quantity is held to its own unit line, whichever of the two is off.
TEST(RingSpef, UnitLineOfTheQuantityThatDisagreesIsNamed)
{
    const TypeOne type1;
    const auto path = type1.write(type1.text);
    const SpefFile spef = read_ring_spef(path, type1.ring);
    const SpefNet& net = spef.nets.front();
    EXPECT_EQ(error_of([&] { require_units_agree(spef, net, net.res_sum_ohm * 1.9, net.cap_sum_ff / 1.9); }), "");

    expect_error([&] { require_units_agree(spef, net, net.res_sum_ohm, net.cap_sum_ff / 2.01); },
                 {fmt::format("{}:{}: net y1", path.string(), spef.c_unit.number), "'*C_UNIT 1 FF'"});
    expect_error([&] { require_units_agree(spef, net, net.res_sum_ohm * 2.01, net.cap_sum_ff); },
                 {fmt::format("{}:{}: net y1", path.string(), spef.r_unit.number), "'*R_UNIT 1 OHM'"});

    type1.write(replace_all(type1.text, "*C_UNIT 1 FF", "*C_UNIT 1 PF"));
    const SpefFile picofarad = read_ring_spef(path, type1.ring);
    expect_error([&] { require_units_agree(picofarad, picofarad.nets.front(), net.res_sum_ohm, net.cap_sum_ff); },
                 {"1000 times the", "'*C_UNIT 1 PF' disagrees with the values"});
    EXPECT_EQ(unit_lines(picofarad), fmt::format("{0}:{1} *C_UNIT 1 PF and {0}:{2} *R_UNIT 1 OHM", path.string(),
                                                 picofarad.c_unit.number, picofarad.r_unit.number));
}

// STEP LINES
TEST(ToolLog, StepBeforeALineAndTheFirstError)
{
    const std::string output = "[INFO ODB-0227] LEF file\n"
                               "while reading SPEF a.spef\n"
                               "Warning 1650: a.spef line 3, net y9 not found.\n"
                               "while timing rosc_type1\n"
                               "Error: 2173 scene rise not found.\n"
                               "Error: later\n";
    EXPECT_EQ(step_of("while linking rosc_type1"), "linking rosc_type1");
    EXPECT_FALSE(step_of("while "));
    EXPECT_FALSE(step_of("whilst reading"));
    EXPECT_FALSE(step_before(output, 2));
    EXPECT_EQ(step_before(output, 3), "reading SPEF a.spef");
    EXPECT_EQ(step_before(output, 5), "timing rosc_type1");
    EXPECT_EQ(while_step(output, 1), "");
    EXPECT_EQ(while_step(output, 4), " while reading SPEF a.spef");

    const auto first = first_error_line(output);
    ASSERT_TRUE(first);
    EXPECT_EQ(first->number, 5);
    EXPECT_EQ(first->text, "Error: 2173 scene rise not found.");
    EXPECT_FALSE(first_error_line("while reading SPEF a.spef\nWarning: only a warning\n"));
    EXPECT_EQ(first_error_line("[ERROR EST-0202] no layer\n")->number, 1);
}

}  // namespace
}  // namespace wirco::readback
