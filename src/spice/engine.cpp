#include "spice/engine.h"

#include <chrono>
#include <cmath>
#include <fstream>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"
#include "common/text.h"
#include "spice/includes.h"
#include "spice/library.h"

namespace wirco::spice {

namespace {

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);
    return lines;
}

}  // namespace

std::string meter_key(const MeterSettings& settings)
{
    return fmt::format("threshold_v={:.17g} startup_cycles={} window={} convergence_ppm={:.17g} cycle_limit={}",
                       settings.threshold_v, settings.startup_cycles, settings.window, settings.convergence_ppm,
                       settings.cycle_limit);
}

TransientPlan transient_plan(double estimate_s, const EngineSettings& settings)
{
    TransientPlan plan{};
    plan.estimate_s = estimate_s;
    plan.step_s = estimate_s / settings.steps_per_period;
    plan.stop_s = estimate_s * settings.stop_margin * (settings.meter.cycle_limit + 2);
    plan.arguments = tran_arguments(plan.step_s, plan.stop_s);
    return plan;
}

std::string tran_arguments(double step_s, double stop_s)
{
    return fmt::format("{:.6g} {:.6g} 0 {:.6g}", step_s, stop_s, step_s);
}

Engine::Engine(EngineSettings settings, CellLibrary library, StageModels models)
    : settings_(std::move(settings)), library_(std::move(library)), models_(std::move(models)),
      cache_(settings_.cache_folder)
{
    if (!settings_.read_cache.empty())
        read_cache_.emplace(settings_.read_cache, RunCache::Access::read_only);
}

Engine::~Engine() = default;

Session& Engine::session()
{
    if (!session_)
        session_ = std::make_unique<Session>(settings_.run_folder / run_log_name);
    return *session_;
}

std::string Engine::deck_for(const Oscillator& oscillator, const std::filesystem::path& netlist) const
{
    std::string text = read_text(settings_.deck_template);
    text = replace_all(text, "@CELL@", oscillator.name);
    text = replace_all(text, "@SECTION@", settings_.section);
    text = replace_all(text, "@SUPPLY@", fmt::format("{:g}", settings_.supply_v));
    text = replace_all(text, "@TEMP@", fmt::format("{:g}", settings_.temperature_c));
    text = replace_all(text, "@MODELS@\n", library_section(settings_.models, settings_.section));
    text = replace_all(text, "@NETLIST@", std::filesystem::absolute(netlist).string());
    if (text.find('@') != std::string::npos)
        fail("{}: a placeholder was left unfilled", settings_.deck_template.string());
    return text;
}

void Engine::select(const Oscillator& oscillator, const std::filesystem::path& netlist)
{
    oscillator_ = &oscillator;
    deck_text_ = deck_for(oscillator, netlist);

    // The key names included files by content and by paths within the output folder, the root or the kit,
    // so that a calibration written to another folder finds the entries of the first.
    deck_key_ = text_for_key(deck_text_, settings_.run_folder, settings_.key_folders);
    include_key_.clear();
    for (const IncludedFile& file : included_files_in_text(deck_text_, settings_.run_folder))
        include_key_ += key_name(file.path, settings_.key_folders) + " " + file.sha256 + "\n";
}

TransientPlan Engine::plan(const std::vector<double>& element_values) const
{
    if (oscillator_ == nullptr)
        fail("no oscillator is selected for the engine");
    return transient_plan(estimate_period_s(*oscillator_, library_, models_, element_values), settings_);
}

std::vector<std::string> Engine::alter_commands(const std::vector<double>& values) const
{
    std::vector<std::string> commands;
    for (std::size_t index = 0; index < values.size(); ++index)
        commands.push_back(fmt::format("alter {} = {:.12g}", oscillator_->elements[index].flat_name(instance),
                                       values[index]));
    return commands;
}

CacheKey Engine::key_for(const std::vector<double>& element_values)
{
    return cache_key(alter_commands(element_values), plan(element_values));
}

CacheKey Engine::cache_key(const std::vector<std::string>& alters, const TransientPlan& transient)
{
    std::string joined;
    for (const auto& alter : alters)
        joined += alter + "\n";

    CacheKey key;
    key.add("deck", deck_key_);
    key.add("includes", include_key_);
    key.add("alter", joined);
    key.add("tran", transient.arguments);
    key.add("meter", meter_key(settings_.meter));
    key.add("threads", "num_threads=1");
    key.add("seed", "none");
    key.add("ngspice", session().version());
    return key;
}

