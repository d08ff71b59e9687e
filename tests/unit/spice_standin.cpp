#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include <gtest/gtest.h>

#include "spice_kit.h"
#include "support.h"

#include "common/text.h"
#include "spice/standin.h"

using namespace wirco;
using namespace wirco::spice;
using wirco::testing::expect_error;
using wirco::testing::TemporaryFolder;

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

// GROUPS

// The smallest step of a group is at least 0.8 times each member's own step.
TEST(StepGroups, RatioBoundInBothOrders)
{
    using Groups = std::vector<std::vector<std::size_t>>;
    EXPECT_EQ(step_groups({1.0e-12, 1.25e-12}, 0.8), (Groups{{0, 1}}));
    EXPECT_EQ(step_groups({1.25e-12, 1.0e-12}, 0.8), (Groups{{0, 1}}));
    EXPECT_EQ(step_groups({1.0e-12, 1.0e-12}, 0.8), (Groups{{0, 1}}));

    // 0.79 times the member's step
    const double past = 1.0e-12 / 0.79;
    EXPECT_EQ(step_groups({1.0e-12, past}, 0.8), (Groups{{0}, {1}}));
    EXPECT_EQ(step_groups({past, 1.0e-12}, 0.8), (Groups{{1}, {0}}));

    // A group begins at the smallest step left, so 1.3 starts the next one.
    EXPECT_EQ(step_groups({1.3e-12, 1.0e-12, 1.2e-12, 1.5e-12}, 0.8), (Groups{{1, 2}, {0, 3}}));
    EXPECT_EQ(step_groups({}, 0.8), Groups{});
}

TEST(StepGroups, BadStepsOrRatioFail)
{
    expect_error([] { step_groups({1e-12, 0.0}, 0.8); }, {"step 2", "not a positive time"});
    expect_error([] { step_groups({std::nan(""), 1e-12}, 0.8); }, {"step 1"});
    expect_error([] { step_groups({1e-12, -1e-12}, 0.8); }, {"step 2"});
    expect_error([] { step_groups({1e-12}, 0.0); }, {"ratio"});
    expect_error([] { step_groups({1e-12}, 1.25); }, {"ratio"});
}

// DECK CONTROL BLOCK

namespace {

struct GroupBlock {
    std::set<std::string> enabled;
    std::set<std::string> saved;
    std::set<std::string> measured;
    std::vector<std::string> trans;
};

std::set<std::string> words_after(const std::string& line, const std::string& prefix)
{
    std::set<std::string> names;
    std::istringstream words(line.substr(prefix.size()));
    for (std::string word; words >> word;)
        names.insert(word);
    return names;
}

// The lines between "* GROUP N:" and the next group, read back from the deck text
std::map<int, GroupBlock> group_blocks(const std::string& text)
{
    std::map<int, GroupBlock> blocks;
    GroupBlock* block = nullptr;
    std::istringstream lines(text.substr(text.find("\n.control\n")));
    const std::regex gain(R"(^alter e_(\S+) gain = ([01])$)");
    const std::regex measure(R"(^meas tran (\S+)_period([0-9]+) trig v\(p_(\S+)\) .* targ v\(p_(\S+)\) .*$)");
    for (std::string line; std::getline(lines, line);) {
        std::smatch match;
        if (line.starts_with("* GROUP ")) {
            block = &blocks[std::stoi(line.substr(8))];
        } else if (block == nullptr) {
            continue;
        } else if (std::regex_match(line, match, gain)) {
            if (match[2] == "1")
                block->enabled.insert(match[1]);
        } else if (line.starts_with("save ")) {
            for (const std::string& vector : words_after(line, "save "))
                block->saved.insert(vector.substr(4, vector.size() - 5));  // v(p_NAME)
        } else if (line.starts_with("tran ")) {
            block->trans.push_back(line.substr(5));
        } else if (std::regex_match(line, match, measure)) {
            EXPECT_EQ(match[1], match[3]) << line;
            EXPECT_EQ(match[1], match[4]) << line;
            block->measured.insert(match[1]);
        }
    }
    return blocks;
}

std::vector<StandinOscillator> all_eight(const std::map<int, Oscillator>& types)
{
    std::vector<StandinOscillator> oscillators;
    for (const auto& [type, oscillator] : types) {
        oscillators.push_back({type, "outside", 1.20, 0.60, &oscillator});
        oscillators.push_back({type, "inside", 1.03, 0.95, &oscillator});
    }
    return oscillators;
}

}  // namespace

