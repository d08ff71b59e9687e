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

struct StandinDeck {
    std::string text;
    std::vector<BatchRun> runs;  // in deck order
};

inline constexpr int standin_seed_base = 1000;  // sample n runs with seed 1000 + n

// The deck of one sample. The engine's step rule sets each run's step from the period estimate of its
// own element values. The stop time is batch_plan's.
StandinDeck standin_deck(const std::vector<StandinOscillator>& oscillators, const CellLibrary& library,
                         const StageModels& models, const EngineSettings& settings,
                         const std::filesystem::path& deck_template, int sample, const std::string& section);

}  // namespace wirco::spice
