#include "calib/projection.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>

#include <Eigen/Dense>

#include "calib/periods.h"
#include "common/error.h"

namespace wirco::calib {

namespace {

constexpr int r_axis = 0;
constexpr int c_axis = 1;
constexpr int halvings = 60;
constexpr double sufficient_decrease = 1e-4;

struct Problem {
    std::vector<const SurfaceFit*> fits;
    Eigen::VectorXd measured;
    std::vector<int> types;
    ProjectionSettings settings;

    Eigen::VectorXd residuals(const Eigen::Vector2d& point) const
    {
        Eigen::VectorXd values(measured.size());
        for (Eigen::Index row = 0; row < values.size(); ++row)
            values(row) = (fits[row]->period_ps(point(r_axis), point(c_axis)) - measured(row)) / measured(row);
        return values;
    }

    Eigen::MatrixXd jacobian(const Eigen::Vector2d& point) const
    {
        Eigen::MatrixXd values(measured.size(), 2);
        for (Eigen::Index row = 0; row < values.rows(); ++row) {
            const SurfaceFit& fit = *fits[row];
            values(row, r_axis) = (fit.k1_ps + fit.k3_ps * point(c_axis)) / measured(row);
            values(row, c_axis) = (fit.k2_ps + fit.k3_ps * point(r_axis)) / measured(row);
        }
        return values;
    }

    double cost(const Eigen::Vector2d& point) const { return residuals(point).squaredNorm(); }

    Eigen::Vector2d clamp(const Eigen::Vector2d& point) const
    {
        return point.cwiseMax(settings.lower).cwiseMin(settings.upper);
    }

    bool on_bound(const Eigen::Vector2d& point, int axis) const
    {
        return point(axis) <= settings.lower || point(axis) >= settings.upper;
    }

