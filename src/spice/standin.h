#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "spice/batch_periods.h"
#include "spice/engine.h"
#include "spice/oscillator.h"

namespace wirco::spice {

// One oscillator of a stand-in deck, with the hidden point's wire values written into its elements.
struct StandinOscillator {
    int type = 0;
    std::string point;  // name of the hidden point
    double c_scale = 0.0;
    double r_scale = 0.0;
    const Oscillator* oscillator = nullptr;

    std::string name() const;  // type1_outside
};

// Oscillators that share one tran, at the smallest member step and to the longest member stop
struct StandinGroup {
    int number = 0;                    // from 1, in deck order
    std::vector<std::size_t> members;  // indices into the deck's runs, ascending
    TransientPlan plan;
};

struct StandinDeck {
    std::string text;
    std::vector<BatchRun> runs;  // in oscillator order, each with its group's tran
    std::vector<StandinGroup> groups;
};

enum class StandinGrouping {
    by_step,   // step_groups at standin_step_ratio
    one_each,  // one tran per oscillator, for cost comparisons
};

inline constexpr int standin_seed_base = 1000;  // sample n runs with seed 1000 + n
inline constexpr double standin_step_ratio = 0.8;  // no member runs finer than this times its own step

// Groups of steps, as indices into steps. Each group begins with the smallest step left and takes every step s
// for which that smallest step is at least ratio times s. Groups come in the order of their smallest step, and
// the indices of a group ascend.
std::vector<std::vector<std::size_t>> step_groups(const std::vector<double>& steps, double ratio);

// The deck of one sample. The engine's step rule gives each oscillator its own step from the period estimate
// of its own element values, and its stop time is batch_plan's. A member never runs at a step coarser than
// its own or finer than standin_step_ratio times it.
StandinDeck standin_deck(const std::vector<StandinOscillator>& oscillators, const CellLibrary& library,
                         const StageModels& models, const EngineSettings& settings,
                         const std::filesystem::path& deck_template, int sample, const std::string& section,
                         StandinGrouping grouping = StandinGrouping::by_step);

// The rule above in words, for the comment lines of samples.csv
std::string standin_grouping_rule();

}  // namespace wirco::spice
