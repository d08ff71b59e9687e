#include "calib/replay.h"

#include <cmath>
#include <map>
#include <set>
#include <tuple>

#include <fmt/format.h>

#include "calib/periods.h"
#include "common/error.h"

namespace wirco::calib {

namespace {

using Key = std::tuple<int, int, std::string>;

Key key_of(const ReplayPeriod& period)
{
    return {period.sample, period.type, period.point};
}

std::string describe(const ReplayPeriod& period)
{
    return fmt::format("sample {} type {} at {}", period.sample, type_numeral(period.type), period.point);
}

}  // namespace

ReplayDifference worst_replay_difference(const std::vector<ReplayPeriod>& committed,
                                         const std::vector<ReplayPeriod>& replayed)
{
    if (replayed.empty())
        fail("no stand-in period was replayed");

    std::map<Key, const ReplayPeriod*> by_key;
    for (const ReplayPeriod& period : committed)
        if (!by_key.emplace(key_of(period), &period).second)
            fail("{} is committed twice", describe(period));

    std::set<Key> seen;
    std::set<int> samples;
    ReplayDifference worst;
    bool first = true;
    for (const ReplayPeriod& period : replayed) {
        const auto found = by_key.find(key_of(period));
        if (found == by_key.end())
            fail("{} was replayed but is not committed", describe(period));
        if (!seen.insert(key_of(period)).second)
            fail("{} was replayed twice", describe(period));
        samples.insert(period.sample);
        if (period.step_ps != found->second->step_ps || period.group != found->second->group)
            fail("{} ran at step {} ps in group {}, but the committed sample ran at {} ps in group {}",
                 describe(period), period.step_ps, period.group, found->second->step_ps, found->second->group);

        const double reference = found->second->period_ps;
        if (!(reference > 0) || !std::isfinite(period.period_ps))
            fail("{} cannot be compared: committed {} ps, replayed {} ps", describe(period), reference,
                 period.period_ps);
        const double difference = std::abs(period.period_ps / reference - 1) * 100;
        if (first || difference > worst.difference_pct)
            worst = {*found->second, period.period_ps, difference};
        first = false;
    }

    for (const ReplayPeriod& period : committed)
        if (samples.contains(period.sample) && !seen.contains(key_of(period)))
            fail("{} is committed but was not replayed", describe(period));
    return worst;
}

}  // namespace wirco::calib
