#pragma once

#include <filesystem>
#include <string>

#include "kit_support.h"
#include "support.h"

#include "spice/engine.h"
#include "spice/oscillator.h"
#include "tech/lef.h"

namespace wirco::testing {

// The kit's LEF and models, the extracted cells and the period estimate's stage models
struct SpiceKit {
    std::filesystem::path root = WIRCO_SOURCE_DIR;
    tech::TechLef lef = tech::TechLef::read(kit_file("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"));
    spice::CellLibrary library = spice::CellLibrary::read(
        {root / "build/extracted/sky130_fd_sc_hd__nand2_4.spice", root / "build/extracted/sky130_fd_sc_hd__inv_4.spice"});
    spice::StageModels models = spice::StageModels::read(root / "decks/stage_estimate.toml");
    spice::EngineSettings settings;

    SpiceKit() { settings.models = kit_file("sky130A/libs.tech/combined/sky130.lib.spice"); }

    spice::Oscillator oscillator(int type) const
    {
        return spice::Oscillator::read(root / "tests/cases/sky130hd/met1" / ("rosc_type" + std::to_string(type) + ".sp"), lef, sky130_kit().pin_layer);
    }
};

}  // namespace wirco::testing