// R16: each group's tran runs at its smallest member step to its longest member stop, and enables, saves and
// measures exactly its members.
TEST(StandinDeck, EachGroupRunsAtItsSmallestStepToItsLongestStop)
{
    const Kit kit;
    std::map<int, Oscillator> types;
    for (int type = 1; type <= 4; ++type)
        types.emplace(type, kit.oscillator(type));
    const auto oscillators = all_eight(types);
    const StandinDeck deck = standin_deck(oscillators, kit.library, kit.models, kit.settings,
                                          root / "decks/standin.sp", 3, "tt_mm");
    ASSERT_EQ(deck.runs.size(), 8u);

    // The engine's own plan of every oscillator
    std::vector<TransientPlan> own;
    for (const StandinOscillator& entry : oscillators) {
        const auto values = entry.oscillator->element_values(entry.r_scale, entry.c_scale);
        own.push_back(batch_plan(estimate_period_s(*entry.oscillator, kit.library, kit.models, values), kit.settings));
    }

    // Types I, II with III, and IV on this kit
    ASSERT_EQ(deck.groups.size(), 3u);
    EXPECT_EQ(deck.groups[0].members, (std::vector<std::size_t>{0, 1}));
    EXPECT_EQ(deck.groups[1].members, (std::vector<std::size_t>{2, 3, 4, 5}));
    EXPECT_EQ(deck.groups[2].members, (std::vector<std::size_t>{6, 7}));

    const std::map<int, GroupBlock> blocks = group_blocks(deck.text);
    ASSERT_EQ(blocks.size(), deck.groups.size());
    std::set<std::size_t> placed;
    for (const StandinGroup& group : deck.groups) {
        double smallest = own[group.members.front()].step_s;
        double longest = 0.0;
        std::set<std::string> names;
        for (std::size_t index : group.members) {
            smallest = std::min(smallest, own[index].step_s);
            longest = std::max(longest, own[index].stop_s);
            names.insert(deck.runs[index].name);
            EXPECT_TRUE(placed.insert(index).second) << deck.runs[index].name;
        }
        EXPECT_DOUBLE_EQ(group.plan.step_s, smallest) << group.number;
        EXPECT_DOUBLE_EQ(group.plan.stop_s, longest) << group.number;

        const GroupBlock& block = blocks.at(group.number);
        EXPECT_EQ(block.enabled, names) << group.number;
        EXPECT_EQ(block.saved, names) << group.number;
        EXPECT_EQ(block.measured, names) << group.number;
        EXPECT_EQ(block.trans, std::vector<std::string>{tran_arguments(smallest, longest)}) << group.number;

        // Each member carries the step that ran, never coarser than its own or finer than 0.8 times it
        for (std::size_t index : group.members) {
            const BatchRun& run = deck.runs[index];
            EXPECT_EQ(run.group, group.number) << run.name;
            EXPECT_DOUBLE_EQ(run.plan.step_s, smallest) << run.name;
            EXPECT_DOUBLE_EQ(run.plan.estimate_s, own[index].estimate_s) << run.name;
            EXPECT_LE(run.plan.step_s, own[index].step_s) << run.name;
            EXPECT_GE(run.plan.step_s, 0.8 * own[index].step_s) << run.name;
        }
    }
    EXPECT_EQ(placed.size(), oscillators.size());

    // Type II at the outside point runs finer than its own step, so the grouping is not by type name.
    EXPECT_LT(deck.runs[2].plan.step_s, own[2].step_s);
    EXPECT_NE(deck.text.find("\n.control\nversion\n"), std::string::npos);
}

