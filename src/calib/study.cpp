#include "calib/study.h"

#include <cmath>

#include "calib/bootstrap.h"
#include "calib/periods.h"
#include "calib/projection.h"
#include "common/error.h"

namespace wirco::calib {

namespace {

double relative_pct(double value, double reference)
{
    return (value / reference - 1) * 100;
}

}  // namespace

bool margin_holds(const StudyAxis& axis)
{
    return axis.margin_sigma >= margin_needed_sigma;
}

StudyPoint study_point(const std::map<int, SurfaceFit>& fits, const std::vector<ScalePoint>& starts,
                       const ScalePoint& hidden, const std::map<int, double>& nominal_ps,
                       const PointSamples& samples, const std::map<int, double>& committed_ps)
{
    if (!(hidden.c_scale > 0) || !(hidden.r_scale > 0))
        fail("hidden point {} needs positive scales", hidden.name);

    StudyPoint study;
    study.hidden = hidden;
    study.samples = static_cast<int>(samples.samples.size());

    // BIAS AND SIGMA PER TYPE
    const std::map<int, double> medians = point_medians(samples);
    std::map<int, double> shifted;
    for (const auto& [type, median_ps] : medians) {
        const auto nominal = nominal_ps.find(type);
        if (nominal == nominal_ps.end() || !(nominal->second > 0))
            fail("point {}: type {} has no nominal-device period", hidden.name, type_numeral(type));
        StudyType entry;
        entry.type = type;
        entry.nominal_ps = nominal->second;
        entry.median_ps = median_ps;
        entry.bias_pct = relative_pct(median_ps, nominal->second);
        entry.sigma_ps = summarize(samples.periods_ps.at(type)).sigma;
        entry.sigma_pct = entry.sigma_ps / median_ps * 100;
        study.types.push_back(entry);
        shifted[type] = nominal->second * (1 + entry.bias_pct / 100);
    }
    if (nominal_ps.size() != medians.size())
        fail("point {}: {} nominal-device periods for {} sampled types", hidden.name, nominal_ps.size(),
             medians.size());

    // RECOVERIES
    const Projection model = project(fits, nominal_ps, starts).best;
    const Projection deterministic = project(fits, shifted, starts).best;
    const Projection recovered = project(fits, committed_ps, starts).best;
    const std::vector<ProjectionGain> gains = projection_gains(fits, shifted, starts);
    for (std::size_t index = 0; index < gains.size(); ++index)
        study.types[index].gain = gains[index];
    const ProjectionSpread spread = projection_spread(fits, samples, starts, deterministic);

    // AXES
    const double root_n = std::sqrt(static_cast<double>(study.samples));
    const auto axis = [&](const std::string& name, double hidden_value, double model_value,
                          double deterministic_value, double recovered_value, double sigma, bool r_axis) {
        StudyAxis result;
        result.name = name;
        result.hidden = hidden_value;
        result.model_pct = relative_pct(model_value, hidden_value);
        result.deterministic_pct = relative_pct(deterministic_value, hidden_value);
        result.bias_pct = result.deterministic_pct - result.model_pct;
        result.noise_pct = sigma / hidden_value * 100;
        double sum = 0;
        for (const StudyType& type : study.types) {
            const double gain = r_axis ? type.gain.r_pct : type.gain.c_pct;
            const double median_noise = 1.2533 * type.sigma_pct / root_n;
            sum += gain * gain * median_noise * median_noise;
        }
        result.noise_from_gains_pct = std::sqrt(sum);
        result.margin_sigma = (recovery_bound_pct - std::abs(result.deterministic_pct)) / result.noise_pct;
        result.recovered_pct = relative_pct(recovered_value, hidden_value);
        result.difference_sigma = (result.recovered_pct - result.deterministic_pct) / result.noise_pct;
        return result;
    };
    study.c = axis("C", hidden.c_scale, model.c_scale, deterministic.c_scale, recovered.c_scale, spread.c_si.sigma,
                   false);
    study.r = axis("R", hidden.r_scale, model.r_scale, deterministic.r_scale, recovered.r_scale, spread.r_si.sigma,
                   true);
    return study;
}

}  // namespace wirco::calib
