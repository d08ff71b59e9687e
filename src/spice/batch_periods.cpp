#include "spice/batch_periods.h"

#include <map>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"
#include "common/text.h"

namespace wirco::spice {

namespace {

std::string period_name(const std::string& run, int period)
{
    return fmt::format("{}_period{}", run, period);
}

}  // namespace

TransientPlan batch_plan(double estimate_s, const EngineSettings& settings)
{
    TransientPlan plan = transient_plan(estimate_s, settings);
    plan.stop_s = plan.estimate_s * batch_stop_allowance * (batch_periods + 2);
    plan.arguments = fmt::format("{:.6g} {:.6g} 0 {:.6g}", plan.step_s, plan.stop_s, plan.step_s);
    return plan;
}

std::string period_measure(const std::string& run, int period, const std::string& probe, double threshold_v)
{
    return fmt::format("meas tran {0} trig {1} val={2:g} rise={3} targ {1} val={2:g} rise={4}",
                       period_name(run, period), probe, threshold_v, period, period + 1);
}

std::vector<BatchPeriod> read_batch_periods(std::string_view log, const std::string& source,
                                            const std::vector<BatchRun>& runs, const MeterSettings& meter)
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

    std::vector<BatchPeriod> periods;
    for (const BatchRun& run : runs) {
        MeterSettings settings = meter;
        settings.cycle_limit = batch_periods;
        PeriodMeter counter(settings);

        // The crossings are rebuilt from the measured periods, so the meter picks the same window as in the engine.
        double time = 0.0;
        counter.add_crossing(time);
        for (int period = 1; period <= batch_periods && !counter.converged(); ++period) {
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
