#include "spice/standin.h"

#include <map>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"
#include "common/text.h"
#include "spice/library.h"

namespace wirco::spice {

namespace {

std::string period_name(const std::string& run, int period)
{
    return fmt::format("{}_period{}", run, period);
}

}  // namespace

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
        for (const StandinRun& run : deck.runs)
            if (run.name == name)
                fail("stand-in oscillator {} is given twice", name);

        const std::vector<double> values = entry.oscillator->element_values(entry.r_scale, entry.c_scale);
        TransientPlan plan = transient_plan(estimate_period_s(*entry.oscillator, library, models, values), settings);
        plan.stop_s = plan.estimate_s * standin_stop_allowance * (standin_periods + 2);
        plan.arguments = fmt::format("{:.6g} {:.6g} 0 {:.6g}", plan.step_s, plan.stop_s, plan.step_s);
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
    for (const StandinRun& run : deck.runs) {
        runs += fmt::format("* {}\n", run.name);
        for (const StandinRun& other : deck.runs)
            runs += fmt::format("alter e_{} gain = {}\n", other.name, other.name == run.name ? 1 : 0);
        runs += fmt::format("save v(p_{})\n", run.name);
        runs += fmt::format("tran {}\n", run.plan.arguments);
        for (int period = 1; period <= standin_periods; ++period)
            runs += fmt::format("meas tran {0} trig v(p_{1}) val={2:g} rise={3} targ v(p_{1}) val={2:g} rise={4}\n",
                                period_name(run.name, period), run.name, threshold, period, period + 1);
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

// LOG

std::vector<StandinPeriod> read_standin_log(std::string_view log, const std::string& source,
                                            const std::vector<StandinRun>& runs, const MeterSettings& meter)
{
    std::map<std::string, double> values;
    std::istringstream stream{std::string(log)};
    int number = 0;
    for (std::string line; std::getline(stream, line);) {
        ++number;
        const std::string lowered = lower(line);
        if (lowered.find("error") != std::string::npos || lowered.find("failed") != std::string::npos
            || lowered.find("no such") != std::string::npos || lowered.find("warning") != std::string::npos)
            fail("{}:{}: {}", source, number, line);

        // ngspice pads a measure's name to 20 characters, so a longer one meets its '=' directly.
        const auto equals = line.find('=');
        if (equals == std::string::npos)
            continue;
        std::istringstream left(line.substr(0, equals));
        std::istringstream right(line.substr(equals + 1));
        std::string name;
        std::string value;
        if (!(left >> name) || !(right >> value) || name.find("_period") == std::string::npos)
            continue;
        if (!values.emplace(name, parse_number(value, fmt::format("{}:{}", source, number))).second)
            fail("{}:{}: {} is given twice", source, number, name);
    }

    std::vector<StandinPeriod> periods;
    for (const StandinRun& run : runs) {
        MeterSettings settings = meter;
        settings.cycle_limit = standin_periods;
        PeriodMeter counter(settings);

        // The crossings are rebuilt from the measured periods, so the meter picks the same window as in the engine.
        double time = 0.0;
        counter.add_crossing(time);
        for (int period = 1; period <= standin_periods && !counter.converged(); ++period) {
            const auto found = values.find(period_name(run.name, period));
            if (found == values.end())
                fail("{}: {} has no period {}", source, run.name, period);
            if (!(found->second > 0))
                fail("{}: period {} of {} is {}, not a positive time", source, period, run.name, found->second);
            time += found->second;
            counter.add_crossing(time);
        }
        if (!counter.converged())
            counter.finish();
        const MeterResult result = counter.result();
        periods.push_back({run.name, result.period_s, result.spread_ppm, result.cycles, run.plan.step_s});
    }
    return periods;
}

}  // namespace wirco::spice
