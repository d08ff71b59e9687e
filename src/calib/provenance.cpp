#include "calib/provenance.h"

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "calib/periods.h"

namespace wirco::calib {

namespace {

std::string type_list(const std::vector<int>& types)
{
    std::vector<std::string> numerals;
    for (int type : types)
        numerals.push_back(type_numeral(type));
    return fmt::format("{}", fmt::join(numerals, ", "));
}

std::string run_conditions(const Provenance& provenance)
{
    return fmt::format("{} on section {} of the device models, at {:g} V and {:g} C", provenance.ngspice,
                       provenance.models_section, provenance.supply_v, provenance.temperature_c);
}

std::string stack_sentence(const Provenance& provenance)
{
    if (provenance.via_cuts.empty())
        return fmt::format("The stage wires run on the cells' pin layer {}, so they have no via stack.",
                           provenance.pin_layer);
    return fmt::format("Each stage wire climbs from the cells' pin layer {} through {} at both ends, {:.6g} ohm a "
                       "stack from the tech LEF's cut resistances, which the scale factors leave at nominal.",
                       provenance.pin_layer, fmt::join(provenance.via_cuts, ", "), provenance.via_ohm);
}

}  // namespace

nlohmann::json provenance_json(const Provenance& provenance)
{
    nlohmann::json files = nlohmann::json::array();
    for (const InputFile& file : provenance.files)
        files.push_back({{"role", file.role}, {"path", file.path}, {"sha256", file.sha256}});

    nlohmann::json widths = nlohmann::json::array();
    for (const WidthValues& width : provenance.widths) {
        nlohmann::json types = nlohmann::json::array();
        for (int type : width.types)
            types.push_back(type_numeral(type));
        widths.push_back({{"width_um", width.width_um},
                          {"r_ohm_per_um", width.ohm_per_um},
                          {"c_ff_per_um", width.ff_per_um},
                          {"types", types}});
    }

    return {{"layer", provenance.layer},
            {"nominal_per_um", widths},
            {"via_stack", {{"pin_layer", provenance.pin_layer}, {"cuts", provenance.via_cuts},
                           {"ohm_per_end", provenance.via_ohm}}},
            {"ngspice", provenance.ngspice},
            {"models_section", provenance.models_section},
            {"supply_v", provenance.supply_v},
            {"temperature_c", provenance.temperature_c},
            {"files", files}};
}

std::string provenance_markdown(const Provenance& provenance)
{
    std::string text = "\n## Inputs\n\n";
    text += fmt::format("The scale factors apply to {}. They multiply the layer's nominal values from the tech LEF at "
                        "each oscillator width:\n\n",
                        provenance.layer);
    text += "| Width | R | C | Types |\n|---|---|---|---|\n";
    for (const WidthValues& width : provenance.widths)
        text += fmt::format("| {:g} um | {:.6g} ohm/um | {:.6g} fF/um | {} |\n", width.width_um, width.ohm_per_um,
                            width.ff_per_um, type_list(width.types));
    text += "\n" + stack_sentence(provenance) + "\n";

    text += fmt::format("\nThe oscillators were simulated with {}. Project files are named relative to the project "
                        "root and kit files under `$PDK_ROOT`.\n\n",
                        run_conditions(provenance));
    text += "| Input | File | SHA-256 |\n|---|---|---|\n";
    for (const InputFile& file : provenance.files)
        text += fmt::format("| {} | `{}` | `{}` |\n", file.role, file.path, file.sha256);
    return text;
}

std::vector<std::string> provenance_lines(const Provenance& provenance)
{
    std::vector<std::string> lines;
    lines.push_back(fmt::format("The scale factors apply to {}, whose nominal values from the tech LEF are:",
                                provenance.layer));
    for (const WidthValues& width : provenance.widths)
        lines.push_back(fmt::format("  {:g} um: {:.6g} ohm/um, {:.6g} fF/um (type{} {})", width.width_um,
                                    width.ohm_per_um, width.ff_per_um, width.types.size() == 1 ? "" : "s",
                                    type_list(width.types)));
    lines.push_back(stack_sentence(provenance));
    lines.push_back(fmt::format("Simulated with {}.", run_conditions(provenance)));
    lines.push_back("Inputs (path, SHA-256):");
    for (const InputFile& file : provenance.files)
        lines.push_back(fmt::format("  {}: {} {}", file.role, file.path, file.sha256));
    return lines;
}

}  // namespace wirco::calib
