#include <cstdlib>
#include <filesystem>
#include <regex>
#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "spice_kit.h"
#include "support.h"

#include "common/text.h"
#include "spice/direct.h"
#include "spice/oscillator.h"
#include "spice/pool.h"

using namespace wirco;
using namespace wirco::spice;
using wirco::testing::expect_error;
using wirco::testing::TemporaryFolder;

namespace {

const std::filesystem::path root = WIRCO_SOURCE_DIR;

using Kit = wirco::testing::SpiceKit;

double element_value(const std::string& deck, const std::string& element)
{
    std::istringstream lines(deck);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string name, from, to, value;
        if (words >> name >> from >> to >> value && name == element)
            return std::stod(value);
    }
    throw std::runtime_error("no element " + element);
}

}  // namespace

// PLAYED-BACK WIRES

// Type III at 0.28 um: 0.4464 ohm/um and 0.08835 fF/um, given here as if scaled by 0.6 and 1.2
TEST(PlayedWires, PerUmValuesSetEveryElement)
{
    const Kit kit;
    const Oscillator type3 = kit.oscillator(3);
    const std::vector<tech::WireRc> per_wire(type3.wires.size(), tech::WireRc{0.4464 * 0.6, 0.08835 * 1.2});
    const Oscillator played = type3.with_wire_rc(per_wire);

    ASSERT_EQ(played.elements.size(), type3.elements.size());
    for (const StageWire& wire : played.wires) {
        EXPECT_NEAR(wire.total_ohm, 0.4464 * 0.6 * 1000, 1e-9);
        EXPECT_NEAR(wire.total_farad, 0.08835 * 1.2 * 1000 * 1e-15, 1e-24);
    }
    // R/5 per section, C/10 at the wire's ends and C/5 inside
    for (const WireElement& element : played.elements) {
        if (element.kind == ElementKind::resistor)
            EXPECT_NEAR(element.nominal, 0.4464 * 0.6 * 1000 / 5, 1e-9) << element.name;
        else if (element.position == 0 || element.position == 5)
            EXPECT_NEAR(element.nominal, 0.08835 * 1.2 * 1000 / 10 * 1e-15, 1e-25) << element.name;
        else
            EXPECT_NEAR(element.nominal, 0.08835 * 1.2 * 1000 / 5 * 1e-15, 1e-25) << element.name;
    }
    // The copy leaves the oscillator it came from alone.
    EXPECT_NEAR(type3.wires[0].total_ohm, 0.4464 * 1000, 0.1);
}

TEST(PlayedWires, EachWireTakesItsOwnValues)
{
    const Kit kit;
    const Oscillator type1 = kit.oscillator(1);
    std::vector<tech::WireRc> per_wire;
    for (int stage = 1; stage <= 5; ++stage)
        per_wire.push_back({0.5 * stage, 0.1 * stage});
    const Oscillator played = type1.with_wire_rc(per_wire);
    for (const StageWire& wire : played.wires) {
        EXPECT_NEAR(wire.total_ohm, 0.5 * wire.stage * 100, 1e-9);
        EXPECT_NEAR(wire.total_farad, 0.1 * wire.stage * 100 * 1e-15, 1e-24);
    }
}

TEST(PlayedWires, WrongCountOrValueFails)
{
    const Kit kit;
    const Oscillator type1 = kit.oscillator(1);
    expect_error([&] { type1.with_wire_rc(std::vector<tech::WireRc>(4, {0.5, 0.1})); }, {"5 stage wires", "4"});
    std::vector<tech::WireRc> per_wire(5, {0.5, 0.1});
    per_wire[2].ff_per_um = 0.0;
    expect_error([&] { type1.with_wire_rc(per_wire); }, {"stage wire 3", "positive"});
    per_wire[2] = {NAN, 0.1};
    expect_error([&] { type1.with_wire_rc(per_wire); }, {"stage wire 3"});
}

// DECK

