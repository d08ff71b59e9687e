#pragma once

#include <string>
#include <vector>

namespace wirco::calib {

struct ReplayPeriod {
    int sample = 0;
    int type = 0;
    std::string point;
    double period_ps = 0.0;
    double step_ps = 0.0;  // of the tran that ran
    int group = 0;
};

struct ReplayDifference {
    ReplayPeriod committed;
    double replayed_ps = 0.0;
    double difference_pct = 0.0;  // abs(replayed / committed - 1) x 100
};

// The worst of the replayed periods against the committed ones, the first on a tie. Every replayed
// period must be committed with the same step and group, and every committed period of a replayed sample
// must be replayed.
ReplayDifference worst_replay_difference(const std::vector<ReplayPeriod>& committed,
                                         const std::vector<ReplayPeriod>& replayed);

}  // namespace wirco::calib
