#include "report/findings.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "calib/units.h"
#include "common/error.h"
#include "common/text.h"

namespace wirco::report {

namespace {

using calib::format_pct;
using calib::format_ps;
using calib::format_scale;
using calib::type_numeral;
using nlohmann::json;

// FORMATS
std::string format_distance(double distance)
{
    return fmt::format("{:.4f} x nominal", distance);
}

std::string format_offset(double offset)
{
    return fmt::format("{:+.4f} x nominal", std::abs(offset) < 5e-5 ? 0.0 : offset);
}

std::string format_slope(double slope)
{
    return fmt::format("{:+.2f} %/mm", std::abs(slope) < 5e-3 ? 0.0 : slope);
}

std::string format_length(double length_um)
{
    return fmt::format("{:g} um", length_um);
}

std::string format_signed_pct(double percent)
{
    return fmt::format("{:+.2f} %", std::abs(percent) < 5e-3 ? 0.0 : percent);
}

std::string names_joined(const std::vector<std::string>& names)
{
    std::string text;
    for (std::size_t index = 0; index < names.size(); ++index) {
        if (index > 0)
            text += index + 1 == names.size() ? " and " : ", ";
        text += names[index];
    }
    return text;
}

std::string types_joined(const std::vector<int>& types)
{
    std::vector<std::string> numerals;
    for (int type : types)
        numerals.push_back(type_numeral(type));
    return names_joined(numerals);
}

std::string optimistic_sign(CornerRole role)
{
    switch (role) {
    case CornerRole::max:
        return "negative";
    case CornerRole::min:
        return "positive";
    case CornerRole::none:
        break;
    }
    return "none";
}

std::string optimism_word(CornerRole role, bool is_optimistic)
{
    if (role == CornerRole::none)
        return "no role";
    return is_optimistic ? "optimistic" : "safe";
}

const OscillatorWire& wire_of(const std::vector<OscillatorWire>& wires, int type)
{
    for (const OscillatorWire& wire : wires) {
        if (wire.type == type)
            return wire;
    }
    fail("type {} has no stage wire in the findings setup", type_numeral(type));
}

// CORNERS
std::vector<calib::ScalePoint> corners_of(const std::vector<calib::CornerPeriod>& rows, const std::string& source)
{
    std::vector<calib::ScalePoint> corners;
    std::map<std::string, std::size_t> index_of;
    for (const calib::CornerPeriod& row : rows) {
        auto found = index_of.find(row.corner);
        if (found == index_of.end()) {
            try {
                corner_role(row.corner);
            } catch (const Error& error) {
                fail("{}: {}", source, error.what());
            }
            index_of.emplace(row.corner, corners.size());
            corners.push_back({row.corner, row.c_scale, row.r_scale});
            continue;
        }
        const calib::ScalePoint& corner = corners[found->second];
        if (corner.c_scale != row.c_scale || corner.r_scale != row.r_scale)
            fail("{}: corner {} of type {} lies at ({}, {}), but at ({}, {}) for another type", source, row.corner,
                 type_numeral(row.type), row.c_scale, row.r_scale, corner.c_scale, corner.r_scale);
    }
    return corners;
}

std::vector<CornerError> corner_errors(const CalibrationResult& calibration,
                                       const std::vector<calib::CornerPeriod>& rows,
                                       const std::vector<calib::ScalePoint>& corners, const std::string& source)
{
    std::vector<CornerError> errors;
    for (const TypeResult& type : calibration.types) {
        for (const calib::ScalePoint& corner : corners) {
            auto row = std::find_if(rows.begin(), rows.end(), [&](const calib::CornerPeriod& candidate) {
                return candidate.type == type.type && candidate.corner == corner.name;
            });
            if (row == rows.end())
                fail("{} holds no period of type {} at corner {}", source, type_numeral(type.type), corner.name);
            errors.push_back({type.type, corner.name, corner_role(corner.name), row->period_ps, type.measured_ps,
                              (row->period_ps - type.measured_ps) / type.measured_ps * 100.0});
        }
    }
    return errors;
}

// VERDICT
std::vector<std::string> verdict_sentences(const Findings& findings)
{
    std::vector<std::string> sentences;
    const NearestCorners& nearest = *findings.nearest;
    if (nearest.nearest.size() == 1)
        sentences.push_back(fmt::format("The nearest corner is {}, {} from (C_si, R_si).", nearest.nearest.front(),
                                        format_distance(nearest.distance)));
    else
        sentences.push_back(fmt::format("The nearest corners are {}, each {} from (C_si, R_si).",
                                        names_joined(nearest.nearest), format_distance(nearest.distance)));

    const HullVerdict& hull = *findings.hull;
    const std::string edge = fmt::format("the edge from {} to {}", hull.nearest_edge.from, hull.nearest_edge.to);
    switch (hull.place) {
    case HullPlace::outside:
        sentences.push_back(fmt::format("The point lies outside the span of the corners, {} beyond {}.",
                                        format_distance(hull.distance),
                                        hull.nearest_vertex.empty() ? edge : "corner " + hull.nearest_vertex));
        break;
    case HullPlace::boundary:
        sentences.push_back(fmt::format("The point lies on the boundary of the corners' span, {} from {}.",
                                        format_distance(hull.distance), edge));
        break;
    case HullPlace::inside:
        sentences.push_back(fmt::format("The point lies inside the span of the corners, {} from {}.",
                                        format_distance(hull.distance), edge));
        break;
    }

    const auto role_sentence = [](const std::optional<CornerError>& worst, std::string_view corners,
                                  std::string_view checks, std::string_view side) {
        if (!worst)
            return fmt::format("No {} corner puts any type's period {} silicon's, so none is optimistic for {} "
                               "checks.",
                               corners, side, checks);
        return fmt::format("Of the {} corners, {} is the most optimistic for {} checks, because it puts type {}'s "
                           "period {} {} silicon's.",
                           corners, worst->corner, checks, type_numeral(worst->type),
                           format_pct(std::abs(worst->error_pct)), side);
    };
    sentences.push_back(role_sentence(findings.worst_max, "max", "setup", "below"));
    sentences.push_back(role_sentence(findings.worst_min, "min", "hold", "above"));
    return sentences;
}

// MARKDOWN SECTIONS
std::string point_markdown(const Findings& findings)
{
    const CalibrationResult& calibration = findings.calibration;
    std::string text = "## Calibrated point\n\n";
    const std::string marker = calibration.flags.empty() ? "" : " (flagged)";
    text += "| Axis | Calibrated | Sigma |\n|---|---|---|\n";
    const auto row = [&](std::string_view axis, double value, const std::optional<AxisSigma>& sigma) {
        return fmt::format("| {} | {}{} | {} |\n", axis, format_scale(value), marker,
                           sigma ? fmt::format("{:.5f} x nominal ({})", sigma->sigma, format_pct(sigma->sigma_pct))
                                 : std::string("not estimated"));
    };
    const auto& spread = calibration.spread;
    text += row("C_si", calibration.c_si, spread ? std::optional<AxisSigma>(spread->c_si) : std::nullopt);
    text += row("R_si", calibration.r_si, spread ? std::optional<AxisSigma>(spread->r_si) : std::nullopt);
    text += "\n";
    if (spread)
        text += fmt::format("The sigma is the bootstrap spread over the {} samples at point {} in `{}` ({} "
                            "resamples).\n\n",
                            spread->samples, spread->point, calibration.samples, spread->resamples);
    else
        text += "No samples were given, so the spread of the point was not estimated.\n\n";

    text += "| Type | D_si (measured median) | Surface at (C_si, R_si) | Residual | Residual |\n"
            "|---|---|---|---|---|\n";
    for (const TypeResult& type : calibration.types)
        text += fmt::format("| {} | {} | {} | {} | {} |\n", type_numeral(type.type), format_ps(type.measured_ps),
                            format_ps(type.surface_ps), format_ps(type.residual_ps), format_pct(type.residual_pct));
    return text;
}

std::string nearest_markdown(const Findings& findings)
{
    std::string text = "\n## Nearest corner\n\n| Corner | C | R | Distance from (C_si, R_si) |\n|---|---|---|---|\n";
    for (std::size_t index = 0; index < findings.corners.size(); ++index) {
        const calib::ScalePoint& corner = findings.corners[index];
        const CornerDistance& distance = findings.nearest->all[index];
        const bool nearest = std::find(findings.nearest->nearest.begin(), findings.nearest->nearest.end(),
                                       corner.name) != findings.nearest->nearest.end();
        text += fmt::format("| {}{} | {} | {} | {} |\n", corner.name, nearest ? " (nearest)" : "",
                            format_scale(corner.c_scale), format_scale(corner.r_scale),
                            format_distance(distance.distance));
    }
    text += fmt::format("\nDistances are Euclidean in (C, R) scale space. Corners within {:g} x nominal of the least "
                        "distance are named together.\n",
                        tie_tolerance);

    const HullVerdict& hull = *findings.hull;
    text += "\n## Inside or outside the corners\n\n";
    text += fmt::format("The corners span a hull with vertices {} (counter-clockwise in (C, R)). The point lies "
                        "**{}**, {} from the hull's boundary, nearest to the edge from {} to {}",
                        names_joined(hull.vertices),
                        place_name(hull.place), format_distance(hull.distance), hull.nearest_edge.from,
                        hull.nearest_edge.to);
    text += hull.nearest_vertex.empty() ? ".\n" : fmt::format(" at its corner {}.\n", hull.nearest_vertex);
    text += fmt::format("A point within {} of the boundary, on either side, reads on the boundary.\n",
                        format_distance(boundary_band));
    return text;
}

std::string errors_markdown(const Findings& findings, bool judged)
{
    std::string text = "\n## Period error at every corner\n\n";
    text += "Each error is (D at corner - D_si) / D_si, with D at corner from the corner sweep with nominal devices "
            "and D_si the measured median.";
    if (judged)
        text += " A max corner serves setup checks and is optimistic where its error is negative. A min corner "
                "serves hold checks and is optimistic where its error is positive. Nominal has no role.";
    text += "\n\n| Corner | Role |";
    std::vector<int> types;
    for (const TypeResult& type : findings.calibration.types) {
        types.push_back(type.type);
        text += fmt::format(" Type {} |", type_numeral(type.type));
    }
    text += "\n|---|---|";
    for (std::size_t index = 0; index < types.size(); ++index)
        text += "---|";
    text += "\n";

    for (const calib::ScalePoint& corner : findings.corners) {
        text += fmt::format("| {} | {} |", corner.name, role_name(corner_role(corner.name)));
        for (int type : types) {
            auto error = std::find_if(findings.errors.begin(), findings.errors.end(), [&](const CornerError& entry) {
                return entry.type == type && entry.corner == corner.name;
            });
            text += fmt::format(" {}{} |", format_signed_pct(error->error_pct),
                                judged && optimistic(*error) ? " (optimistic)" : "");
        }
        text += "\n";
    }
    return text;
}

std::string margins_markdown(const Findings& findings)
{
    const std::vector<LongWireMargin>& margins = findings.margins;
    const LongWireMargin& first = margins.front();
    std::string text = "\n## Long-wire margin\n\n";
    text += fmt::format("The margin of a {} wire at each corner is type {}'s own signed period error. It is "
                        "optimistic where it is negative at a max corner or positive at a min corner. The slopes "
                        "are taken only between neighbouring lengths at the same width, over the difference of the "
                        "two lengths, because one line through every length gives the wrong sign for the longest "
                        "wire.\n\n",
                        format_length(first.length_um), type_numeral(first.type));
    text += fmt::format("| Corner | Role | Margin ({}, type {}) | Sign |", format_length(first.length_um),
                        type_numeral(first.type));
    for (const LengthSlope& slope : first.slopes)
        text += fmt::format(" Slope {} to {} ({} to {}) |", type_numeral(slope.from_type), type_numeral(slope.to_type),
                            format_length(slope.from_um), format_length(slope.to_um));
    text += "\n|---|---|---|---|";
    for (std::size_t index = 0; index < first.slopes.size(); ++index)
        text += "---|";
    text += "\n";

    for (const LongWireMargin& margin : margins) {
        text += fmt::format("| {} | {} | {} | {} |", margin.corner, role_name(margin.role),
                            format_signed_pct(margin.margin_pct), optimism_word(margin.role, margin.optimistic));
        for (const LengthSlope& slope : margin.slopes)
            text += fmt::format(" {} |", format_slope(slope.slope_pct_per_mm));
        text += "\n";
    }
    return text;
}

std::string optimistic_markdown(const Findings& findings)
{
    std::string text = "\n## Most optimistic errors\n\n| Role | Corner | Type | Error |\n|---|---|---|---|\n";
    const auto row = [](std::string_view role, const std::optional<CornerError>& worst) {
        if (!worst)
            return fmt::format("| {} | none optimistic | | |\n", role);
        return fmt::format("| {} | {} | {} | {} |\n", role, worst->corner, type_numeral(worst->type),
                           format_signed_pct(worst->error_pct));
    };
    text += row("max (setup)", findings.worst_max);
    text += row("min (hold)", findings.worst_min);
    return text;
}

std::string scribe_markdown(const Findings& findings, bool judged)
{
    std::string text = "\n## Scribe-line pair\n\n";
    if (!findings.setup.scribe) {
        text += "No scribe-line pair was given (`--scribe-c C --scribe-r R`).\n";
        return text;
    }
    const ScribePair& pair = *findings.setup.scribe;
    text += fmt::format("The scribe-line pair was given as `--scribe-c {}` and `--scribe-r {}`, that is C {} and R {}.",
                        pair.c_scale, pair.r_scale, format_scale(pair.c_scale), format_scale(pair.r_scale));
    if (!judged) {
        text += " It is not compared with a flagged point.\n";
        return text;
    }
    const ScribeFinding& scribe = *findings.scribe;
    text += "\n\n| Figure | Value |\n|---|---|\n";
    text += fmt::format("| Distance from (C_si, R_si) | {} |\n", format_distance(scribe.distance));
    text += fmt::format("| C offset (scribe minus C_si) | {} |\n", format_offset(scribe.c_offset));
    text += fmt::format("| R offset (scribe minus R_si) | {} |\n", format_offset(scribe.r_offset));
    text += fmt::format("| Nearest corner | {} at {} |\n", names_joined(scribe.nearest.nearest),
                        format_distance(scribe.nearest.distance));
    return text;
}

std::string fits_markdown(const Findings& findings)
{
    std::string text = "\n## Fit table\n\nD = k1 R + k2 C + k3 R C + k4, with R and C as scale factors against "
                       "nominal.\n\n| Type | k1 | k2 | k3 | k4 | Condition number |\n|---|---|---|---|---|---|\n";
    for (const auto& [type, fit] : findings.fits)
        text += fmt::format("| {} | {} | {} | {} | {} | {:.1f} |\n", type_numeral(type), format_ps(fit.k1_ps),
                            format_ps(fit.k2_ps), format_ps(fit.k3_ps), format_ps(fit.k4_ps), fit.condition_number);

    text += "\n| Type | Corner | Simulated | Fitted | Residual | Residual |\n|---|---|---|---|---|---|\n";
    for (const auto& [type, fit] : findings.fits) {
        for (const calib::FitResidual& residual : fit.residuals)
            text += fmt::format("| {} | {} | {} | {} | {} | {} |\n", type_numeral(type), residual.name,
                                format_ps(residual.simulated_ps), format_ps(residual.fitted_ps),
                                format_ps(residual.residual_ps), format_pct(residual.residual_pct));
    }
    return text;
}

std::string layer_markdown(const Findings& findings, bool judged)
{
    const FindingsSetup& setup = findings.setup;
    const CalibrationResult& calibration = findings.calibration;
    std::string text = "\n## Layer RC\n\n";
    if (!judged) {
        text += "No layer RC or SPEF was written, because the calibration raised flags.\n";
        return text;
    }
    text += fmt::format("The SPEF of each oscillator carries its {} wire at its own width, scaled by R_si and C_si. "
                        "`layer_rc.tcl` carries one value per layer, at the layer's minimum width, so a wider wire "
                        "routed by a flow that sources it is given the minimum-width value.\n\n",
                        setup.layer);
    text += "| Written to | Width | Types | R | C |\n|---|---|---|---|---|\n";
    for (const WidthRc& width : setup.widths) {
        std::vector<int> types;
        for (const OscillatorWire& wire : setup.wires) {
            if (wire.width_um == width.width_um)
                types.push_back(wire.type);
        }
        text += fmt::format("| SPEF | {:g} um | {} | {:.4f} ohm/um | {:.5f} fF/um |\n", width.width_um,
                            types_joined(types), width.ohm_per_um * calibration.r_si,
                            width.ff_per_um * calibration.c_si);
    }
    const WidthRc& minimum = setup.minimum_width;
    text += fmt::format("| `layer_rc.tcl` (`set_layer_rc -layer {}`) | {:g} um | every wire | {:.4e} kohm/um | {:.4e} "
                        "pF/um |\n",
                        setup.layer, minimum.width_um, minimum.ohm_per_um * calibration.r_si * 1e-3,
                        minimum.ff_per_um * calibration.c_si * 1e-3);
    return text;
}

// JSON SECTIONS
json corner_error_json(const CornerError& error)
{
    return {{"type", type_numeral(error.type)},
            {"corner", error.corner},
            {"role", role_name(error.role)},
            {"corner_ps", error.corner_ps},
            {"measured_ps", error.measured_ps},
            {"error_pct", error.error_pct},
            {"optimistic", optimistic(error)}};
}

json nearest_json(const NearestCorners& nearest)
{
    json distances = json::array();
    for (const CornerDistance& corner : nearest.all)
        distances.push_back({{"corner", corner.name}, {"distance", corner.distance}});
    return {{"nearest", nearest.nearest}, {"distance", nearest.distance}, {"distances", distances}};
}

}  // namespace

// SCRIBE PAIR
std::optional<ScribePair> scribe_pair(const std::optional<std::string>& c_text,
                                      const std::optional<std::string>& r_text)
{
    if (!c_text && !r_text)
        return std::nullopt;
    if (!c_text || !r_text)
        fail("--scribe-c and --scribe-r must be given together, and only {} was given",
             c_text ? "--scribe-c" : "--scribe-r");

    const auto value = [](const std::string& text, std::string_view option) {
        const std::optional<double> number = finite_number(text);
        if (!number)
            fail("{} '{}' is not a number", option, text);
        if (!(*number > 0))
            fail("{} {} is not a positive scale factor", option, text);
        return *number;
    };
    return ScribePair{value(*c_text, "--scribe-c"), value(*r_text, "--scribe-r")};
}

// ROLES
CornerRole corner_role(std::string_view corner)
{
    if (corner == "Cmax" || corner == "RCmax")
        return CornerRole::max;
    if (corner == "Cmin" || corner == "RCmin")
        return CornerRole::min;
    if (corner == "nominal")
        return CornerRole::none;
    fail("corner {} has no role: the findings know nominal, Cmax, RCmax, Cmin and RCmin", corner);
}

std::string_view role_name(CornerRole role)
{
    switch (role) {
    case CornerRole::max:
        return "max";
    case CornerRole::min:
        return "min";
    case CornerRole::none:
        break;
    }
    return "none";
}

bool optimistic(const CornerError& error)
{
    switch (error.role) {
    case CornerRole::max:
        return error.error_pct < 0.0;
    case CornerRole::min:
        return error.error_pct > 0.0;
    case CornerRole::none:
        break;
    }
    return false;
}

std::optional<CornerError> worst_optimistic(const std::vector<CornerError>& errors, CornerRole role)
{
    std::optional<CornerError> worst;
    for (const CornerError& error : errors) {
        if (error.role != role || !optimistic(error))
            continue;
        if (!worst || std::abs(error.error_pct) > std::abs(worst->error_pct))
            worst = error;
    }
    return worst;
}

// LONG WIRES
std::vector<LongWireMargin> long_wire_margins(const std::vector<CornerError>& errors,
                                              const std::vector<OscillatorWire>& wires)
{
    if (wires.empty())
        fail("no stage wires to take the long-wire margin from");

    // Only wires of the least width are compared, because a wider wire of the same length is another structure.
    double least_width = INFINITY;
    for (const OscillatorWire& wire : wires)
        least_width = std::min(least_width, wire.width_um);
    std::vector<OscillatorWire> chain;
    for (const OscillatorWire& wire : wires) {
        if (wire.width_um == least_width)
            chain.push_back(wire);
    }
    std::stable_sort(chain.begin(), chain.end(),
                     [](const OscillatorWire& a, const OscillatorWire& b) { return a.length_um < b.length_um; });
    for (std::size_t index = 1; index < chain.size(); ++index) {
        if (chain[index].length_um == chain[index - 1].length_um)
            fail("types {} and {} have wires of one length, {}, at one width", type_numeral(chain[index - 1].type),
                 type_numeral(chain[index].type), format_length(chain[index].length_um));
    }
    const OscillatorWire& longest = chain.back();

    const auto error_at = [&errors](int type, const std::string& corner) -> const CornerError& {
        for (const CornerError& error : errors) {
            if (error.type == type && error.corner == corner)
                return error;
        }
        fail("no period error of type {} at corner {} for the long-wire margin", type_numeral(type), corner);
    };

    std::vector<LongWireMargin> margins;
    std::set<std::string> seen;
    for (const CornerError& error : errors) {
        if (!seen.insert(error.corner).second)
            continue;
        const CornerError& own = error_at(longest.type, error.corner);
        LongWireMargin margin{error.corner, error.role, longest.type, longest.length_um, own.error_pct,
                              optimistic(own), {}};
        for (std::size_t index = 1; index < chain.size(); ++index) {
            const OscillatorWire& from = chain[index - 1];
            const OscillatorWire& to = chain[index];
            const double rise =
                error_at(to.type, error.corner).error_pct - error_at(from.type, error.corner).error_pct;
            margin.slopes.push_back(
                {from.type, to.type, from.length_um, to.length_um, rise / ((to.length_um - from.length_um) / 1000.0)});
        }
        margins.push_back(margin);
    }
    return margins;
}

// FINDINGS
Findings make_findings(const CalibrationResult& calibration, const std::vector<calib::CornerPeriod>& corner_periods,
                       const std::vector<std::pair<int, calib::SurfaceFit>>& fits, const FindingsSetup& setup,
                       const std::string& periods_source, const std::string& fits_source)
{
    const std::string& source = periods_source;
    Findings findings;
    findings.calibration = calibration;
    findings.fits = fits;
    findings.setup = setup;
    findings.corners = corners_of(corner_periods, source);
    findings.errors = corner_errors(calibration, corner_periods, findings.corners, source);
    for (const TypeResult& type : calibration.types) {
        wire_of(setup.wires, type.type);
        if (std::none_of(fits.begin(), fits.end(), [&](const auto& fit) { return fit.first == type.type; }))
            fail("{} holds no fit of type {}", fits_source, type_numeral(type.type));
    }
    if (!calibration.flags.empty())
        return findings;

    const double c_si = calibration.c_si;
    const double r_si = calibration.r_si;
    findings.nearest = nearest_corners(findings.corners, c_si, r_si);
    try {
        findings.hull = place_in_hull(findings.corners, c_si, r_si);
    } catch (const Error& error) {
        fail("{}: {}", source, error.what());
    }
    findings.margins = long_wire_margins(findings.errors, setup.wires);
    findings.worst_max = worst_optimistic(findings.errors, CornerRole::max);
    findings.worst_min = worst_optimistic(findings.errors, CornerRole::min);
    if (setup.scribe) {
        const ScribePair& pair = *setup.scribe;
        findings.scribe = ScribeFinding{pair, std::hypot(pair.c_scale - c_si, pair.r_scale - r_si), pair.c_scale - c_si,
                                        pair.r_scale - r_si,
                                        nearest_corners(findings.corners, pair.c_scale, pair.r_scale)};
    }
    findings.verdict = verdict_sentences(findings);
    return findings;
}

std::string findings_markdown(const Findings& findings)
{
    const CalibrationResult& calibration = findings.calibration;
    const bool judged = calibration.flags.empty();
    std::string text = "# Findings\n\n";
    if (!judged) {
        text += fmt::format("**The calibration raised {} {}, so this report gives no verdict and no model was "
                            "written.**\n\n",
                            calibration.flags.size(), calibration.flags.size() == 1 ? "flag" : "flags");
        for (const FlagResult& flag : calibration.flags)
            text += fmt::format("- {}: {}\n", flag.kind, flag.message);
        text += "\n";
    }
    text += fmt::format("Calibration of `{}` (SHA-256 `{}`) on {}. Scale factors are against the tech LEF's nominal "
                        "values.\n\n",
                        calibration.measured, calibration.measured_sha256, findings.setup.layer);

    text += point_markdown(findings);
    if (judged)
        text += nearest_markdown(findings);
    text += errors_markdown(findings, judged);
    if (judged) {
        text += margins_markdown(findings);
        text += optimistic_markdown(findings);
    }
    text += scribe_markdown(findings, judged);
    text += fits_markdown(findings);
    text += layer_markdown(findings, judged);

    text += "\n## Verdict\n\n";
    if (judged) {
        for (std::size_t index = 0; index < findings.verdict.size(); ++index)
            text += (index == 0 ? "" : " ") + findings.verdict[index];
        text += "\n";
    } else {
        text += "None, because the calibration raised flags.\n";
    }
    text += calib::provenance_markdown(findings.setup.provenance);
    return text;
}

std::string findings_json(const Findings& findings)
{
    const CalibrationResult& calibration = findings.calibration;
    const bool judged = calibration.flags.empty();

    json residuals = json::array();
    for (const TypeResult& type : calibration.types)
        residuals.push_back({{"type", type_numeral(type.type)},
                             {"measured_ps", type.measured_ps},
                             {"surface_ps", type.surface_ps},
                             {"residual_ps", type.residual_ps},
                             {"residual_pct", type.residual_pct}});
    json point = {{"c_si", calibration.c_si}, {"r_si", calibration.r_si}, {"scale", "x nominal"},
                  {"types", residuals}};
    point["spread"] = nullptr;
    if (calibration.spread)
        point["spread"] = {{"samples", calibration.samples},
                           {"point", calibration.spread->point},
                           {"sample_count", calibration.spread->samples},
                           {"c_si_sigma", calibration.spread->c_si.sigma},
                           {"r_si_sigma", calibration.spread->r_si.sigma}};

    json flags = json::array();
    for (const FlagResult& flag : calibration.flags)
        flags.push_back({{"kind", flag.kind}, {"message", flag.message}});

    json errors = json::array();
    for (const CornerError& error : findings.errors)
        errors.push_back(corner_error_json(error));

    json fits = json::array();
    for (const auto& [type, fit] : findings.fits)
        fits.push_back({{"type", type_numeral(type)},
                        {"k1_ps", fit.k1_ps},
                        {"k2_ps", fit.k2_ps},
                        {"k3_ps", fit.k3_ps},
                        {"k4_ps", fit.k4_ps}});

    json result = {{"measured", calibration.measured},
                   {"measured_sha256", calibration.measured_sha256},
                   {"layer", findings.setup.layer},
                   {"flags", flags},
                   {"point", point},
                   {"period_errors", errors},
                   {"fits", fits}};
    result["nearest_corner"] = nullptr;
    result["hull"] = nullptr;
    result["long_wire"] = nullptr;
    result["most_optimistic"] = nullptr;
    result["scribe"] = nullptr;
    result["layer_rc"] = nullptr;
    result["verdict"] = nullptr;
    result["inputs"] = calib::provenance_json(findings.setup.provenance);
    if (!judged)
        return result.dump(2) + "\n";

    result["nearest_corner"] = nearest_json(*findings.nearest);
    const HullVerdict& hull = *findings.hull;
    result["hull"] = {{"place", place_name(hull.place)},
                      {"distance", hull.distance},
                      {"band", boundary_band},
                      {"nearest_edge", {hull.nearest_edge.from, hull.nearest_edge.to}},
                      {"nearest_vertex", hull.nearest_vertex}};

    json margins = json::array();
    for (const LongWireMargin& margin : findings.margins) {
        json slopes = json::array();
        for (const LengthSlope& slope : margin.slopes)
            slopes.push_back({{"from", type_numeral(slope.from_type)},
                              {"to", type_numeral(slope.to_type)},
                              {"from_um", slope.from_um},
                              {"to_um", slope.to_um},
                              {"slope_pct_per_mm", slope.slope_pct_per_mm}});
        margins.push_back({{"corner", margin.corner},
                           {"role", role_name(margin.role)},
                           {"type", type_numeral(margin.type)},
                           {"length_um", margin.length_um},
                           {"margin_pct", margin.margin_pct},
                           {"optimistic", margin.optimistic},
                           {"optimistic_sign", optimistic_sign(margin.role)},
                           {"slopes", slopes}});
    }
    result["long_wire"] = margins;
    result["most_optimistic"] = {
        {"max", findings.worst_max ? corner_error_json(*findings.worst_max) : json(nullptr)},
        {"min", findings.worst_min ? corner_error_json(*findings.worst_min) : json(nullptr)}};

    if (findings.scribe) {
        const ScribeFinding& scribe = *findings.scribe;
        result["scribe"] = {{"c_scale", scribe.pair.c_scale},
                            {"r_scale", scribe.pair.r_scale},
                            {"distance", scribe.distance},
                            {"c_offset", scribe.c_offset},
                            {"r_offset", scribe.r_offset},
                            {"nearest_corner", nearest_json(scribe.nearest)}};
    }

    json widths = json::array();
    for (const WidthRc& width : findings.setup.widths)
        widths.push_back({{"width_um", width.width_um},
                          {"ohm_per_um", width.ohm_per_um * calibration.r_si},
                          {"ff_per_um", width.ff_per_um * calibration.c_si}});
    const WidthRc& minimum = findings.setup.minimum_width;
    result["layer_rc"] = {{"layer", findings.setup.layer},
                          {"spef", widths},
                          {"set_layer_rc",
                           {{"width_um", minimum.width_um},
                            {"kohm_per_um", minimum.ohm_per_um * calibration.r_si * 1e-3},
                            {"pf_per_um", minimum.ff_per_um * calibration.c_si * 1e-3}}}};
    result["verdict"] = findings.verdict;
    return result.dump(2) + "\n";
}

Findings write_findings(const std::filesystem::path& folder, const FindingsSetup& setup)
{
    const auto read = [&folder](std::string_view name) {
        const std::filesystem::path path = folder / name;
        if (!std::filesystem::is_regular_file(path))
            fail("{} is missing, so the findings cannot be written", path.string());
        return path;
    };
    const std::filesystem::path calibration_path = read("calibration.json");
    const std::filesystem::path periods_path = read("corner_periods.csv");
    const std::filesystem::path fits_path = read("fits.json");

    const CalibrationResult calibration =
        calibration_result_from_json(read_text(calibration_path), calibration_path.string());
    const std::vector<calib::CornerPeriod> periods = calib::read_corner_periods(periods_path);
    const auto fits = fits_from_json(read_text(fits_path), fits_path.string());

    const Findings findings =
        make_findings(calibration, periods, fits, setup, periods_path.string(), fits_path.string());
    write_text(folder / "findings.md", findings_markdown(findings));
    write_text(folder / "findings.json", findings_json(findings));
    return findings;
}

}  // namespace wirco::report