void Engine::load_selected()
{
    if (loaded_deck_ == deck_text_)
        return;
    if (!loaded_deck_.empty())
        session().command("remcirc");
    loaded_deck_.clear();
    write_text(settings_.run_folder / (oscillator_->name + ".sp"), deck_text_);
    session().load_circuit(lines_of(deck_text_));
    loaded_deck_ = deck_text_;
}

std::optional<RunResult> Engine::load_cached(const CacheKey& key, const TransientPlan& transient)
{
    const auto found = [&](const MeterResult& cached, bool read_only) {
        return RunResult{cached.period_s, cached.spread_ppm, cached.cycles, transient.estimate_s, transient.step_s,
                         true, read_only, 0.0, 0.0};
    };
    const auto note = [&](const std::string& discarded) {
        if (!discarded.empty())
            session().note("cache entry " + key.digest() + " was discarded: " + discarded);
    };

    std::string discarded;
    if (const auto cached = cache_.load(key, &discarded))
        return found(*cached, false);
    note(discarded);
    if (read_cache_) {
        discarded.clear();
        if (const auto cached = read_cache_->load(key, &discarded))
            return found(*cached, true);
        note(discarded);
    }
    return std::nullopt;
}

std::optional<RunResult> Engine::cached(const std::vector<double>& values, std::filesystem::path* entry)
{
    const TransientPlan transient = plan(values);
    const CacheKey key = cache_key(alter_commands(values), transient);
    if (entry != nullptr)
        *entry = cache_.entry_path(key);
    return load_cached(key, transient);
}

std::vector<double> Engine::values_at(double r_scale, double c_scale) const
{
    if (oscillator_ == nullptr)
        fail("no oscillator is selected for the engine");
    return oscillator_->element_values(r_scale, c_scale);
}

std::optional<RunResult> Engine::cached(double r_scale, double c_scale, std::filesystem::path* entry)
{
    return cached(values_at(r_scale, c_scale), entry);
}

RunResult Engine::run(double r_scale, double c_scale)
{
    return run_values(values_at(r_scale, c_scale));
}

RunResult Engine::run_values(const std::vector<double>& values)
{
    if (oscillator_ == nullptr)
        fail("no oscillator is selected for the engine");
    if (values.size() != oscillator_->elements.size())
        fail("{} needs {} element values, got {}", oscillator_->name, oscillator_->elements.size(), values.size());

    const TransientPlan transient = plan(values);
    const std::vector<std::string> alters = alter_commands(values);
    const CacheKey key = cache_key(alters, transient);
    if (auto cached = load_cached(key, transient))
        return *cached;

    using Clock = std::chrono::steady_clock;
    double load_seconds = 0;
    if (loaded_deck_ != deck_text_) {
        const auto loading = Clock::now();
        load_selected();
        load_seconds = std::chrono::duration<double>(Clock::now() - loading).count();
    }
    const auto running = Clock::now();
    Session& spice = session();
    spice.command("destroy all");
    for (const auto& alter : alters)
        spice.command(alter);

    // Read every altered value back, because an alter that missed its element prints an error at best, and the
    // via stacks too, because an alter that hit one of them would scale it with the wire.
    for (std::size_t index = 0; index < values.size(); ++index) {
        const WireElement& element = oscillator_->elements[index];
        const double read = spice.read_parameter(element.flat_name(instance), element.parameter());
        if (!(std::abs(read / values[index] - 1) <= 1e-9))
            fail("{} reads {:.9g} after alter to {:.9g}", element.flat_name(instance), read, values[index]);
    }
    for (const ViaElement& via : oscillator_->vias) {
        const double read = spice.read_parameter(via.flat_name(instance), "resistance");
        if (!(std::abs(read / via.ohm - 1) <= 1e-9))
            fail("{} reads {:.9g} after the alters, and a via stack keeps its nominal {:.9g}", via.flat_name(instance),
                 read, via.ohm);
    }

    PeriodMeter meter(settings_.meter);
    spice.transient(transient.arguments, probe,
                    [&meter](double time_s, double value_v) { return meter.add(time_s, value_v); });
    if (!meter.converged())
        meter.finish();

    const MeterResult result = meter.result();
    cache_.store(key, result);
    const auto done = Clock::now();
    return {result.period_s,
            result.spread_ppm,
            result.cycles,
            transient.estimate_s,
            transient.step_s,
            false,
            false,
            load_seconds,
            std::chrono::duration<double>(done - running).count()};
}

}  // namespace wirco::spice
