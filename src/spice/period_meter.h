#pragma once

#include <deque>

namespace wirco::spice {

struct MeterSettings {
    double threshold_v = 0.9;       // VDD/2 at 1.8 V
    int startup_cycles = 0;         // periods dropped after the first crossing
    int window = 0;                 // K, periods that must agree
    double convergence_ppm = 0.0;   // bound on (max - min) / mean of the window
    int cycle_limit = 0;            // most periods a run may take, start-up included
};

struct MeterResult {
    double period_s = 0.0;
    double spread_ppm = 0.0;
    int cycles = 0;
};

// Rising crossings of the threshold, found by linear interpolation between accepted time points.
class PeriodMeter {
public:
    explicit PeriodMeter(MeterSettings settings);

    bool add(double time_s, double value_v);  // true once converged
    bool add_crossing(double time_s);         // a rising crossing found elsewhere, such as by .meas
    bool converged() const { return converged_; }
    MeterResult result() const;
    void finish() const;

    int periods_seen() const { return periods_seen_; }
    int crossings_seen() const { return crossings_seen_; }
    const MeterSettings& settings() const { return settings_; }

private:
    double window_spread_ppm() const;
    double window_mean_s() const;

    MeterSettings settings_;
    bool have_point_ = false;
    double last_time_s_ = 0.0;
    double last_value_v_ = 0.0;
    int crossings_seen_ = 0;
    double last_crossing_s_ = 0.0;
    int periods_seen_ = 0;
    std::deque<double> window_;  // last K periods after start-up
    bool converged_ = false;
    MeterResult result_;
};

}  // namespace wirco::spice