TEST(StandinDeck, UngroupedRunsEachOscillatorAtItsOwnStep)
{
    const Kit kit;
    const StandinDeck grouped = kit.deck(5);
    const std::vector<StandinOscillator> oscillators = {
        {1, "outside", 1.20, 0.60, &kit.type1},
        {1, "inside", 1.03, 0.95, &kit.type1},
        {4, "outside", 1.20, 0.60, &kit.type4},
    };
    const StandinDeck deck = standin_deck(oscillators, kit.library, kit.models, kit.settings,
                                          root / "decks/standin.sp", 5, "tt_mm", StandinGrouping::one_each);
    ASSERT_EQ(deck.groups.size(), 3u);
    ASSERT_EQ(grouped.groups.size(), 2u);
    const std::map<int, GroupBlock> blocks = group_blocks(deck.text);
    for (std::size_t index = 0; index < deck.runs.size(); ++index) {
        const BatchRun& run = deck.runs[index];
        const auto values = oscillators[index].oscillator->element_values(oscillators[index].r_scale,
                                                                          oscillators[index].c_scale);
        const TransientPlan own = batch_plan(
            estimate_period_s(*oscillators[index].oscillator, kit.library, kit.models, values), kit.settings);
        EXPECT_EQ(run.group, static_cast<int>(index) + 1);
        EXPECT_EQ(run.plan.arguments, own.arguments) << run.name;
        EXPECT_EQ(blocks.at(run.group).enabled, std::set<std::string>{run.name});
        EXPECT_EQ(blocks.at(run.group).saved, std::set<std::string>{run.name});
    }

    // Type IV alone is a group of its own either way, with the engine's step and batch_plan's stop.
    const auto values = kit.type4.element_values(0.60, 1.20);
    const TransientPlan engine = transient_plan(estimate_period_s(kit.type4, kit.library, kit.models, values),
                                                kit.settings);
    EXPECT_DOUBLE_EQ(grouped.runs[2].plan.step_s, engine.step_s);
    EXPECT_DOUBLE_EQ(grouped.runs[2].plan.stop_s, engine.estimate_s * 1.5 * 12);
    EXPECT_NE(grouped.text.find("meas tran type4_outside_period10 trig v(p_type4_outside) val=0.9 rise=10 "
                                "targ v(p_type4_outside) val=0.9 rise=11\n"),
              std::string::npos);
    EXPECT_EQ(grouped.text.find("period11"), std::string::npos);
}

// A tran that fails leaves every member of its group without periods, and the message names each of them.
TEST(StandinDeck, FailedGroupTranNamesEveryMember)
{
    const Kit kit;
    StandinDeck deck = kit.deck(0, "tt");
    ASSERT_EQ(deck.groups.size(), 2u);
    const std::string tran = "tran " + deck.groups[0].plan.arguments + "\n";
    const std::string broken = "tran " + tran_arguments(deck.groups[0].plan.step_s, -1e-9) + "\n";
    ASSERT_NE(deck.text.find(tran), std::string::npos);
    deck.text = replace_all(deck.text, tran, broken);
    deck.text = replace_all(deck.text, "tran " + deck.groups[1].plan.arguments + "\n",
                            "tran " + tran_arguments(deck.groups[1].plan.step_s, 1e-9) + "\n");

    TemporaryFolder folder{"wirco_standin_group"};
    folder.write("sample.sp", deck.text);
    folder.write(".spiceinit", "set num_threads=1\n");
    const std::string command = "cd " + folder.path().string() + " && ngspice -b sample.sp > sample.log 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0);
    const std::filesystem::path log = folder.path() / "sample.log";
    try {
        read_batch_periods(read_text(log), log.string(), deck.runs, kit.settings.meter);
        ADD_FAILURE() << "a failed tran gave periods";
    } catch (const std::exception& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("group 1 failed"), std::string::npos) << message;
        EXPECT_NE(message.find("type1_outside"), std::string::npos) << message;
        EXPECT_NE(message.find("type1_inside"), std::string::npos) << message;
        EXPECT_NE(message.find("TSTOP"), std::string::npos) << message;
        EXPECT_NE(message.find("group 2 failed"), std::string::npos) << message;
        EXPECT_NE(message.find("type4_outside"), std::string::npos) << message;
    }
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
