#pragma once

#include <string>
#include <vector>

#include "calib/periods.h"
#include "calib/points.h"
#include "cli/project.h"
#include "spice/engine.h"

namespace wirco::cli {

// One oscillator deck with the points it runs at. A worker runs a whole group or a contiguous part of it.
struct JobGroup {
    int type = 0;
    std::vector<calib::ScalePoint> points;
};

struct PointRun {
    int type = 0;
    calib::ScalePoint point;
    spice::RunResult run{};
};

// Runs the points that the cache cannot answer in worker processes, at most workers at once, and returns
// every run in group and point order. Each group's uncached points go to one worker, or are cut into
// contiguous parts by spice::split_job_groups when there are more workers than groups.
std::vector<PointRun> run_job_groups(Project& project, const std::vector<JobGroup>& groups, int workers);

// The worker's side: runs one job in out/runs/<slot> and writes result.json there.
int run_worker(const Paths& paths, const JobGroup& group, int slot);

std::string point_argument(const calib::ScalePoint& point);  // name=C,R
calib::ScalePoint parse_point_argument(const std::string& text);

void print_run(const PointRun& entry);

// The run as a row of the corner-period table, in ps
calib::CornerPeriod corner_period(const PointRun& entry);

}  // namespace wirco::cli
