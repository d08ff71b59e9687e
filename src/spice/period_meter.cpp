#include "spice/period_meter.h"

#include <algorithm>
#include <cmath>

#include "common/error.h"

namespace wirco::spice {

PeriodMeter::PeriodMeter(MeterSettings settings) : settings_(settings)
{
    if (!std::isfinite(settings_.threshold_v))
        fail("period meter threshold is not a finite voltage");
    if (settings_.startup_cycles < 0)
        fail("period meter start-up cycles must not be negative, got {}", settings_.startup_cycles);
    if (settings_.window < 2)
        fail("period meter window must hold at least 2 periods, got {}", settings_.window);
    if (!std::isfinite(settings_.convergence_ppm) || settings_.convergence_ppm <= 0.0)
        fail("period meter convergence bound must be a positive ppm value, got {}", settings_.convergence_ppm);
    if (settings_.cycle_limit < settings_.startup_cycles + settings_.window)
        fail("period meter cycle limit {} is below start-up {} plus window {}, so no run could converge",
             settings_.cycle_limit, settings_.startup_cycles, settings_.window);
}

bool PeriodMeter::add(double time_s, double value_v)
{
    // Points after convergence are dropped so that the result depends only on data up to it.
    if (converged_)
        return true;

    if (!std::isfinite(time_s) || !std::isfinite(value_v))
        fail("period meter got a non-finite point (t = {} s, v = {} V)", time_s, value_v);
    if (have_point_ && time_s <= last_time_s_)
        fail("period meter time went from {:.9e} s to {:.9e} s, time points must strictly increase",
             last_time_s_, time_s);

    const double threshold = settings_.threshold_v;
    if (have_point_ && last_value_v_ < threshold && value_v >= threshold) {
        const double fraction = (threshold - last_value_v_) / (value_v - last_value_v_);
        add_crossing(last_time_s_ + fraction * (time_s - last_time_s_));
    }

    have_point_ = true;
    last_time_s_ = time_s;
    last_value_v_ = value_v;
    return converged_;
}

bool PeriodMeter::add_crossing(double time_s)
{
    if (converged_)
        return true;
    if (!std::isfinite(time_s) || (crossings_seen_ > 0 && time_s <= last_crossing_s_))
        fail("period meter got crossing {:.9e} s after {:.9e} s, crossings must be finite and strictly increase",
             time_s, last_crossing_s_);

    ++crossings_seen_;
    if (crossings_seen_ == 1) {
        last_crossing_s_ = time_s;
        return false;
    }

    const double period = time_s - last_crossing_s_;
    last_crossing_s_ = time_s;
    ++periods_seen_;
    if (periods_seen_ <= settings_.startup_cycles)
        return false;

    window_.push_back(period);
    if (static_cast<int>(window_.size()) > settings_.window)
        window_.pop_front();
    if (static_cast<int>(window_.size()) < settings_.window)
        return false;

    // Convergence is tested before the limit, so a window that agrees on the last allowed cycle passes.
    const double spread = window_spread_ppm();
    if (spread <= settings_.convergence_ppm) {
        converged_ = true;
        result_ = MeterResult{window_mean_s(), spread, periods_seen_};
        return true;
    }
    if (periods_seen_ >= settings_.cycle_limit)
        fail("period did not converge within {} cycles: the last {} periods spread {:.3f} ppm "
             "(bound {:g} ppm, mean {:.6g} s)",
             settings_.cycle_limit, settings_.window, spread, settings_.convergence_ppm, window_mean_s());
    return false;
}

double PeriodMeter::window_mean_s() const
{
    double sum = 0.0;
    for (double period : window_)
        sum += period;
    return sum / static_cast<double>(window_.size());
}

double PeriodMeter::window_spread_ppm() const
{
    const auto [least, greatest] = std::minmax_element(window_.begin(), window_.end());
    return (*greatest - *least) / window_mean_s() * 1e6;
}

MeterResult PeriodMeter::result() const
{
    if (!converged_)
        fail("period meter has no result before it converges ({} periods seen)", periods_seen_);
    return result_;
}

void PeriodMeter::finish() const
{
    if (converged_)
        return;

    if (crossings_seen_ == 0)
        fail("the probe never crossed {:g} V", settings_.threshold_v);

    const int needed = settings_.startup_cycles + settings_.window;
    if (periods_seen_ < needed)
        fail("data ended after {} rising crossings of {:g} V ({} periods), {} periods are needed "
             "({} start-up and a window of {})",
             crossings_seen_, settings_.threshold_v, periods_seen_, needed, settings_.startup_cycles,
             settings_.window);
    fail("data ended after {} rising crossings of {:g} V ({} periods) without convergence: "
         "the last {} periods spread {:.3f} ppm (bound {:g} ppm)",
         crossings_seen_, settings_.threshold_v, periods_seen_, settings_.window, window_spread_ppm(),
         settings_.convergence_ppm);
}

}  // namespace wirco::spice
