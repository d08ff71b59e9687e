#include "cli/inputs.h"

#include <algorithm>
#include <cstdlib>
#include <optional>
#include <regex>

#include <fmt/format.h>

#include "calib/periods.h"
#include "common/error.h"
#include "common/text.h"
#include "spice/includes.h"
#include "spice/library.h"
#include "spice/sha256.h"

namespace wirco::cli {

namespace fs = std::filesystem;

namespace {

fs::path canonical_or_same(const fs::path& path)
{
    std::error_code error;
    const fs::path canonical = fs::weakly_canonical(path, error);
    return error ? path : canonical;
}

}  // namespace

std::string ngspice_release(const std::string& version)
{
    static const std::regex release{R"(ngspice-[0-9][0-9A-Za-z.+]*)"};
    std::smatch match;
    if (!std::regex_search(version, match, release))
        fail("the ngspice version '{}' names no release (ngspice-N)", version);
    return match.str();
}

std::string input_name(const fs::path& path, const fs::path& root)
{
    const char* variable = std::getenv("PDK_ROOT");
    const fs::path kit = variable != nullptr && *variable != '\0' ? fs::absolute(variable).lexically_normal() : fs::path();
    const fs::path given = fs::absolute(path).lexically_normal();

    // As given first, so that a clone of links is named by its own paths
    for (const bool resolved : {false, true}) {
        const fs::path file = resolved ? canonical_or_same(given) : given;
        const fs::path project = resolved ? canonical_or_same(root) : root;
        const fs::path kit_folder = resolved && !kit.empty() ? canonical_or_same(kit) : kit;
        if (const auto relative = path_within(file, project))
            return relative->generic_string();
        if (const auto relative = path_within(file, kit_folder))
            return "$PDK_ROOT/" + relative->generic_string();
    }
    return given.generic_string();
}

calib::InputFile input_file(const std::string& role, const fs::path& path, const fs::path& root)
{
    return {role, input_name(path, root), spice::sha256_hex(read_text(path))};
}

calib::Provenance run_provenance(Project& project)
{
    const Paths& paths = project.paths();
    spice::Engine& engine = project.engine();
    const spice::EngineSettings& settings = engine.settings();

    calib::Provenance provenance;
    provenance.models_section = settings.section;
    provenance.ngspice = ngspice_release(engine.session().version());
    provenance.supply_v = settings.supply_v;
    provenance.temperature_c = settings.temperature_c;
    provenance.pin_layer = paths.kit.pin_layer;

    // FILES
    std::vector<calib::InputFile>& files = provenance.files;
    files.push_back(input_file("kit descriptor", paths.kit_file, paths.root));
    files.push_back(input_file("typical Liberty, for supply and temperature", paths.kit.liberty, paths.root));
    files.push_back(input_file("corner spec", paths.corners, paths.root));
    files.push_back(input_file("tech LEF", paths.lef, paths.root));
    files.push_back(input_file("device models", paths.models, paths.root));
    for (const spice::IncludedFile& file : spice::section_files(paths.models, settings.section))
        files.push_back({fmt::format("included by section {}", settings.section), input_name(file.path, paths.root),
                         file.sha256});
    files.push_back(input_file("engine deck", settings.deck_template, paths.root));
    files.push_back(input_file("stage estimates", paths.root / "decks/stage_estimate.toml", paths.root));
    for (int type : project.types())
        files.push_back(input_file(fmt::format("oscillator type {}", calib::type_numeral(type)),
                                   paths.case_netlist(type), paths.root));
    for (const fs::path& cell : extracted_cell_files(paths))
        files.push_back(input_file("extracted cell", cell, paths.root));

    // LAYER
    for (int type : project.types()) {
        const spice::Oscillator& oscillator = project.oscillator(type);
        for (const spice::StageWire& wire : oscillator.wires) {
            if (!provenance.layer.empty() && wire.layer != provenance.layer)
                fail("{}: stage {} runs on {}, while the other stage wires run on {}, and the scale factors apply "
                     "to one layer",
                     oscillator.source.string(), wire.stage, wire.layer, provenance.layer);
            provenance.layer = wire.layer;
            provenance.via_cuts = wire.via_cuts;
            provenance.via_ohm = wire.via_ohm;

            auto width = std::find_if(provenance.widths.begin(), provenance.widths.end(),
                                      [&](const calib::WidthValues& values) { return values.width_um == wire.width_um; });
            if (width == provenance.widths.end()) {
                const tech::WireRc rc = project.lef().wire(wire.layer, wire.width_um);
                provenance.widths.push_back({wire.width_um, rc.ohm_per_um, rc.ff_per_um, {}});
                width = provenance.widths.end() - 1;
            }
            if (std::find(width->types.begin(), width->types.end(), type) == width->types.end())
                width->types.push_back(type);
        }
    }
    if (provenance.layer.empty())
        fail("no stage wire is loaded, so the scale factors apply to no layer");
    std::sort(provenance.widths.begin(), provenance.widths.end(),
              [](const calib::WidthValues& first, const calib::WidthValues& second) {
                  return first.width_um < second.width_um;
              });
    return provenance;
}

}  // namespace wirco::cli
