#include "calib/calibration.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "calib/units.h"
#include "common/error.h"

namespace wirco::calib {

namespace {

struct PeriodRange {
    double shortest_ps = 0.0;
    double longest_ps = 0.0;
};

PeriodRange corner_range(const std::vector<CornerPeriod>& corner_periods, int type)
{
    PeriodRange range{INFINITY, -INFINITY};
    for (const CornerPeriod& row : corner_periods) {
        if (row.type != type)
            continue;
        range.shortest_ps = std::min(range.shortest_ps, row.period_ps);
        range.longest_ps = std::max(range.longest_ps, row.period_ps);
    }
    if (!(range.shortest_ps <= range.longest_ps))
        fail("type {} has no corner periods to judge its measured period against", type_numeral(type));
    return range;
}

std::string where(const MeasuredFile& measured, const MeasuredPeriod& row)
{
    return fmt::format("{} line {}, type {}, {}", measured.source, row.line, type_numeral(row.type),
                       measured.period_column);
}

std::string bound_text(const ActiveBound& bound)
{
    return fmt::format("{} sits on its {} bound {}", bound.axis == "r_si" ? "R_si" : "C_si",
                       bound.lower ? "lower" : "upper", format_scale(bound.value));
}

constexpr std::string_view no_spread_reason =
    "no samples were given (--samples FILE --point NAME), so the spread of (R_si, C_si) was not estimated";

nlohmann::json axis_json(const AxisSpread& axis)
{
    return {{"sigma", axis.sigma},
            {"sigma_pct", axis.sigma_pct},
            {"percentile_2_5", axis.low},
            {"percentile_97_5", axis.high}};
}

nlohmann::json spread_json(const Calibration& calibration)
{
    const ProjectionSpread& spread = *calibration.spread;
    return {{"samples", calibration.samples_path},
            {"samples_sha256", calibration.samples_sha256},
            {"point", spread.point},
            {"sample_count", spread.samples},
            {"resamples", spread.resamples},
            {"seed", spread.seed},
            {"scale", "x nominal"},
            {"r_si", axis_json(spread.r_si)},
            {"c_si", axis_json(spread.c_si)}};
}

std::string spread_markdown(const Calibration& calibration)
{
    std::string text = "\n## Spread\n\n";
    if (!calibration.spread) {
        text += "No samples were given (`--samples FILE --point NAME`), so the spread of (R_si, C_si) was not "
                "estimated.\n";
        return text;
    }

    const ProjectionSpread& spread = *calibration.spread;
    const Projection& best = calibration.projection.best;
    text += fmt::format("The spread comes from {} bootstrap resamples (seed {}) of the {} samples at point {} in `{}` "
                        "(SHA-256 `{}`), whose medians are the measured periods within {:g} ppm. Each resample draws "
                        "whole samples with replacement, takes every type's median and projects it from the same "
                        "starts. The bootstrap is centred on the sample median, so it shows the median's noise and "
                        "not its bias against the nominal-device period.\n\n",
                        spread.resamples, spread.seed, spread.samples, spread.point, calibration.samples_path,
                        calibration.samples_sha256, median_match * 1e6);
    text += "| Axis | Calibrated | Sigma | Sigma | 2.5 % percentile | 97.5 % percentile |\n|---|---|---|---|---|---|\n";
    const auto row = [](std::string_view axis, double value, const AxisSpread& spread_of) {
        return fmt::format("| {} | {} | {:.5f} x nominal | {} | {:.4f} x nominal | {:.4f} x nominal |\n", axis,
                           format_scale(value), spread_of.sigma, format_pct(spread_of.sigma_pct), spread_of.low,
                           spread_of.high);
    };
    text += row("C_si", best.c_scale, spread.c_si);
    text += row("R_si", best.r_scale, spread.r_si);
    return text;
}

}  // namespace

std::map<int, double> measured_periods(const MeasuredFile& measured)
{
    std::map<int, double> periods;
    for (const MeasuredPeriod& row : measured.rows)
        periods[row.type] = row.period_ps;
    return periods;
}

void check_sample_medians(const MeasuredFile& measured, const SamplesFile& samples, std::string_view point)
{
    const PointSamples at_point = point_samples(samples, point);
    const std::map<int, double> medians = point_medians(at_point);
    for (const MeasuredPeriod& row : measured.rows) {
        const double median_ps = medians.at(row.type);
        const double difference = std::abs(row.period_ps / median_ps - 1);
        if (difference <= median_match)
            continue;
        fail("type {}: {} line {} gives {:.4f} ps, but the median of the {} samples at point {} in {} is {:.6f} ps "
             "({:.3g} ppm apart, more than {:g} ppm), so these samples did not make the measured file",
             type_numeral(row.type), measured.source, row.line, row.period_ps, at_point.samples.size(), point,
             samples.source, median_ps, difference * 1e6, median_match * 1e6);
    }

    // The counts are compared after every median, so that samples of another measurement are named as such.
    for (const MeasuredPeriod& row : measured.rows) {
        const std::size_t count = at_point.periods_ps.at(row.type).size();
        if (static_cast<std::size_t>(row.samples) == count)
            continue;
        fail("type {}: {} line {} gives samples {}, but {} holds {} samples of type {} at point {}",
             type_numeral(row.type), measured.source, row.line, row.samples, samples.source, count,
             type_numeral(row.type), point);
    }
}

std::vector<Flag> calibration_flags(const MeasuredFile& measured, const Projection& point,
                                    const std::vector<CornerPeriod>& corner_periods)
{
    std::vector<Flag> flags;

    // BOUNDS
    for (const ActiveBound& bound : point.active_bounds)
        flags.push_back({"bound", 0, 0,
                         fmt::format("{}, with the periods of {} read as {}", bound_text(bound), measured.source,
                                     measured.period_column)});

    // RESIDUALS
    for (const TypeResidual& residual : point.residuals) {
        if (std::abs(residual.residual_pct) <= residual_flag_pct)
            continue;
        const MeasuredPeriod& row = measured.row(residual.type);
        flags.push_back({"residual", row.type, row.line,
                         fmt::format("{}: the surface misses D_si by {} ({}), more than {}", where(measured, row),
                                     format_ps(residual.residual_ps), format_pct(residual.residual_pct),
                                     format_pct(residual_flag_pct))});
    }

    // RANGE
    // Written as "not inside", so that a value that is not finite raises the flag.
    for (const MeasuredPeriod& row : measured.rows) {
        const PeriodRange range = corner_range(corner_periods, row.type);
        const double low = range_low * range.shortest_ps;
        const double high = range_high * range.longest_ps;
        if (row.period_ps >= low && row.period_ps <= high)
            continue;
        flags.push_back({"range", row.type, row.line,
                         fmt::format("{}: D_si {} lies outside {} to {} times the type's corner periods ({} to {})",
                                     where(measured, row), format_ps(row.period_ps), range_low, range_high,
                                     format_ps(low), format_ps(high))});
    }
    return flags;
}

std::string calibration_json(const Calibration& calibration)
{
    const Projection& best = calibration.projection.best;
    nlohmann::json types = nlohmann::json::array();
    for (const TypeResidual& residual : best.residuals)
        types.push_back({{"type", type_numeral(residual.type)},
                         {"line", calibration.measured.row(residual.type).line},
                         {"measured_ps", residual.measured_ps},
                         {"surface_ps", residual.surface_ps},
                         {"residual_ps", residual.residual_ps},
                         {"residual_pct", residual.residual_pct}});

    nlohmann::json bounds = nlohmann::json::array();
    for (const ActiveBound& bound : best.active_bounds)
        bounds.push_back({{"axis", bound.axis}, {"value", bound.value}, {"lower", bound.lower}});

    nlohmann::json starts = nlohmann::json::array();
    for (const Projection& start : calibration.projection.starts)
        starts.push_back({{"start", start.start},
                          {"r_si", start.r_scale},
                          {"c_si", start.c_scale},
                          {"cost", start.cost},
                          {"iterations", start.iterations}});

    nlohmann::json flags = nlohmann::json::array();
    for (const Flag& flag : calibration.flags) {
        nlohmann::json entry = {{"kind", flag.kind}, {"message", flag.message}};
        if (flag.type != 0) {
            entry["type"] = type_numeral(flag.type);
            entry["line"] = flag.line;
        }
        flags.push_back(entry);
    }

    nlohmann::json result = {
        {"measured", calibration.measured_path},
        {"measured_sha256", calibration.measured_sha256},
        {"period_column", calibration.measured.period_column},
        {"comments", calibration.measured.comments},
        {"r_si", best.r_scale},
        {"c_si", best.c_scale},
        {"scale", "x nominal"},
        {"cost", best.cost},
        {"start", best.start},
        {"iterations", best.iterations},
        {"condition_number", best.condition_number},
        {"active_bounds", bounds},
        {"types", types},
        {"starts", starts},
        {"flags", flags},
    };
    result["spread"] = calibration.spread ? spread_json(calibration) : nlohmann::json(nullptr);
    if (!calibration.spread)
        result["spread_reason"] = no_spread_reason;
    result["inputs"] = provenance_json(calibration.provenance);
    return result.dump(2) + "\n";
}

std::string calibration_markdown(const Calibration& calibration)
{
    const Projection& best = calibration.projection.best;
    const auto flagged = [&](std::string_view kind, int type) {
        return std::any_of(calibration.flags.begin(), calibration.flags.end(),
                           [&](const Flag& flag) { return flag.kind == kind && flag.type == type; });
    };
    const auto bound_mark = [&](std::string_view axis) {
        const bool on_bound = std::any_of(best.active_bounds.begin(), best.active_bounds.end(),
                                          [&](const ActiveBound& bound) { return bound.axis == axis; });
        return on_bound && flagged("bound", 0) ? " (flagged: bound)" : "";
    };

    // FLAGS
    std::string text = "# Calibration\n\n## Flags\n\n";
    if (calibration.flags.empty())
        text += "None was raised.\n";
    for (const Flag& flag : calibration.flags)
        text += fmt::format("- {}: {}\n", flag.kind, flag.message);
    if (!calibration.flags.empty())
        text += "\nNo models may be written from this calibration, and each flagged value is marked below.\n";

    // RESULT
    text += fmt::format("\nThe measured periods were read from `{}` (column `{}`, SHA-256 `{}`).\n",
                        calibration.measured_path, calibration.measured.period_column, calibration.measured_sha256);
    if (!calibration.measured.comments.empty()) {
        text += "Its comment lines:\n\n";
        for (const std::string& comment : calibration.measured.comments)
            text += fmt::format("> {}\n", comment);
    }

    text += "\n## Calibrated point\n\n| Axis | Scale factor |\n|---|---|\n";
    text += fmt::format("| C_si | {}{} |\n| R_si | {}{} |\n\n", format_scale(best.c_scale), bound_mark("c_si"),
                        format_scale(best.r_scale), bound_mark("r_si"));
    text += fmt::format("The least cost ({:.3e}, sum of squared relative residuals) came from the start at {}, after {} "
                        "iterations. The Jacobian's condition number there is {:.1f}.",
                        best.cost, best.start, best.iterations, best.condition_number);
    if (best.active_bounds.empty()) {
        text += " No bound is active.\n";
    } else {
        for (const ActiveBound& bound : best.active_bounds)
            text += fmt::format(" {}.", bound_text(bound));
        text += "\n";
    }

    text += "\n| Type | Line | Measured | Surface | Residual | Residual |\n|---|---|---|---|---|---|\n";
    for (const TypeResidual& residual : best.residuals)
        text += fmt::format("| {} | {} | {}{} | {} | {} | {}{} |\n", type_numeral(residual.type),
                            calibration.measured.row(residual.type).line, format_ps(residual.measured_ps),
                            flagged("range", residual.type) ? " (flagged: range)" : "",
                            format_ps(residual.surface_ps), format_ps(residual.residual_ps),
                            format_pct(residual.residual_pct),
                            flagged("residual", residual.type) ? " (flagged: residual)" : "");

    text += "\n## Starts\n\n| Start | C_si | R_si | Cost | Iterations |\n|---|---|---|---|---|\n";
    for (const Projection& start : calibration.projection.starts)
        text += fmt::format("| {} | {} | {} | {:.3e} | {} |\n", start.start, format_scale(start.c_scale),
                            format_scale(start.r_scale), start.cost, start.iterations);

    text += spread_markdown(calibration);
    text += provenance_markdown(calibration.provenance);
    return text;
}

}  // namespace wirco::calib
