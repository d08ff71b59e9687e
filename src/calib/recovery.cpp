#include "calib/recovery.h"

#include <cmath>

#include <nlohmann/json.hpp>

#include "common/error.h"
#include "common/text.h"

namespace wirco::calib {

namespace {

double scale_of(const nlohmann::json& result, const std::string& key, const std::string& source)
{
    if (!result.contains(key))
        fail("{} holds no calibrated point: {} is missing", source, key);

    // The writer turns a value that is not finite into null.
    const nlohmann::json& value = result.at(key);
    if (value.is_null())
        fail("{}: {} is null, which is how a point that is not finite (NaN or inf) is written", source, key);
    if (!value.is_number())
        fail("{}: {} is not a number ({})", source, key, value.dump());

    const double scale = value.get<double>();
    if (!std::isfinite(scale) || !(scale > 0))
        fail("{}: {} is {}, not a finite positive scale factor", source, key, scale);
    return scale;
}

}  // namespace

double recovery_error_pct(double recovered, double hidden)
{
    return std::abs(recovered / hidden - 1.0) * 100.0;
}

Recovery recovery_from_json(const std::string& json_text, const std::string& source,
                            const std::string& expected_sha256, const ScalePoint& hidden)
{
    nlohmann::json result;
    try {
        result = nlohmann::json::parse(json_text);
    } catch (const nlohmann::json::parse_error& error) {
        fail("{} is not valid JSON ({})", source, error.what());
    }
    if (!result.is_object())
        fail("{} is not a calibration result (a JSON object)", source);

    // INPUT HASH
    if (!result.contains("measured_sha256") || !result.at("measured_sha256").is_string())
        fail("{} records no measured_sha256, so its input cannot be told apart from another", source);
    const std::string recorded = result.at("measured_sha256").get<std::string>();
    if (recorded != expected_sha256)
        fail("{} is the result of another input: it records measured_sha256 {}, while the measured file now hashes "
             "to {}",
             source, recorded, expected_sha256);

    // POINT
    Recovery recovery;
    recovery.hidden = hidden;
    recovery.c_si = scale_of(result, "c_si", source);
    recovery.r_si = scale_of(result, "r_si", source);
    recovery.c_error_pct = recovery_error_pct(recovery.c_si, hidden.c_scale);
    recovery.r_error_pct = recovery_error_pct(recovery.r_si, hidden.r_scale);

    // FLAGS
    if (!result.contains("flags") || !result.at("flags").is_array())
        fail("{} holds no flags list, so it cannot tell whether flags were raised", source);
    for (const nlohmann::json& flag : result.at("flags")) {
        if (!flag.is_object() || !flag.contains("kind") || !flag.at("kind").is_string())
            fail("{} holds a flag without its kind ({})", source, flag.dump());
        recovery.flags.push_back(flag.at("kind").get<std::string>());
    }
    return recovery;
}

Recovery read_recovery(const std::filesystem::path& json_path, const std::string& expected_sha256,
                       const ScalePoint& hidden)
{
    if (!std::filesystem::is_regular_file(json_path))
        fail("{} is missing, so the calibration left no result to recover the point from", json_path.string());
    return recovery_from_json(read_text(json_path), json_path.string(), expected_sha256, hidden);
}

}  // namespace wirco::calib
