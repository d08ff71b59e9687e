#include "spice/batch_periods.h"

#include <algorithm>
#include <map>
#include <sstream>

#include <fmt/format.h>
#include <fmt/ranges.h>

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
    plan.arguments = tran_arguments(plan.step_s, plan.stop_s);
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
    // LOG
    std::map<std::string, double> values;
    std::string first_error;
    std::istringstream stream{std::string(log)};
    int number = 0;
    for (std::string line; std::getline(stream, line);) {
        ++number;
        const std::string lowered = lower(line);
        if (lowered.find("error") != std::string::npos || lowered.find("failed") != std::string::npos
            || lowered.find("no such") != std::string::npos || lowered.find("warning") != std::string::npos) {
            if (first_error.empty())
                first_error = fmt::format("{}:{}: {}", source, number, line);
            continue;
        }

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

    // PERIODS
    std::vector<BatchPeriod> periods;
    std::vector<std::string> missing(runs.size());
    for (std::size_t index = 0; index < runs.size(); ++index) {
        const BatchRun& run = runs[index];
        MeterSettings settings = meter;
        settings.cycle_limit = batch_periods;
        PeriodMeter counter(settings);

        // The crossings are rebuilt from the measured periods, so the meter picks the same window as in the engine.
        double time = 0.0;
        counter.add_crossing(time);
        for (int period = 1; period <= batch_periods && !counter.converged(); ++period) {
            const auto found = values.find(period_name(run.name, period));
            if (found == values.end()) {
                missing[index] = fmt::format("{} has no period {}", run.name, period);
                break;
            }
            if (!(found->second > 0)) {
                missing[index] = fmt::format("period {} of {} is {}, not a positive time", period, run.name,
                                             found->second);
                break;
            }
            time += found->second;
            counter.add_crossing(time);
        }
        if (!missing[index].empty())
            continue;
        if (!counter.converged())
            counter.finish();
        const MeterResult result = counter.result();
        periods.push_back({run.name, result.period_s, result.spread_ppm, result.cycles, run.plan.step_s, run.group});
    }

    // FAILED GROUPS
    // A tran that failed leaves every member of its group without periods, so each member is named.
    std::vector<std::string> failures;
    std::vector<int> failed_groups;
    for (std::size_t index = 0; index < runs.size(); ++index) {
        if (missing[index].empty())
            continue;
        const int group = runs[index].group;
        if (group == 0) {
            failures.push_back(missing[index]);
            continue;
        }
        if (std::find(failed_groups.begin(), failed_groups.end(), group) != failed_groups.end())
            continue;
        failed_groups.push_back(group);
        std::vector<std::string> members;
        std::vector<std::string> reasons;
        for (std::size_t other = 0; other < runs.size(); ++other)
            if (runs[other].group == group) {
                members.push_back(runs[other].name);
                if (!missing[other].empty())
                    reasons.push_back(missing[other]);
            }
        failures.push_back(fmt::format("group {} failed, so each of its runs fails: {} ({})", group,
                                       fmt::join(members, ", "), fmt::join(reasons, ", ")));
    }
    if (!failures.empty())
        fail("{}: {}{}", source, fmt::join(failures, "; "),
             first_error.empty() ? std::string() : "; first error line " + first_error);
    if (!first_error.empty())
        fail("{}", first_error);
    return periods;
}

}  // namespace wirco::spice
