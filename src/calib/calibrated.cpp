#include "calib/calibrated.h"

#include <cmath>

#include <nlohmann/json.hpp>

#include "calib/json_fields.h"
#include "common/error.h"
#include "common/text.h"

namespace wirco::calib {

namespace {

double scale_of(const nlohmann::json& result, const std::string& key, const std::string& source)
{
    if (!result.contains(key))
        fail("{} holds no calibrated point: field {} is missing", source, key);

    // The writer turns a value that is not finite into null.
    const nlohmann::json& value = result.at(key);
    if (value.is_null())
        fail("{}: field {} is null, which is how a point that is not finite (NaN or inf) is written", source, key);
    if (!value.is_number())
        fail("{}: field {} is not a number ({})", source, key, value.dump());

    const double scale = value.get<double>();
    if (!std::isfinite(scale) || !(scale > 0))
        fail("{}: field {} is {}, not a finite positive scale factor", source, key, scale);
    return scale;
}

}  // namespace

CalibratedPoint calibrated_point_from_json(const std::string& json_text, const std::string& source)
{
    const nlohmann::json result = parse_json(json_text, source);
    if (!result.is_object())
        fail("{} is not a calibration result (a JSON object)", source);

    CalibratedPoint point;
    if (result.contains("measured"))
        point.measured = string_field(result, "measured", source);
    if (result.contains("measured_sha256"))
        point.measured_sha256 = string_field(result, "measured_sha256", source);
    point.c_si = scale_of(result, "c_si", source);
    point.r_si = scale_of(result, "r_si", source);

    if (!result.contains("flags") || !result.at("flags").is_array())
        fail("{} holds no flags list (field flags), so it cannot tell whether flags were raised", source);
    for (const nlohmann::json& flag : result.at("flags"))
        point.flags.push_back(string_field(flag, "kind", fmt::format("{}, flags[{}]", source, point.flags.size())));
    return point;
}

CalibratedPoint read_calibrated_point(const std::filesystem::path& json_path)
{
    if (!std::filesystem::is_regular_file(json_path))
        fail("{} is missing, so no calibrated point can be read", json_path.string());
    return calibrated_point_from_json(read_text(json_path), json_path.string());
}

}  // namespace wirco::calib
