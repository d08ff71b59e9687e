#pragma once

#include <filesystem>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "spice/includes.h"
#include "spice/oscillator.h"
#include "spice/period_meter.h"
#include "spice/run_cache.h"
#include "spice/session.h"

namespace wirco::spice {

// The engine's ngspice session log, in its run folder
inline constexpr const char* run_log_name = "run.log";

struct EngineSettings {
    MeterSettings meter{0.9, 3, 5, 50.0, 40};
    int steps_per_period = 200;  // the maximum step is the period estimate over this
    int stop_margin = 4;         // the stop time allows the cycle limit at this many times the estimate
    std::filesystem::path deck_template;
    std::filesystem::path models;  // the kit's combined sky130.lib.spice
    std::string section = "tt";
    double supply_v = 1.8;
    double temperature_c = 25.0;
    std::filesystem::path run_folder;
    std::filesystem::path cache_folder;  // read and written
    std::filesystem::path read_cache;    // looked up after cache_folder and never written, when given
    std::vector<KeyFolder> key_folders;  // the folders that name included files in the cache key
};

struct TransientPlan {
    double estimate_s;
    double step_s;
    double stop_s;
    std::string arguments;  // for tran: step, stop, start and maximum step
};

// tran's step, stop, start and maximum step
std::string tran_arguments(double step_s, double stop_s);

// The step rule: the maximum step is the estimate over steps_per_period, and the stop time allows
// the cycle limit at stop_margin times the estimate.
TransientPlan transient_plan(double estimate_s, const EngineSettings& settings);

struct RunResult {
    double period_s;
    double spread_ppm;
    int cycles;
    double estimate_s;
    double step_s;
    bool cached;
    bool from_read_cache;  // found in read_cache
    double load_seconds;  // deck parse before this run, 0 when it was loaded already
    double run_seconds;   // alters, read-back and transient
};

// Runs one oscillator deck at a time. The deck is loaded once and every corner is set by alter.
class Engine {
public:
    Engine(EngineSettings settings, CellLibrary library, StageModels models);
    ~Engine();

    void select(const Oscillator& oscillator, const std::filesystem::path& netlist);
    RunResult run(double r_scale, double c_scale);
    RunResult run_values(const std::vector<double>& element_values);
    // Runs nothing. entry, when given, receives the path of the entry in cache_folder whether or not it
    // exists, which is where a run would store it.
    std::optional<RunResult> cached(const std::vector<double>& element_values, std::filesystem::path* entry = nullptr);
    // The look-up of run(r_scale, c_scale), through the same element values
    std::optional<RunResult> cached(double r_scale, double c_scale, std::filesystem::path* entry = nullptr);
    // Every wire resistor at its nominal value times r_scale and every wire capacitor times c_scale
    std::vector<double> values_at(double r_scale, double c_scale) const;

    TransientPlan plan(const std::vector<double>& element_values) const;
    CacheKey key_for(const std::vector<double>& element_values);
    std::string deck_for(const Oscillator& oscillator, const std::filesystem::path& netlist) const;

    const std::string& deck_text() const { return deck_text_; }
    const EngineSettings& settings() const { return settings_; }
    Session& session();

    static constexpr const char* instance = "xosc";
    static constexpr const char* probe = "probe";

private:
    std::vector<std::string> alter_commands(const std::vector<double>& values) const;
    CacheKey cache_key(const std::vector<std::string>& alters, const TransientPlan& transient);
    std::optional<RunResult> load_cached(const CacheKey& key, const TransientPlan& transient);
    void load_selected();

    EngineSettings settings_;
    CellLibrary library_;
    StageModels models_;
    RunCache cache_;
    std::optional<RunCache> read_cache_;
    std::unique_ptr<Session> session_;

    const Oscillator* oscillator_ = nullptr;
    std::string deck_text_;
    std::string deck_key_;  // the deck text with its included files by key name
    std::string include_key_;
    std::string loaded_deck_;
};

std::string meter_key(const MeterSettings& settings);

}  // namespace wirco::spice
