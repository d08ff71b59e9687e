#include "calib/recovery.h"

#include <cmath>

#include "calib/calibrated.h"
#include "common/error.h"
#include "common/text.h"

namespace wirco::calib {

double recovery_error_pct(double recovered, double hidden)
{
    return std::abs(recovered / hidden - 1.0) * 100.0;
}

Recovery recovery_from_json(const std::string& json_text, const std::string& source,
                            const std::string& expected_sha256, const ScalePoint& hidden)
{
    // INPUT HASH
    const CalibratedPoint point = calibrated_point_from_json(json_text, source);
    if (point.measured_sha256.empty())
        fail("{} records no measured_sha256, so its input cannot be told apart from another", source);
    if (point.measured_sha256 != expected_sha256)
        fail("{} is the result of another input: it records measured_sha256 {}, while the measured file now hashes "
             "to {}",
             source, point.measured_sha256, expected_sha256);

    // POINT
    Recovery recovery;
    recovery.hidden = hidden;
    recovery.c_si = point.c_si;
    recovery.r_si = point.r_si;
    recovery.c_error_pct = recovery_error_pct(recovery.c_si, hidden.c_scale);
    recovery.r_error_pct = recovery_error_pct(recovery.r_si, hidden.r_scale);
    recovery.flags = point.flags;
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
