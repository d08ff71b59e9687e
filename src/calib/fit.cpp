#include "calib/fit.h"

#include <cmath>
#include <fstream>
#include <set>

#include <Eigen/Dense>
#include <nlohmann/json.hpp>

#include "calib/units.h"
#include "common/error.h"
#include "common/text.h"

namespace wirco::calib {

namespace {

constexpr int coefficient_count = 4;

void check_points(const std::vector<FitPoint>& points)
{
    if (points.size() < coefficient_count)
        fail("surface fit needs at least {} points, got {}", coefficient_count, points.size());

    std::set<std::string> names;
    for (const FitPoint& point : points) {
        if (point.name.empty())
            fail("surface fit point at R {} C {} has no name", point.r_scale, point.c_scale);
        if (!names.insert(point.name).second)
            fail("surface fit point '{}' appears twice", point.name);
        if (!std::isfinite(point.r_scale) || point.r_scale <= 0.0 || !std::isfinite(point.c_scale) ||
            point.c_scale <= 0.0)
            fail("surface fit point '{}': scales R {} C {} must be positive and finite", point.name,
                 point.r_scale, point.c_scale);
        if (!std::isfinite(point.period_ps) || point.period_ps <= 0.0)
            fail("surface fit point '{}': period {} ps must be positive and finite", point.name,
                 point.period_ps);
    }
}

}  // namespace

double SurfaceFit::period_ps(double r_scale, double c_scale) const
{
    return k1_ps * r_scale + k2_ps * c_scale + k3_ps * r_scale * c_scale + k4_ps;
}

SurfaceFit fit_surface(const std::vector<FitPoint>& points)
{
    check_points(points);

    // DESIGN MATRIX
    const auto rows = static_cast<Eigen::Index>(points.size());
    Eigen::MatrixXd design(rows, coefficient_count);
    Eigen::VectorXd periods(rows);
    for (Eigen::Index row = 0; row < rows; ++row) {
        const FitPoint& point = points[static_cast<std::size_t>(row)];
        design.row(row) << point.r_scale, point.c_scale, point.r_scale * point.c_scale, 1.0;
        periods(row) = point.period_ps;
    }

    // LEAST SQUARES
    const Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(design);
    if (qr.rank() < coefficient_count) {
        std::string names;
        for (const FitPoint& point : points)
            names += fmt::format("{}{}", names.empty() ? "" : ", ", point.name);
        fail("surface fit over {} is rank deficient (rank {} of {})", names, qr.rank(), coefficient_count);
    }
    const Eigen::VectorXd coefficients = qr.solve(periods);

    SurfaceFit fit;
    fit.k1_ps = coefficients(0);
    fit.k2_ps = coefficients(1);
    fit.k3_ps = coefficients(2);
    fit.k4_ps = coefficients(3);

    const Eigen::VectorXd singular = Eigen::JacobiSVD<Eigen::MatrixXd>(design).singularValues();
    fit.condition_number = singular.maxCoeff() / singular.minCoeff();

    // RESIDUALS
    for (const FitPoint& point : points) {
        FitResidual residual;
        residual.name = point.name;
        residual.r_scale = point.r_scale;
        residual.c_scale = point.c_scale;
        residual.simulated_ps = point.period_ps;
        residual.fitted_ps = fit.period_ps(point.r_scale, point.c_scale);
        residual.residual_ps = residual.fitted_ps - residual.simulated_ps;
        residual.residual_pct = 100.0 * residual.residual_ps / residual.simulated_ps;
        fit.residuals.push_back(residual);
    }
    return fit;
}

std::map<int, SurfaceFit> fit_corner_periods(const std::vector<CornerPeriod>& rows, const std::vector<int>& types)
{
    std::map<int, std::vector<FitPoint>> points;
    for (const CornerPeriod& row : rows) {
        if (row.type < 1 || row.type > 4)
            fail("corner periods hold type {}, outside I to IV", row.type);
        points[row.type].push_back({row.r_scale, row.c_scale, row.period_ps, row.corner});
    }

    std::map<int, SurfaceFit> fits;
    if (types.empty())
        fail("no oscillator type is named for the fit");
    for (int type : types) {
        auto found = points.find(type);
        if (found == points.end())
            fail("corner periods hold no rows for type {}", type_numeral(type));
        try {
            fits.emplace(type, fit_surface(found->second));
        } catch (const Error& error) {
            fail("type {}: {}", type_numeral(type), error.what());
        }
    }
    return fits;
}

void write_fit_report(const std::map<int, SurfaceFit>& fits, const std::filesystem::path& text_path,
                      const std::filesystem::path& json_path)
{
    if (fits.empty())
        fail("no surface fits to report");

    // TEXT TABLE
    std::string text = "Surface fit D = k1 R + k2 C + k3 R C + k4, with R and C as scale factors against nominal\n\n";
    text += fmt::format("{:<6}{:>12}{:>12}{:>12}{:>12}{:>12}\n", "type", "k1", "k2", "k3", "k4", "condition");
    for (const auto& [type, fit] : fits) {
        text += fmt::format("{:<6}{:>12}{:>12}{:>12}{:>12}{:>12.1f}\n", type_numeral(type), format_ps(fit.k1_ps),
                            format_ps(fit.k2_ps), format_ps(fit.k3_ps), format_ps(fit.k4_ps),
                            fit.condition_number);
    }

    text += fmt::format("\n{:<6}{:<10}{:>18}{:>18}{:>12}{:>12}{:>12}{:>12}\n", "type", "corner", "C", "R",
                        "simulated", "fitted", "residual", "residual");
    for (const auto& [type, fit] : fits) {
        for (const FitResidual& residual : fit.residuals) {
            text += fmt::format("{:<6}{:<10}{:>18}{:>18}{:>12}{:>12}{:>12}{:>12}\n", type_numeral(type),
                                residual.name, format_scale(residual.c_scale), format_scale(residual.r_scale),
                                format_ps(residual.simulated_ps), format_ps(residual.fitted_ps),
                                format_ps(residual.residual_ps), format_pct(residual.residual_pct));
        }
    }

    // JSON
    nlohmann::json types = nlohmann::json::array();
    for (const auto& [type, fit] : fits) {
        nlohmann::json residuals = nlohmann::json::array();
        for (const FitResidual& residual : fit.residuals) {
            residuals.push_back({{"corner", residual.name},
                                 {"c_scale", residual.c_scale},
                                 {"r_scale", residual.r_scale},
                                 {"simulated_ps", residual.simulated_ps},
                                 {"fitted_ps", residual.fitted_ps},
                                 {"residual_ps", residual.residual_ps},
                                 {"residual_pct", residual.residual_pct}});
        }
        types.push_back({{"type", type_numeral(type)},
                         {"k1_ps", fit.k1_ps},
                         {"k2_ps", fit.k2_ps},
                         {"k3_ps", fit.k3_ps},
                         {"k4_ps", fit.k4_ps},
                         {"condition_number", fit.condition_number},
                         {"residuals", residuals}});
    }
    const nlohmann::json report = {{"model", "D = k1 R + k2 C + k3 R C + k4"}, {"types", types}};

    write_text(text_path, text);
    write_text(json_path, report.dump(2) + "\n");
}

}  // namespace wirco::calib
