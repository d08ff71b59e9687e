#include "spice/standin.h"

#include <fmt/format.h>

#include "common/error.h"
#include "common/text.h"
#include "spice/library.h"

namespace wirco::spice {

std::string StandinOscillator::name() const
{
    return fmt::format("type{}_{}", type, point);
}

// DECK

StandinDeck standin_deck(const std::vector<StandinOscillator>& oscillators, const CellLibrary& library,
                         const StageModels& models, const EngineSettings& settings,
                         const std::filesystem::path& deck_template, int sample, const std::string& section)
{
    if (oscillators.empty())
        fail("a stand-in deck needs at least one oscillator");
    if (sample < 0)
        fail("stand-in sample {} is negative", sample);

    StandinDeck deck;
    std::string circuit;
    for (const StandinOscillator& entry : oscillators) {
        if (entry.oscillator == nullptr)
            fail("stand-in oscillator {} has no netlist", entry.name());
        if (!(entry.c_scale > 0) || !(entry.r_scale > 0))
            fail("stand-in oscillator {} needs positive scales", entry.name());
        const std::string name = entry.name();
        for (const BatchRun& run : deck.runs)
            if (run.name == name)
                fail("stand-in oscillator {} is given twice", name);

        const std::vector<double> values = entry.oscillator->element_values(entry.r_scale, entry.c_scale);
        const TransientPlan plan = batch_plan(estimate_period_s(*entry.oscillator, library, models, values), settings);
        deck.runs.push_back({name, plan});

        circuit += fmt::format("* TYPE {} AT {} (C {:g}, R {:g})\n", entry.type, entry.point, entry.c_scale,
                               entry.r_scale);
        circuit += entry.oscillator->subcircuit("rosc_" + name, library, entry.r_scale, entry.c_scale);
        circuit += fmt::format("e_{0} en_{0} 0 en 0 0\n", name);
        circuit += fmt::format("x_{0} en_{0} p_{0} vdd 0 rosc_{0}\n\n", name);
    }

    std::string cells;
    for (const auto& file : library.files)
        cells += fmt::format(".include \"{}\"\n", std::filesystem::absolute(file).lexically_normal().string());

    std::string runs;
    const double threshold = settings.meter.threshold_v;
    for (const BatchRun& run : deck.runs) {
        runs += fmt::format("* {}\n", run.name);
        for (const BatchRun& other : deck.runs)
            runs += fmt::format("alter e_{} gain = {}\n", other.name, other.name == run.name ? 1 : 0);
        runs += fmt::format("save v(p_{})\n", run.name);
        runs += fmt::format("tran {}\n", run.plan.arguments);
        for (int period = 1; period <= batch_periods; ++period)
            runs += period_measure(run.name, period, fmt::format("v(p_{})", run.name), threshold) + "\n";
        runs += "destroy all\ndelete all\n\n";
    }

    std::string text = read_text(deck_template);
    text = replace_all(text, "@SAMPLE@", std::to_string(sample));
    text = replace_all(text, "@SECTION@", section);
    text = replace_all(text, "@SEED@", std::to_string(standin_seed_base + sample));
    text = replace_all(text, "@MODELS@\n", library_section(settings.models, section));
    text = replace_all(text, "@OSCILLATORS@\n", circuit);
    text = replace_all(text, "@CELLS@\n", cells);
    text = replace_all(text, "@RUNS@\n", runs);
    if (text.find('@') != std::string::npos)
        fail("{}: a placeholder was left unfilled", deck_template.string());
    deck.text = std::move(text);
    return deck;
}

}  // namespace wirco::spice
