#include <cmath>
#include <regex>
#include <sstream>

#include <gtest/gtest.h>

#include "spice_kit.h"
#include "support.h"

#include "spice/standin.h"

using namespace wirco;
using namespace wirco::spice;
using wirco::testing::expect_error;

namespace {

const std::filesystem::path root = WIRCO_SOURCE_DIR;

struct Kit : wirco::testing::SpiceKit {
    Oscillator type1 = oscillator(1);
    Oscillator type4 = oscillator(4);

    StandinDeck deck(int sample, const std::string& section = "tt_mm") const
    {
        const std::vector<StandinOscillator> oscillators = {
            {1, "outside", 1.20, 0.60, &type1},
            {1, "inside", 1.03, 0.95, &type1},
            {4, "outside", 1.20, 0.60, &type4},
        };
        return standin_deck(oscillators, library, models, settings, root / "decks/standin.sp", sample, section);
    }
};

// The value of an element line inside one subcircuit
double element_value(const std::string& deck, const std::string& subcircuit, const std::string& element)
{
    const auto begin = deck.find(".subckt " + subcircuit + " ");
    const auto end = deck.find(".ends " + subcircuit, begin);
    if (begin == std::string::npos || end == std::string::npos)
        throw std::runtime_error("no subcircuit " + subcircuit);
    std::istringstream lines(deck.substr(begin, end - begin));
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string name, from, to, value;
        if (words >> name >> from >> to >> value && name == element)
            return std::stod(value);
    }
    throw std::runtime_error("no element " + element + " in " + subcircuit);
}

}  // namespace

// DECK

// Hand check from the tech LEF's met1 at 0.14 um: 0.8929 ohm/um and 0.08474 fF/um. A 100 um wire in
// five sections has 17.857 ohm a section and 0.8474 fF at each end node.
TEST(StandinDeck, WiresCarryTheHiddenValues)
{
    const Kit kit;
    const std::string text = kit.deck(0).text;

    const double section_ohm = 0.8929 * 100 / 5;
    const double end_farad = 0.08474e-15 * 100 / 10;
    EXPECT_NEAR(element_value(text, "rosc_type1_outside", "rwire1_1") / (section_ohm * 0.60), 1.0, 2e-4);
    EXPECT_NEAR(element_value(text, "rosc_type1_outside", "cwire1_0") / (end_farad * 1.20), 1.0, 2e-4);
    EXPECT_NEAR(element_value(text, "rosc_type1_inside", "rwire1_1") / (section_ohm * 0.95), 1.0, 2e-4);
    EXPECT_NEAR(element_value(text, "rosc_type1_inside", "cwire1_0") / (end_farad * 1.03), 1.0, 2e-4);

    // Inner nodes hold twice the end share, at 30 times the length for type IV
    EXPECT_NEAR(element_value(text, "rosc_type4_outside", "cwire5_3") / (2 * 30 * end_farad * 1.20), 1.0, 2e-4);
    EXPECT_NEAR(element_value(text, "rosc_type4_outside", "rwire5_5") / (30 * section_ohm * 0.60), 1.0, 2e-4);
}

TEST(StandinDeck, SeedFollowsTheSample)
{
    const Kit kit;
    EXPECT_NE(kit.deck(0).text.find("\n.option seed=1000\n"), std::string::npos);
    EXPECT_NE(kit.deck(42).text.find("\n.option seed=1042\n"), std::string::npos);
    EXPECT_EQ(kit.deck(42).text.find("seed=1000"), std::string::npos);
    expect_error([&] { kit.deck(-1); }, {"sample -1", "negative"});
}

TEST(StandinDeck, MismatchSectionIsRead)
{
    const Kit kit;
    EXPECT_NE(kit.deck(0).text.find(".param MC_MM_SWITCH=1"), std::string::npos);
    EXPECT_NE(kit.deck(0, "tt").text.find(".param MC_MM_SWITCH=0"), std::string::npos);
    EXPECT_EQ(kit.deck(0, "tt").text.find("MC_MM_SWITCH=1"), std::string::npos);
}

TEST(StandinDeck, EachRunHasTheEngineStepAndItsOwnEnable)
{
    const Kit kit;
    const StandinDeck deck = kit.deck(5);
    ASSERT_EQ(deck.runs.size(), 3u);

    // The engine's own plan for the same element values
    const auto values = kit.type4.element_values(0.60, 1.20);
    const TransientPlan engine = transient_plan(estimate_period_s(kit.type4, kit.library, kit.models, values),
                                                kit.settings);
    EXPECT_EQ(deck.runs[2].name, "type4_outside");
    EXPECT_DOUBLE_EQ(deck.runs[2].plan.step_s, engine.step_s);
    EXPECT_DOUBLE_EQ(deck.runs[2].plan.stop_s, engine.estimate_s * 1.5 * 12);

    // Between one run's tran and the last run, its gain is 1 and every other is 0
    const std::string& text = deck.text;
    const auto block = text.find("* type4_outside\n");
    ASSERT_NE(block, std::string::npos);
    const std::string run = text.substr(block, text.find("destroy all", block) - block);
    EXPECT_NE(run.find("alter e_type4_outside gain = 1\n"), std::string::npos);
    EXPECT_NE(run.find("alter e_type1_outside gain = 0\n"), std::string::npos);
    EXPECT_NE(run.find("alter e_type1_inside gain = 0\n"), std::string::npos);
    EXPECT_NE(run.find("save v(p_type4_outside)\n"), std::string::npos);
    EXPECT_NE(run.find("tran " + deck.runs[2].plan.arguments + "\n"), std::string::npos);
    EXPECT_NE(run.find("meas tran type4_outside_period10 trig v(p_type4_outside) val=0.9 rise=10 "
                       "targ v(p_type4_outside) val=0.9 rise=11\n"),
              std::string::npos);
    EXPECT_EQ(run.find("period11"), std::string::npos);
}

TEST(StandinDeck, BadOscillatorsFail)
{
    const Kit kit;
    const std::vector<StandinOscillator> twice = {{1, "outside", 1.2, 0.6, &kit.type1},
                                                  {1, "outside", 1.2, 0.6, &kit.type1}};
    expect_error([&] { standin_deck(twice, kit.library, kit.models, kit.settings, root / "decks/standin.sp", 0, "tt"); },
                 {"type1_outside", "twice"});
    const std::vector<StandinOscillator> zero = {{1, "outside", 0.0, 0.6, &kit.type1}};
    expect_error([&] { standin_deck(zero, kit.library, kit.models, kit.settings, root / "decks/standin.sp", 0, "tt"); },
                 {"type1_outside", "positive"});
    expect_error([&] { standin_deck({}, kit.library, kit.models, kit.settings, root / "decks/standin.sp", 0, "tt"); },
                 {"at least one"});
    const std::vector<StandinOscillator> good = {{1, "outside", 1.2, 0.6, &kit.type1}};
    expect_error([&] { standin_deck(good, kit.library, kit.models, kit.settings, root / "decks/standin.sp", 0, "nokit"); },
                 {"no section nokit"});
}
