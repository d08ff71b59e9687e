#include "cli/project.h"

#include <algorithm>
#include <cstdlib>
#include <sstream>

#include <fmt/format.h>

#include "calib/periods.h"
#include "common/error.h"
#include "common/text.h"

namespace wirco::cli {

namespace {

std::filesystem::path kit_path(const char* relative)
{
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0')
        fail("PDK_ROOT is not set, so the kit's {} cannot be found", relative);
    return std::filesystem::path(root) / relative;
}

}  // namespace

std::filesystem::path Paths::netlist(int type) const
{
    return out() / "netlists" / fmt::format("rosc_type{}.sp", type);
}

std::filesystem::path Paths::case_netlist(int type) const
{
    return root / "tests/cases" / fmt::format("rosc_type{}.sp", type);
}

void Paths::fill_defaults()
{
    // Absolute paths, so that a worker started with them builds the very same deck.
    root = std::filesystem::absolute(root).lexically_normal();
    if (lef.empty())
        lef = kit_path("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef");
    if (models.empty())
        models = kit_path("sky130A/libs.tech/combined/sky130.lib.spice");
    if (out_folder.empty())
        out_folder = root / "build/wirco";
    lef = std::filesystem::absolute(lef).lexically_normal();
    models = std::filesystem::absolute(models).lexically_normal();
    if (corners.is_relative())
        corners = root / corners;
    out_folder = std::filesystem::absolute(out_folder).lexically_normal();
}

std::vector<int> parse_types(const std::string& list)
{
    std::vector<int> types;
    std::stringstream stream(list);
    for (std::string item; std::getline(stream, item, ',');) {
        const auto type = calib::parse_type_numeral(item);
        if (!type)
            fail("'{}' is not an oscillator type (I to IV)", item);
        if (std::find(types.begin(), types.end(), *type) != types.end())
            fail("oscillator type {} is named twice", item);
        types.push_back(*type);
    }
    if (types.empty())
        fail("no oscillator type is named");
    return types;
}

spice::CellLibrary extracted_cells(const Paths& paths)
{
    const auto extracted = paths.root / "build/extracted";
    return spice::CellLibrary::read(
        {extracted / "sky130_fd_sc_hd__nand2_4.spice", extracted / "sky130_fd_sc_hd__inv_4.spice"});
}

std::filesystem::path bench_folder(const std::filesystem::path& given, const std::filesystem::path& written)
{
    std::filesystem::path folder = given;
    if (folder.empty()) {
        const char* variable = std::getenv("SIGNOFF_DIR");
        if (variable == nullptr || *variable == '\0')
            fail("the bench needs --work or SIGNOFF_DIR for a folder of its own");
        folder = variable;
    }
    folder = std::filesystem::absolute(folder).lexically_normal();

    const auto lies_within = [](const std::filesystem::path& path, const std::filesystem::path& outer) {
        const auto relative =
            std::filesystem::weakly_canonical(path).lexically_relative(std::filesystem::weakly_canonical(outer));
        return !relative.empty() && *relative.begin() != "..";
    };
    if (lies_within(folder, written) || lies_within(written, folder))
        fail("the bench's folder {} and the written folder {} overlap, and the bench only reads the written one",
             folder.string(), written.string());
    return folder;
}

std::filesystem::path kit_tt_liberty()
{
    return kit_path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
}

// PROJECT

Project::Project(Paths paths, const std::vector<int>& types, std::string run_name)
    : paths_(std::move(paths)), types_(types), run_name_(std::move(run_name)), lef_(tech::TechLef::read(paths_.lef))
{
    library_ = extracted_cells(paths_);
    stage_models_ = spice::StageModels::read(paths_.root / "decks/stage_estimate.toml");

    std::filesystem::create_directories(paths_.out() / "netlists");
    for (int type : types_) {
        oscillators_.push_back(spice::Oscillator::read(paths_.case_netlist(type), lef_));
        const std::string text = oscillators_.back().netlist(library_);
        const auto path = paths_.netlist(type);
        if (!std::filesystem::exists(path) || read_text(path) != text)
            write_text(path, text);
    }
}

const spice::Oscillator& Project::oscillator(int type) const
{
    const auto at = std::find(types_.begin(), types_.end(), type);
    if (at == types_.end())
        fail("oscillator type {} is not loaded", calib::type_numeral(type));
    return oscillators_[static_cast<std::size_t>(at - types_.begin())];
}

spice::Engine& Project::engine()
{
    if (!engine_) {
        spice::EngineSettings settings;
        settings.deck_template = paths_.root / "decks/engine.sp";
        settings.models = paths_.models;
        settings.run_folder = paths_.out() / "runs" / run_name_;
        settings.cache_folder = paths_.out() / "cache";
        engine_ = std::make_unique<spice::Engine>(settings, library_, stage_models_);
    }
    return *engine_;
}

spice::Engine& Project::select(int type)
{
    engine().select(oscillator(type), paths_.netlist(type));
    return engine();
}

}  // namespace wirco::cli