    // A variable on a bound whose descent direction leaves the box
    bool pushed_out(const Eigen::Vector2d& point, int axis, double direction) const
    {
        return (point(axis) <= settings.lower && direction < 0) || (point(axis) >= settings.upper && direction > 0);
    }
};

Problem make_problem(const std::map<int, SurfaceFit>& fits, const std::map<int, double>& measured_ps,
                     const ProjectionSettings& settings)
{
    if (measured_ps.size() < 2)
        fail("the projection needs at least two types for two unknowns, got {}", measured_ps.size());
    if (!(settings.lower > 0 && settings.lower < settings.upper && std::isfinite(settings.upper)))
        fail("projection bounds {} to {} are not an interval of positive scale factors", settings.lower,
             settings.upper);
    if (settings.iteration_limit < 1)
        fail("the projection's iteration limit must be at least 1, got {}", settings.iteration_limit);

    Problem problem;
    problem.settings = settings;
    problem.measured.resize(static_cast<Eigen::Index>(measured_ps.size()));
    for (const auto& [type, period_ps] : measured_ps) {
        const auto fit = fits.find(type);
        if (fit == fits.end())
            fail("type {} has a measured period but no surface fit", type_numeral(type));
        if (!(std::isfinite(period_ps) && period_ps > 0))
            fail("type {}: measured period {} ps must be positive and finite", type_numeral(type), period_ps);
        problem.measured(static_cast<Eigen::Index>(problem.types.size())) = period_ps;
        problem.types.push_back(type);
        problem.fits.push_back(&fit->second);
    }
    return problem;
}

double condition_number(const Eigen::MatrixXd& jacobian)
{
    const Eigen::VectorXd singular = Eigen::JacobiSVD<Eigen::MatrixXd>(jacobian).singularValues();
    return singular.maxCoeff() / singular.minCoeff();
}

// Gauss-Newton step over the variables not held on a bound
Eigen::Vector2d free_step(const Eigen::MatrixXd& jacobian, const Eigen::VectorXd& residuals,
                          const std::array<bool, 2>& held)
{
    std::vector<Eigen::Index> columns;
    for (int axis : {r_axis, c_axis})
        if (!held[axis])
            columns.push_back(axis);

    Eigen::Vector2d step = Eigen::Vector2d::Zero();
    if (columns.empty())
        return step;
    const Eigen::MatrixXd reduced = jacobian(Eigen::all, columns);
    const Eigen::VectorXd solved = Eigen::ColPivHouseholderQR<Eigen::MatrixXd>(reduced).solve(-residuals);
    for (std::size_t index = 0; index < columns.size(); ++index)
        step(columns[index]) = solved(static_cast<Eigen::Index>(index));
    return step;
}

Projection finish(const Problem& problem, const std::string& start, const Eigen::Vector2d& point, int iterations)
{
    Projection result;
    result.start = start;
    result.r_scale = point(r_axis);
    result.c_scale = point(c_axis);
    result.cost = problem.cost(point);
    result.iterations = iterations;
    result.condition_number = condition_number(problem.jacobian(point));

    for (int axis : {r_axis, c_axis}) {
        if (!problem.on_bound(point, axis))
            continue;
        const bool lower = point(axis) <= problem.settings.lower;
        result.active_bounds.push_back(
            {axis == r_axis ? "r_si" : "c_si", lower ? problem.settings.lower : problem.settings.upper, lower});
    }

    for (std::size_t index = 0; index < problem.types.size(); ++index) {
        const double measured = problem.measured(static_cast<Eigen::Index>(index));
        const double surface = problem.fits[index]->period_ps(point(r_axis), point(c_axis));
        result.residuals.push_back(
            {problem.types[index], measured, surface, surface - measured, (surface / measured - 1) * 100});
    }
    return result;
}

}  // namespace

Projection project_from(const std::map<int, SurfaceFit>& fits, const std::map<int, double>& measured_ps,
                        const ScalePoint& start, const ProjectionSettings& settings)
{
    const Problem problem = make_problem(fits, measured_ps, settings);
    if (!(std::isfinite(start.r_scale) && std::isfinite(start.c_scale)))
        fail("projection start {} is not a finite point", start.name);

    Eigen::Vector2d point = problem.clamp(Eigen::Vector2d(start.r_scale, start.c_scale));
    for (int iteration = 0;; ++iteration) {
        const Eigen::VectorXd residuals = problem.residuals(point);
        const Eigen::MatrixXd jacobian = problem.jacobian(point);
        const Eigen::Vector2d gradient = jacobian.transpose() * residuals;

        // CONVERGENCE ON THE PROJECTED GRADIENT
        std::array<bool, 2> held{};
        double projected = 0.0;
        for (int axis : {r_axis, c_axis}) {
            held[axis] = problem.pushed_out(point, axis, -gradient(axis));
            if (!held[axis])
                projected = std::max(projected, std::abs(gradient(axis)));
        }
        const double tolerance =
            settings.gradient_absolute + settings.gradient_relative * jacobian.norm() * residuals.norm();
        if (!std::isfinite(projected))
            fail("projection from {} reached a point where the gradient is not finite", start.name);
        if (projected <= tolerance)
            return finish(problem, start.name, point, iteration);
        if (iteration == settings.iteration_limit)
            fail("projection from {} did not converge within {} iterations (projected gradient {:.3g}, at R {:.6f} "
                 "C {:.6f} x nominal)",
                 start.name, settings.iteration_limit, projected, point(r_axis), point(c_axis));

        // STEP OVER THE FREE VARIABLES
        // A free variable on a bound whose step still points out is held as well, because clamping
        // it would bend the step away from a descent direction.
        Eigen::Vector2d step = free_step(jacobian, residuals, held);
        for (bool changed = true; changed;) {
            changed = false;
            for (int axis : {r_axis, c_axis}) {
                if (!held[axis] && problem.pushed_out(point, axis, step(axis))) {
                    held[axis] = true;
                    changed = true;
                    step = free_step(jacobian, residuals, held);
                }
            }
        }
        if (!(gradient.dot(step) < 0)) {
            step = -gradient;
            for (int axis : {r_axis, c_axis})
                if (problem.pushed_out(point, axis, step(axis)))
                    step(axis) = 0.0;
        }

        // BACKTRACKING ALONG THE PROJECTED PATH
        // Near the minimum the decrease falls below the cost's rounding, which each residual's own
        // rounding sets, so a step within it is taken and the gradient test decides.
        const double cost = residuals.squaredNorm();
        const double rounding = 64 * std::numeric_limits<double>::epsilon() * (residuals.lpNorm<1>() + cost);
        double length = 1.0;
        bool accepted = false;
        for (int halving = 0; halving < halvings && !accepted; ++halving, length /= 2) {
            const Eigen::Vector2d trial = problem.clamp(point + length * step);
            const double decrease = 2 * sufficient_decrease * gradient.dot(trial - point);
            if (trial != point && problem.cost(trial) <= cost + decrease + rounding) {
                point = trial;
                accepted = true;
            }
        }
        if (!accepted)
            fail("projection from {} found no lower cost along its step at R {:.6f} C {:.6f} x nominal (projected "
                 "gradient {:.3g})",
                 start.name, point(r_axis), point(c_axis), projected);
    }
}

std::size_t least_cost(const std::vector<Projection>& projections)
{
    if (projections.empty())
        fail("no projection to choose from");
    std::size_t best = 0;
    for (std::size_t index = 1; index < projections.size(); ++index)
        if (projections[index].cost < projections[best].cost)
            best = index;
    return best;
}

ProjectionRun project(const std::map<int, SurfaceFit>& fits, const std::map<int, double>& measured_ps,
                      const std::vector<ScalePoint>& starts, const ProjectionSettings& settings)
{
    if (starts.empty())
        fail("the projection needs at least one start");
    ProjectionRun run;
    for (const ScalePoint& start : starts)
        run.starts.push_back(project_from(fits, measured_ps, start, settings));
    run.best = run.starts[least_cost(run.starts)];
    return run;
}

}  // namespace wirco::calib
