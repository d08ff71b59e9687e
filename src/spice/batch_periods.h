#pragma once

#include <string>
#include <string_view>
#include <vector>

#include "spice/engine.h"

namespace wirco::spice {

// One oscillator of a batch deck, named by its measures. The plan is that of the tran it runs in, with the
// oscillator's own estimate. Runs of one group share a tran, and group 0 is a run alone.
struct BatchRun {
    std::string name;
    TransientPlan plan;
    int group = 0;
};

struct BatchPeriod {
    std::string name;
    double period_s = 0.0;
    double spread_ppm = 0.0;
    int cycles = 0;
    double step_s = 0.0;  // the step that ran
    int group = 0;
};

inline constexpr int batch_periods = 10;              // measured by .meas per run, start-up included
inline constexpr double batch_stop_allowance = 1.5;  // the Elmore estimate runs up to 40 % short

// The engine's step rule, with a stop time that covers batch_periods plus two at 1.5 times the estimate
TransientPlan batch_plan(double estimate_s, const EngineSettings& settings);

// "meas tran RUN_periodN trig ... targ ..." between rising crossings N and N + 1 of the probe vector, with no
// leading dot, for a .control block
std::string period_measure(const std::string& run, int period, const std::string& probe, double threshold_v);

// Reads every run's periods from the batch log and passes them through the engine's meter, so the window is the
// engine's. A line that reports an error, a warning or a failed measure, and a period that is missing or given
// twice, fail. A run without its periods fails every run of its group, and the message names each of them.
std::vector<BatchPeriod> read_batch_periods(std::string_view log, const std::string& source,
                                            const std::vector<BatchRun>& runs, const MeterSettings& meter);

}  // namespace wirco::spice
