#include "report/results.h"

#include <cmath>
#include <set>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "calib/json_fields.h"
#include "calib/periods.h"
#include "common/error.h"

namespace wirco::report {

namespace {

using calib::array_field;
using calib::count_field;
using calib::field;
using calib::number_field;
using calib::parse_json;
using calib::positive_field;
using calib::string_field;
using calib::type_numeral;
using nlohmann::json;

int type_field(const json& object, const std::string& where)
{
    const std::string numeral = string_field(object, "type", where);
    const std::optional<int> type = calib::parse_type_numeral(numeral);
    if (!type)
        fail("{}: type '{}' is not one of I to IV", where, numeral);
    return *type;
}

AxisSigma axis_sigma(const json& spread, const std::string& axis, const std::string& where)
{
    const std::string inner = fmt::format("{}, spread.{}", where, axis);
    const json& values = field(spread, axis, where);
    return {number_field(values, "sigma", inner), number_field(values, "sigma_pct", inner)};
}

}  // namespace

CalibrationResult calibration_result_from_json(const std::string& text, const std::string& source)
{
    const json result = parse_json(text, source);
    if (!result.is_object())
        fail("{} is not a calibration result (a JSON object)", source);

    CalibrationResult calibration;
    calibration.measured = string_field(result, "measured", source);
    calibration.measured_sha256 = string_field(result, "measured_sha256", source);
    calibration.c_si = positive_field(result, "c_si", source);
    calibration.r_si = positive_field(result, "r_si", source);

    std::set<int> seen;
    for (const json& entry : array_field(result, "types", source)) {
        const std::string where = fmt::format("{}, types[{}]", source, calibration.types.size());
        TypeResult type;
        type.type = type_field(entry, where);
        type.measured_ps = positive_field(entry, "measured_ps", where);
        type.surface_ps = number_field(entry, "surface_ps", where);
        type.residual_ps = number_field(entry, "residual_ps", where);
        type.residual_pct = number_field(entry, "residual_pct", where);
        if (!seen.insert(type.type).second)
            fail("{}: type {} is given twice", where, type_numeral(type.type));
        calibration.types.push_back(type);
    }
    if (calibration.types.empty())
        fail("{}: field types holds no type", source);

    for (const json& entry : array_field(result, "flags", source)) {
        const std::string where = fmt::format("{}, flags[{}]", source, calibration.flags.size());
        calibration.flags.push_back({string_field(entry, "kind", where), string_field(entry, "message", where)});
    }

    const json& spread = field(result, "spread", source);
    if (!spread.is_null()) {
        const std::string where = fmt::format("{}, spread", source);
        calibration.samples = string_field(spread, "samples", where);
        calibration.spread = SpreadResult{string_field(spread, "point", where),
                                          count_field(spread, "sample_count", where),
                                          count_field(spread, "resamples", where), axis_sigma(spread, "c_si", where),
                                          axis_sigma(spread, "r_si", where)};
    }
    return calibration;
}

std::vector<std::pair<int, calib::SurfaceFit>> fits_from_json(const std::string& text, const std::string& source)
{
    const json report = parse_json(text, source);
    std::vector<std::pair<int, calib::SurfaceFit>> fits;
    for (const json& entry : array_field(report, "types", source)) {
        const std::string where = fmt::format("{}, types[{}]", source, fits.size());
        calib::SurfaceFit fit;
        const int type = type_field(entry, where);
        fit.k1_ps = number_field(entry, "k1_ps", where);
        fit.k2_ps = number_field(entry, "k2_ps", where);
        fit.k3_ps = number_field(entry, "k3_ps", where);
        fit.k4_ps = number_field(entry, "k4_ps", where);
        fit.condition_number = positive_field(entry, "condition_number", where);
        for (const json& residual : array_field(entry, "residuals", where)) {
            const std::string inner = fmt::format("{}, residuals[{}]", where, fit.residuals.size());
            fit.residuals.push_back({string_field(residual, "corner", inner),
                                     positive_field(residual, "r_scale", inner),
                                     positive_field(residual, "c_scale", inner),
                                     positive_field(residual, "simulated_ps", inner),
                                     number_field(residual, "fitted_ps", inner),
                                     number_field(residual, "residual_ps", inner),
                                     number_field(residual, "residual_pct", inner)});
        }
        if (fit.residuals.empty())
            fail("{}: field residuals holds no corner", where);
        for (const auto& [other, unused] : fits) {
            if (other == type)
                fail("{}: type {} is given twice", where, type_numeral(type));
        }
        fits.emplace_back(type, fit);
    }
    if (fits.empty())
        fail("{}: field types holds no fit", source);
    return fits;
}

}  // namespace wirco::report
