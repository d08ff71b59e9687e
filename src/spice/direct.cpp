#include "spice/direct.h"

#include <fmt/format.h>

#include "common/error.h"
#include "common/text.h"
#include "spice/library.h"
#include "spice/session.h"

namespace wirco::spice {

DirectDeck direct_deck(const Oscillator& oscillator, const CellLibrary& library, const StageModels& models,
                       const EngineSettings& settings, const std::filesystem::path& deck_template)
{
    const std::vector<double> values = oscillator.element_values(1.0, 1.0);
    const BatchRun run{"direct", batch_plan(estimate_period_s(oscillator, library, models, values), settings)};

    std::string cells;
    for (const auto& file : library.files)
        cells += fmt::format(".include \"{}\"\n", std::filesystem::absolute(file).lexically_normal().string());

    std::string measures;
    for (int period = 1; period <= batch_periods; ++period)
        measures += "." + period_measure(run.name, period, fmt::format("v({})", Engine::probe),
                                         settings.meter.threshold_v) + "\n";

    std::string text = read_text(deck_template);
    text = replace_all(text, "@CELL@", oscillator.name);
    text = replace_all(text, "@SUPPLY@", fmt::format("{:g}", settings.supply_v));
    text = replace_all(text, "@TEMP@", fmt::format("{:g}", settings.temperature_c));
    text = replace_all(text, "@SECTION@", settings.section);
    text = replace_all(text, "@MODELS@\n", library_section(settings.models, settings.section));
    text = replace_all(text, "@CELLS@\n", cells);
    text = replace_all(text, "@SUBCIRCUIT@\n", oscillator.subcircuit(oscillator.name, library, 1.0, 1.0));
    text = replace_all(text, "@TRAN@", run.plan.arguments);
    text = replace_all(text, "@MEASURES@\n", measures);
    if (text.find('@') != std::string::npos)
        fail("{}: a placeholder was left unfilled", deck_template.string());
    return {text, run};
}

std::string batch_spiceinit()
{
    std::string text;
    for (const char* setting : session_settings)
        text += std::string(setting) + "\n";
    return text;
}

}  // namespace wirco::spice