TEST(DirectDeck, ValuesWrittenInAndNoAlter)
{
    const Kit kit;
    const Oscillator type3 = kit.oscillator(3);
    const Oscillator played = type3.with_wire_rc(std::vector<tech::WireRc>(5, {0.4464 * 0.6, 0.08835 * 1.2}));
    const DirectDeck deck = direct_deck(played, kit.library, kit.models, kit.settings, root / "decks/direct.sp");

    EXPECT_TRUE(deck.text.starts_with("* wirco direct run: rosc_type3"));
    EXPECT_EQ(deck.text.find("alter"), std::string::npos);
    EXPECT_EQ(deck.text.find('@'), std::string::npos);
    EXPECT_NE(deck.text.find(".temp 25"), std::string::npos);
    EXPECT_NE(deck.text.find("xosc en probe vdd 0 rosc_type3"), std::string::npos);
    EXPECT_NEAR(element_value(deck.text, "rwire2_3"), 0.4464 * 0.6 * 1000 / 5, 1e-6);
    EXPECT_NEAR(element_value(deck.text, "cwire5_0"), 0.08835 * 1.2 * 1000 / 10 * 1e-15, 1e-24);
    EXPECT_NEAR(element_value(deck.text, "cwire5_2"), 0.08835 * 1.2 * 1000 / 5 * 1e-15, 1e-24);
    EXPECT_NE(deck.text.find("\nrvia1_a y1 wire1_0 9.3\n"), std::string::npos);
    EXPECT_NE(deck.text.find("\nrvia5_b wire5_5 b1 9.3\n"), std::string::npos);
    EXPECT_NE(deck.text.find("\nvdd vdd 0 1.8\n"), std::string::npos);
    for (const auto& file : kit.library.files)
        EXPECT_NE(deck.text.find(std::filesystem::absolute(file).lexically_normal().string()), std::string::npos);

    // The step follows the engine's rule for the deck's own values.
    const double estimate = estimate_period_s(played, kit.library, kit.models, played.element_values(1.0, 1.0));
    EXPECT_NEAR(deck.run.plan.step_s, estimate / 200, estimate * 1e-12);
    EXPECT_NE(deck.text.find(".tran " + deck.run.plan.arguments + "\n"), std::string::npos);
    EXPECT_NE(deck.text.find(".meas tran direct_period1 trig v(probe) val=0.9 rise=1 targ v(probe) val=0.9 rise=2\n"),
              std::string::npos);
    EXPECT_NE(deck.text.find(".meas tran direct_period10 "), std::string::npos);
    EXPECT_EQ(deck.text.find(".meas tran direct_period11 "), std::string::npos);
}

TEST(DirectDeck, SpiceinitHoldsTheSessionSettings)
{
    const std::string text = batch_spiceinit();
    EXPECT_TRUE(text.starts_with("set num_threads=1\n"));
    EXPECT_NE(text.find("set ngbehavior=hsa\n"), std::string::npos);
}

// A deck whose transient ends before the tenth period: its measure fails, and the log's line says so.
TEST(DirectDeck, FailedMeasureFailsNamingTheLog)
{
    const Kit kit;
    const Oscillator type1 = kit.oscillator(1);
    DirectDeck deck = direct_deck(type1, kit.library, kit.models, kit.settings, root / "decks/direct.sp");
    const std::string stop = std::regex_replace(deck.run.plan.arguments, std::regex(R"(^(\S+) (\S+) )"), "$1 3n ");
    deck.text = replace_all(deck.text, ".tran " + deck.run.plan.arguments, ".tran " + stop);

    TemporaryFolder folder{"wirco_direct"};
    folder.write("direct.sp", deck.text);
    folder.write(".spiceinit", batch_spiceinit());
    const std::string command = "cd " + folder.path().string() + " && ngspice -b direct.sp > direct.log 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0);
    const std::filesystem::path log = folder.path() / "direct.log";
    expect_error([&] { read_batch_periods(read_text(log), log.string(), {deck.run}, kit.settings.meter); },
                 {log.string() + ":", "direct_period"});
}
