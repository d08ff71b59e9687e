#include "spice/standin.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "common/error.h"
#include "common/text.h"
#include "spice/library.h"

namespace wirco::spice {

std::string StandinOscillator::name() const
{
    return fmt::format("type{}_{}", type, point);
}

// GROUPS
std::vector<std::vector<std::size_t>> step_groups(const std::vector<double>& steps, double ratio)
{
    if (!(ratio > 0) || ratio > 1)
        fail("the step ratio of a group must lie above 0 and at most 1, not {}", ratio);
    for (std::size_t index = 0; index < steps.size(); ++index)
        if (!std::isfinite(steps[index]) || !(steps[index] > 0))
            fail("step {} is {}, not a positive time", index + 1, steps[index]);

    std::vector<std::size_t> order(steps.size());
    for (std::size_t index = 0; index < order.size(); ++index)
        order[index] = index;
    std::stable_sort(order.begin(), order.end(),
                     [&](std::size_t left, std::size_t right) { return steps[left] < steps[right]; });

    std::vector<std::vector<std::size_t>> groups;
    std::size_t next = 0;
    while (next < order.size()) {
        const double smallest = steps[order[next]];
        std::vector<std::size_t> group;
        while (next < order.size() && smallest >= ratio * steps[order[next]])
            group.push_back(order[next++]);
        std::sort(group.begin(), group.end());
        groups.push_back(std::move(group));
    }
    return groups;
}

std::string standin_grouping_rule()
{
    return fmt::format("Oscillators share one tran when the smallest step of the group is at least {:g} times each "
                       "member's own step. The tran runs at that smallest step to the longest member's stop time.",
                       standin_step_ratio);
}

// DECK
StandinDeck standin_deck(const std::vector<StandinOscillator>& oscillators, const CellLibrary& library,
                         const StageModels& models, const EngineSettings& settings,
                         const std::filesystem::path& deck_template, int sample, const std::string& section,
                         StandinGrouping grouping)
{
    if (oscillators.empty())
        fail("a stand-in deck needs at least one oscillator");
    if (sample < 0)
        fail("stand-in sample {} is negative", sample);

    // OSCILLATORS AND THEIR OWN PLANS
    StandinDeck deck;
    std::vector<TransientPlan> own;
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
        own.push_back(batch_plan(estimate_period_s(*entry.oscillator, library, models, values), settings));
        deck.runs.push_back({name, own.back(), 0});

        circuit += fmt::format("* TYPE {} AT {} (C {:g}, R {:g})\n", entry.type, entry.point, entry.c_scale,
                               entry.r_scale);
        circuit += entry.oscillator->subcircuit("rosc_" + name, library, entry.r_scale, entry.c_scale);
        circuit += fmt::format("e_{0} en_{0} 0 en 0 0\n", name);
        circuit += fmt::format("x_{0} en_{0} p_{0} vdd 0 rosc_{0}\n\n", name);
    }

    // GROUPS
    std::vector<std::vector<std::size_t>> members;
    if (grouping == StandinGrouping::by_step) {
        std::vector<double> steps;
        for (const TransientPlan& plan : own)
            steps.push_back(plan.step_s);
        members = step_groups(steps, standin_step_ratio);
    } else {
        for (std::size_t index = 0; index < own.size(); ++index)
            members.push_back({index});
    }
    for (const std::vector<std::size_t>& list : members) {
        StandinGroup group{static_cast<int>(deck.groups.size()) + 1, list, own[list.front()]};
        for (std::size_t index : list) {
            group.plan.step_s = std::min(group.plan.step_s, own[index].step_s);
            group.plan.stop_s = std::max(group.plan.stop_s, own[index].stop_s);
        }
        group.plan.arguments = tran_arguments(group.plan.step_s, group.plan.stop_s);
        for (std::size_t index : list) {
            if (group.plan.step_s > own[index].step_s || group.plan.step_s < standin_step_ratio * own[index].step_s)
                fail("{} would run at {:.6g} times its own step in group {}", deck.runs[index].name,
                     group.plan.step_s / own[index].step_s, group.number);
            deck.runs[index].plan = group.plan;
            deck.runs[index].plan.estimate_s = own[index].estimate_s;
            deck.runs[index].group = group.number;
        }
        deck.groups.push_back(std::move(group));
    }

    std::string cells;
    for (const auto& file : library.files)
        cells += fmt::format(".include \"{}\"\n", std::filesystem::absolute(file).lexically_normal().string());

    // CONTROL
    std::string runs;
    const double threshold = settings.meter.threshold_v;
    for (const StandinGroup& group : deck.groups) {
        std::vector<std::string> names;
        std::string saves;
        for (std::size_t index : group.members) {
            names.push_back(deck.runs[index].name);
            saves += fmt::format(" v(p_{})", deck.runs[index].name);
        }
        runs += fmt::format("* GROUP {}: {}\n", group.number, fmt::join(names, " "));
        for (std::size_t index = 0; index < deck.runs.size(); ++index)
            runs += fmt::format("alter e_{} gain = {}\n", deck.runs[index].name,
                                deck.runs[index].group == group.number ? 1 : 0);
        runs += fmt::format("save{}\n", saves);
        runs += fmt::format("tran {}\n", group.plan.arguments);
        for (std::size_t index : group.members)
            for (int period = 1; period <= batch_periods; ++period)
                runs += period_measure(deck.runs[index].name, period, fmt::format("v(p_{})", deck.runs[index].name),
                                       threshold) + "\n";
        runs += "destroy all\ndelete all\n\n";
    }

    std::string text = read_text(deck_template);
    text = replace_all(text, "@SAMPLE@", std::to_string(sample));
    text = replace_all(text, "@SECTION@", section);
    text = replace_all(text, "@SUPPLY@", fmt::format("{:g}", settings.supply_v));
    text = replace_all(text, "@TEMP@", fmt::format("{:g}", settings.temperature_c));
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
