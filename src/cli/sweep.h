#pragma once

#include <map>
#include <vector>

#include "calib/corners.h"
#include "calib/fit.h"
#include "calib/periods.h"
#include "calib/points.h"
#include "cli/jobs.h"
#include "cli/project.h"

namespace wirco::cli {

struct Sweep {
    std::vector<calib::Corner> corners;  // the spec, in file order
    std::vector<calib::CornerPeriod> rows;
    std::map<int, spice::RunResult> nominal;
    std::map<int, calib::SurfaceFit> fits;
    std::vector<PointRun> others;  // runs at the extra points, in type and point order
};

const calib::Corner& nominal_corner(const std::vector<calib::Corner>& corners);
std::vector<calib::ScalePoint> corner_points(const std::vector<calib::Corner>& corners);

// Each type is one job group: the corners first, then the extra points.
Sweep corner_sweep(Project& project, const std::vector<calib::ScalePoint>& extra, int workers);

// corner_periods.csv, fits.txt and fits.json, and the period benches
void write_sweep(const Project& project, const Sweep& sweep);

}  // namespace wirco::cli
