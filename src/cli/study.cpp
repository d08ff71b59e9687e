#include <filesystem>
#include <map>

#include <fmt/format.h>

#include "calib/bootstrap.h"
#include "calib/measured.h"
#include "calib/calibration.h"
#include "calib/periods.h"
#include "calib/points.h"
#include "calib/samples.h"
#include "calib/study.h"
#include "calib/units.h"
#include "cli/jobs.h"
#include "cli/project.h"
#include "cli/sweep.h"
#include "common/error.h"
#include "common/text.h"
#include "spice/sha256.h"

namespace wirco::cli {

namespace fs = std::filesystem;

namespace {

const std::vector<int> all_types = {1, 2, 3, 4};

std::string signed_pct(double value, int digits = 3)
{
    return fmt::format("{:+.{}f} %", value, digits);
}

std::string study_markdown(const std::vector<calib::StudyPoint>& points, const std::string& samples_sha256)
{
    const int samples = points.front().samples;
    std::string text;
    text += "# Oscillator study\n\n";
    text += fmt::format(
        "Written by `make study` (wirco study) from `tests/cases/standin/samples.csv` (SHA-256 {}), the committed "
        "medians `outside.csv` and `inside.csv`, the engine's nominal-device runs at the hidden points and the "
        "corner sweep's fits. It is not edited by hand.\n\n",
        samples_sha256);
    text += fmt::format(
        "The study measures whether the four oscillators recover both hidden points within {:g} % on each axis with "
        "room for the noise of a {}-sample median. The deterministic error is the recovery from the nominal-device "
        "periods, each times one plus its type's median bias at that point. It is split into the model part (the "
        "recovery from the nominal-device periods alone, which is the surface's error) and the bias part (what the "
        "median bias adds). The noise is the standard deviation of the recovered axis over {} bootstrap resamples "
        "of whole samples (seed {}), in percent of the hidden value. The bootstrap is centred on the sample median, "
        "so it cannot see the bias, which is why the bias stands in the deterministic error. The margin is the "
        "distance from the deterministic error to the bound, in noise sigmas, and it must be at least {:g}.\n\n",
        calib::recovery_bound_pct, samples, calib::bootstrap_resamples, calib::bootstrap_seed,
        calib::margin_needed_sigma);

    // PERIODS
    text += "## Periods at the hidden points\n\n";
    text += fmt::format("| Type | Point | Nominal-device period | Median of {} samples | Median bias | Sample sigma |\n",
                        samples);
    text += "|---|---|---|---|---|---|\n";
    for (const calib::StudyPoint& point : points)
        for (const calib::StudyType& type : point.types)
            text += fmt::format("| {} | {} | {:.3f} ps | {:.3f} ps | {} | {:.3f} ps ({:.3f} %) |\n",
                                calib::type_numeral(type.type), point.hidden.name, type.nominal_ps, type.median_ps,
                                signed_pct(type.bias_pct), type.sigma_ps, type.sigma_pct);

    // GAINS
    text += "\n## Gains of the projection\n\n";
    text += "Each gain is the change of the recovered axis, in percent, when one type's period is 1 % longer and the "
            "others are unchanged, taken at the deterministic point.\n\n";
    text += "| Type | Point | R_si per 1 % of period | C_si per 1 % of period |\n|---|---|---|---|\n";
    for (const calib::StudyPoint& point : points)
        for (const calib::StudyType& type : point.types)
            text += fmt::format("| {} | {} | {} | {} |\n", calib::type_numeral(type.type), point.hidden.name,
                                signed_pct(type.gain.r_pct), signed_pct(type.gain.c_pct));

    // BUDGET
    text += "\n## Recovery budget\n\n";
    text += "The noise from the gains is a second estimate of the bootstrap's: every type's median noise "
            "(1.2533 sigma / sqrt(n)) times its gain, added in quadrature, which holds when the types' mismatch "
            "draws are independent. The last two columns compare the prediction with the recovery from the "
            "committed medians, which is what the recovery rows measure. Each bias is measured at its own point, so "
            "the nominal-device period times one plus the bias is the sample median itself, and the two differ only "
            "by the committed CSV's rounding to four decimals.\n\n";
    text += "| Point | Axis | Hidden | Model part | Bias part | Deterministic error | Noise (1 sigma, bootstrap) | "
            "Noise from the gains | Margin to the bound | Recovered from the committed CSV | Recovered minus "
            "predicted |\n";
    text += "|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const calib::StudyPoint& point : points)
        for (const calib::StudyAxis* axis : {&point.c, &point.r})
            text += fmt::format("| {} | {} | {:.2f} | {} | {} | {} | {:.3f} % | {:.3f} % | {:.1f} sigma | {} | "
                                "{:+.2f} sigma |\n",
                                point.hidden.name, axis->name, axis->hidden, signed_pct(axis->model_pct),
                                signed_pct(axis->bias_pct), signed_pct(axis->deterministic_pct), axis->noise_pct,
                                axis->noise_from_gains_pct, axis->margin_sigma, signed_pct(axis->recovered_pct),
                                axis->difference_sigma);

    // VERDICT
    text += "\n## Verdict\n\n";
    for (const calib::StudyPoint& point : points)
        for (const calib::StudyAxis* axis : {&point.c, &point.r})
            text += fmt::format("- {} at {}: {:.1f} sigma of margin, which {} the {:g} sigma needed.\n", axis->name,
                                point.hidden.name, axis->margin_sigma,
                                calib::margin_holds(*axis) ? "meets" : "misses", calib::margin_needed_sigma);
    return text;
}

}  // namespace

int run_study(const Paths& paths, const fs::path& standins, const fs::path& output, int workers)
{
    const fs::path folder = standins.empty() ? paths.root / "tests/cases/standin" : standins;
    const fs::path written = output.empty() ? paths.root / "doc/oscillator_study.md" : output;
    const auto points = calib::read_scale_points(folder / "hidden_points.toml");
    const std::string samples_text = read_text(folder / "samples.csv");
    const calib::SamplesFile samples = calib::parse_samples(samples_text, (folder / "samples.csv").string());

    // FITS AND NOMINAL-DEVICE PERIODS
    Project project(paths, all_types);
    const Sweep sweep = corner_sweep(project, {}, workers);
    std::vector<JobGroup> groups;
    for (int type : all_types)
        groups.push_back({type, points});
    const std::vector<PointRun> runs = run_job_groups(project, groups, workers);

    // STUDY
    std::vector<calib::StudyPoint> studies;
    for (const calib::ScalePoint& point : points) {
        std::map<int, double> nominal;
        for (const PointRun& entry : runs)
            if (entry.point.name == point.name)
                nominal[entry.type] = entry.run.period_s * 1e12;
        const auto committed = calib::measured_periods(calib::read_measured(folder / (point.name + ".csv")));
        studies.push_back(calib::study_point(sweep.fits, corner_points(sweep.corners), point, nominal,
                                             calib::point_samples(samples, point.name), committed));
    }

    write_text(written, study_markdown(studies, spice::sha256_hex(samples_text)));
    fmt::print("wrote {}\n", written.string());

    int missed = 0;
    for (const calib::StudyPoint& point : studies)
        for (const calib::StudyAxis* axis : {&point.c, &point.r}) {
            fmt::print("{} at {}: deterministic {} (model {}, bias {}), noise {:.3f} %, margin {:.1f} sigma\n",
                       axis->name, point.hidden.name, signed_pct(axis->deterministic_pct),
                       signed_pct(axis->model_pct), signed_pct(axis->bias_pct), axis->noise_pct, axis->margin_sigma);
            if (!calib::margin_holds(*axis))
                ++missed;
        }
    if (missed > 0) {
        fmt::print(stderr, "wirco: {} axes have less than {:g} sigma of margin to the recovery bound\n", missed,
                   calib::margin_needed_sigma);
        return 1;
    }
    return 0;
}

}  // namespace wirco::cli
