#pragma once

#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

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

struct StandinRun {
    std::string name;
    TransientPlan plan;
};

struct StandinDeck {
    std::string text;
    std::vector<StandinRun> runs;  // in deck order
};

struct StandinPeriod {
    std::string name;
    double period_s = 0.0;
    double spread_ppm = 0.0;
    int cycles = 0;
    double step_s = 0.0;
};

inline constexpr int standin_seed_base = 1000;  // sample n runs with seed 1000 + n
inline constexpr int standin_periods = 10;       // measured by .meas per run, start-up included
inline constexpr double standin_stop_allowance = 1.5;  // the Elmore estimate runs up to 40 % short

// The deck of one sample. The engine's step rule sets each run's step from the period estimate of its
// own element values. The stop time covers standin_periods plus two at 1.5 times the estimate.
StandinDeck standin_deck(const std::vector<StandinOscillator>& oscillators, const CellLibrary& library,
                         const StageModels& models, const EngineSettings& settings,
                         const std::filesystem::path& deck_template, int sample, const std::string& section);

// Reads every run's periods from the batch log and passes them through the engine's meter. A line
// that reports an error or a failed measure, and a period that is missing or given twice, fail.
std::vector<StandinPeriod> read_standin_log(std::string_view log, const std::string& source,
                                            const std::vector<StandinRun>& runs, const MeterSettings& meter);

}  // namespace wirco::spice
