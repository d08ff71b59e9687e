#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "calib/periods.h"

namespace wirco::calib {

struct FitPoint {
    double r_scale = 0.0;
    double c_scale = 0.0;
    double period_ps = 0.0;
    std::string name;
};

struct FitResidual {
    std::string name;
    double r_scale = 0.0;
    double c_scale = 0.0;
    double simulated_ps = 0.0;
    double fitted_ps = 0.0;
    double residual_ps = 0.0;   // fitted minus simulated
    double residual_pct = 0.0;  // of the simulated period
};

// D = k1 R + k2 C + k3 R C + k4 with R and C as scale factors against nominal.
struct SurfaceFit {
    double k1_ps = 0.0;
    double k2_ps = 0.0;
    double k3_ps = 0.0;
    double k4_ps = 0.0;
    double condition_number = 0.0;  // 2-norm, of the design matrix
    std::vector<FitResidual> residuals;

    double period_ps(double r_scale, double c_scale) const;
};

SurfaceFit fit_surface(const std::vector<FitPoint>& points);

// One fit for each of the given types (1 to 4), each of which must be in the table.
std::map<int, SurfaceFit> fit_corner_periods(const std::vector<CornerPeriod>& rows, const std::vector<int>& types);

void write_fit_report(const std::map<int, SurfaceFit>& fits, const std::filesystem::path& text_path,
                      const std::filesystem::path& json_path);

}  // namespace wirco::calib
