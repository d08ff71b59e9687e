#pragma once

#include <string>
#include <vector>

#include "calib/periods.h"
#include "calib/points.h"
#include "cli/project.h"
#include "spice/engine.h"

namespace wirco::cli {

// One oscillator deck with the points it runs at, handled by one worker.
struct JobGroup {
    int type = 0;
    std::vector<calib::ScalePoint> points;
};

struct PointRun {
    int type = 0;
    calib::ScalePoint point;
    spice::RunResult run{};
};

// Runs every group that the cache cannot answer in a worker of its own, at most workers at once,
// and returns every run in group and point order.
std::vector<PointRun> run_job_groups(Project& project, const std::vector<JobGroup>& groups, int workers);

// The worker's side: runs one group in out/runs/<slot> and writes result.json there.
int run_worker(const Paths& paths, const JobGroup& group, int slot);

std::string point_argument(const calib::ScalePoint& point);  // name=C,R
calib::ScalePoint parse_point_argument(const std::string& text);

void print_run(const PointRun& entry);

// The run as a row of the corner-period table, in ps
calib::CornerPeriod corner_period(const PointRun& entry);

}  // namespace wirco::cli
