#pragma once

#include <map>
#include <string>
#include <vector>

#include "calib/fit.h"
#include "calib/points.h"

namespace wirco::calib {

struct ProjectionSettings {
    double lower = 0.2;  // scale factor, both axes
    double upper = 5.0;
    int iteration_limit = 100;

    // Converged when every free gradient term is within absolute + relative * |J| |r|.
    // The relative part covers rounding in J^T r when the residuals are large.
    double gradient_absolute = 1e-13;
    double gradient_relative = 1e-10;
};

struct TypeResidual {
    int type = 0;
    double measured_ps = 0.0;
    double surface_ps = 0.0;
    double residual_ps = 0.0;   // surface minus measured
    double residual_pct = 0.0;  // of the measured period
};

struct ActiveBound {
    std::string axis;  // r_si or c_si
    double value = 0.0;
    bool lower = false;
};

struct Projection {
    std::string start;
    double r_scale = 0.0;
    double c_scale = 0.0;
    double cost = 0.0;  // sum of squared relative residuals
    int iterations = 0;
    double condition_number = 0.0;  // 2-norm, of the Jacobian at the point
    std::vector<ActiveBound> active_bounds;
    std::vector<TypeResidual> residuals;
};

// Bounded Gauss-Newton from one start. Fails when it has not converged within the iteration limit.
Projection project_from(const std::map<int, SurfaceFit>& fits, const std::map<int, double>& measured_ps,
                        const ScalePoint& start, const ProjectionSettings& settings = {});

// Index of the least cost; the first one wins a tie.
std::size_t least_cost(const std::vector<Projection>& projections);

struct ProjectionRun {
    Projection best;
    std::vector<Projection> starts;  // one per start, in the order given
};

ProjectionRun project(const std::map<int, SurfaceFit>& fits, const std::map<int, double>& measured_ps,
                      const std::vector<ScalePoint>& starts, const ProjectionSettings& settings = {});

}  // namespace wirco::calib
