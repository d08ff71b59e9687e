#pragma once

#include <filesystem>
#include <string>

#include "spice/batch_periods.h"
#include "spice/engine.h"
#include "spice/oscillator.h"

namespace wirco::spice {

struct DirectDeck {
    std::string text;
    BatchRun run;
};

// A plain batch deck of the oscillator as given, every wire element written with its nominal value, at the
// settings' model section. The step follows the engine's rule for these element values, and the periods are
// measured by .meas for read_batch_periods.
DirectDeck direct_deck(const Oscillator& oscillator, const CellLibrary& library, const StageModels& models,
                       const EngineSettings& settings, const std::filesystem::path& deck_template);

// The lines of a .spiceinit that holds the engine session's settings
std::string batch_spiceinit();

}  // namespace wirco::spice
