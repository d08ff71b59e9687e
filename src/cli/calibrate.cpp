#include <algorithm>
#include <chrono>
#include <filesystem>

#include <fmt/format.h>

#include "calib/calibration.h"
#include "calib/measured.h"
#include "calib/points.h"
#include "calib/samples.h"
#include "calib/spread.h"
#include "calib/units.h"
#include "cli/histograms.h"
#include "cli/inputs.h"
#include "cli/jobs.h"
#include "cli/project.h"
#include "cli/sweep.h"
#include "common/error.h"
#include "common/text.h"
#include "report/findings.h"
#include "report/histogram.h"
#include "spice/sha256.h"
#include "writers/layer_rc.h"
#include "writers/omitted.h"
#include "writers/spef.h"
#include "writers/verilog.h"

namespace wirco::cli {

namespace fs = std::filesystem;

namespace {

const std::vector<int> all_types = {1, 2, 3, 4};

void print_calibration(const calib::Calibration& calibration)
{
    const calib::Projection& best = calibration.projection.best;
    fmt::print("calibrated C_si {}  R_si {}  (start {}, {} iterations, Jacobian condition number {:.1f})\n",
               calib::format_scale(best.c_scale), calib::format_scale(best.r_scale), best.start, best.iterations,
               best.condition_number);
    for (const calib::TypeResidual& residual : best.residuals)
        fmt::print("type {:<3} measured {}  surface {}  residual {} ({})\n", calib::type_numeral(residual.type),
                   calib::format_ps(residual.measured_ps), calib::format_ps(residual.surface_ps),
                   calib::format_ps(residual.residual_ps), calib::format_pct(residual.residual_pct));
    if (!calibration.spread)
        return;
    const calib::ProjectionSpread& spread = *calibration.spread;
    fmt::print("spread over {} samples at point {} ({} resamples): C_si sigma {:.5f} ({}), R_si sigma {:.5f} ({})\n",
               spread.samples, spread.point, spread.resamples, spread.c_si.sigma,
               calib::format_pct(spread.c_si.sigma_pct), spread.r_si.sigma, calib::format_pct(spread.r_si.sigma_pct));
}

// One engine run of every type at (C_si, R_si) with nominal devices, as rows beside the corners'
std::vector<calib::CornerPeriod> calibrated_periods(Project& project, const calib::Projection& best, int workers)
{
    const calib::ScalePoint point{std::string(report::calibrated_corner), best.c_scale, best.r_scale};
    std::vector<JobGroup> groups;
    for (int type : all_types)
        groups.push_back({type, {point}});

    std::vector<calib::CornerPeriod> rows;
    for (const PointRun& entry : run_job_groups(project, groups, workers)) {
        print_run(entry);
        rows.push_back(corner_period(entry));
    }
    return rows;
}

// MODELS
void write_models(const Project& project, const calib::Calibration& calibration,
                  const std::vector<writers::OmittedType>& omitted)
{
    const Paths& paths = project.paths();
    const calib::Projection& best = calibration.projection.best;

    std::vector<std::string> provenance = {"Written by wirco calibrate."};
    for (const std::string& line : calib::provenance_lines(calibration.provenance))
        provenance.push_back(line);
    write_text(paths.out() / "layer_rc.tcl", writers::layer_rc_tcl(project.lef(), best.c_scale, best.r_scale,
                                                                    provenance));

    writers::SpefHeader header{.date = utc_now(), .version = "1", .comments = {}};
    header.comments.push_back(fmt::format("Stage wires at C_si {:.6f} and R_si {:.6f} x nominal, each at its own width.",
                                          best.c_scale, best.r_scale));
    for (const std::string& line : calib::provenance_lines(calibration.provenance))
        header.comments.push_back(line);
    for (int type : project.types()) {
        const spice::Oscillator& oscillator = project.oscillator(type);
        if (const writers::OmittedType* entry = writers::find_omitted(omitted, type)) {
            fmt::print("type {} left out of the SPEF and Verilog by {}: {}\n", calib::type_numeral(type),
                       paths.omitted_types().string(), entry->reason);
            continue;
        }
        write_text(paths.out() / "spef" / (oscillator.name + ".spef"),
                   writers::spef_text(oscillator, project.library(), best.c_scale, best.r_scale, header));
        write_text(paths.out() / "sta" / (oscillator.name + ".v"),
                   writers::cut_verilog(oscillator, project.library()));
    }
    fmt::print("layer RC, SPEF and Verilog written to {}\n", paths.out().string());
}

// FINDINGS
// The stage wire of every type and the layer's nominal values at each width, from the netlists and the tech LEF
report::FindingsSetup findings_setup(const Project& project, const std::optional<report::ScribePair>& scribe,
                                     const calib::Provenance& provenance)
{
    // The layer and its values at each width are the provenance's, which holds every stage wire to one layer.
    report::FindingsSetup setup;
    setup.scribe = scribe;
    setup.provenance = provenance;
    setup.layer = provenance.layer;
    for (const calib::WidthValues& width : provenance.widths)
        setup.widths.push_back({width.width_um, width.ohm_per_um, width.ff_per_um});

    for (int type : project.types()) {
        const spice::Oscillator& oscillator = project.oscillator(type);
        const spice::StageWire& first = oscillator.wires.front();
        for (const spice::StageWire& wire : oscillator.wires) {
            if (wire.length_um != first.length_um || wire.width_um != first.width_um)
                fail("{}: stage {} differs from stage {} in length or width, so the findings cannot name one wire "
                     "for type {}",
                     oscillator.source.string(), wire.stage, first.stage, calib::type_numeral(type));
        }
        setup.wires.push_back({type, first.length_um, first.width_um});
    }
    const tech::WireRc minimum = project.lef().wire_at_min_width(setup.layer);
    setup.minimum_width = {project.lef().layer(setup.layer).min_width_um, minimum.ohm_per_um, minimum.ff_per_um};
    return setup;
}

}  // namespace

void remove_calibration(const Paths& paths)
{
    for (const char* file : {"calibration.json", "calibration.md", "findings.md", "findings.json", "layer_rc.tcl"})
        fs::remove(paths.out() / file);
    fs::remove_all(histograms_folder(paths));
    fs::remove_all(paths.out() / "spef");
    fs::remove_all(paths.out() / "sta");
}

int run_calibrate(const Paths& paths, const fs::path& measured_path, const std::optional<fs::path>& samples_path,
                  const std::optional<std::string>& point, const ScribeOptions& scribe_options, int workers)
{
    const auto start = std::chrono::steady_clock::now();

    // An older result must never be read as this one's.
    const fs::path json_path = paths.out() / "calibration.json";
    const fs::path markdown_path = paths.out() / "calibration.md";
    remove_calibration(paths);
    if (samples_path.has_value() != point.has_value())
        fail("--samples and --point must be given together, and only {} was given",
             samples_path ? "--samples" : "--point");
    const std::optional<report::ScribePair> scribe = report::scribe_pair(scribe_options.c_text, scribe_options.r_text);

    const std::vector<writers::OmittedType> omitted = writers::read_omitted_types(paths.omitted_types());
    calib::Calibration calibration;
    const std::string text = read_text(measured_path);
    calibration.measured_path = input_name(measured_path, paths.root);
    calibration.measured_sha256 = spice::sha256_hex(text);
    calibration.measured = calib::parse_measured(text, measured_path.string());

    // SAMPLES
    // Checked before the sweep, so that a samples file of another measurement fails at once.
    std::optional<calib::PointSamples> samples;
    if (samples_path) {
        const std::string samples_text = read_text(*samples_path);
        calibration.samples_path = input_name(*samples_path, paths.root);
        calibration.samples_sha256 = spice::sha256_hex(samples_text);
        const calib::SamplesFile file = calib::parse_samples(samples_text, samples_path->string());
        calib::check_sample_medians(calibration.measured, file, *point);
        samples = calib::point_samples(file, *point);
    }

    Project project(paths, all_types);
    const Sweep sweep = corner_sweep(project, {}, workers);
    write_sweep(project, sweep);
    calibration.provenance = run_provenance(project);
    calibration.provenance.files.push_back({"measured periods", calibration.measured_path, calibration.measured_sha256});
    if (samples)
        calibration.provenance.files.push_back(
            {"Monte Carlo samples", calibration.samples_path, calibration.samples_sha256});

    // PROJECTION AND SPREAD
    // Errors above name the measured file as given, and the flags, which go into the result, as its provenance does.
    calibration.measured.source = calibration.measured_path;
    const std::vector<calib::ScalePoint> starts = corner_points(sweep.corners);
    calibration.projection = calib::project(sweep.fits, calib::measured_periods(calibration.measured), starts);
    calibration.flags = calib::calibration_flags(calibration.measured, calibration.projection.best, sweep.rows);
    if (samples)
        calibration.spread = calib::projection_spread(sweep.fits, *samples, starts, calibration.projection.best);

    // HISTOGRAMS
    std::vector<report::TypeHistogram> histograms;
    const report::HistogramSource source{calibration.samples_path, calibration.samples_sha256, point.value_or("")};
    if (samples) {
        std::vector<calib::CornerPeriod> rows = sweep.rows;
        for (const calib::CornerPeriod& row : calibrated_periods(project, calibration.projection.best, workers))
            rows.push_back(row);
        std::vector<std::string> corners;
        for (const calib::Corner& corner : sweep.corners)
            corners.push_back(corner.name);
        corners.emplace_back(report::calibrated_corner);
        histograms = report::error_histograms(rows, corners, *samples, all_types);
        write_histograms(paths, histograms, source, workers);
        fmt::print("error histograms of {} samples written to {}\n", samples->samples.size(),
                   histograms_folder(paths).string());
    }

    write_text(json_path, calib::calibration_json(calibration));
    write_text(markdown_path,
               calib::calibration_markdown(calibration) + report::histograms_markdown(histograms, source));
    report::write_findings(paths.out(), findings_setup(project, scribe, calibration.provenance));
    print_calibration(calibration);
    fmt::print("calibration and findings written to {} in {:.1f} s\n", paths.out().string(),
               std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());

    if (calibration.flags.empty()) {
        write_models(project, calibration, omitted);
        return 0;
    }
    for (const calib::Flag& flag : calibration.flags)
        fmt::print(stderr, "wirco: flag {}: {}\n", flag.kind, flag.message);
    fmt::print(stderr, "wirco: {} flags raised, so no models may be written from this calibration\n",
               calibration.flags.size());
    return 1;
}

// The deterministic stand-ins: one engine run per type at each hidden point, with nominal devices.
int run_standin_nominal(const Paths& paths, int workers)
{
    const fs::path folder = paths.root / "tests/cases/standin";
    const auto points = calib::read_scale_points(folder / "hidden_points.toml");

    Project project(paths, all_types);
    std::vector<JobGroup> groups;
    for (int type : all_types)
        groups.push_back({type, points});
    const std::vector<PointRun> runs = run_job_groups(project, groups, workers);

    for (const calib::ScalePoint& point : points) {
        std::map<int, double> periods;
        for (const PointRun& entry : runs) {
            if (entry.point.name != point.name)
                continue;
            print_run(entry);
            periods[entry.type] = entry.run.period_s * 1e12;
        }
        const std::vector<std::string> comments = {
            "Written by `make standin-nominal` (wirco standin-nominal) and not edited.",
            fmt::format("One engine run per type with nominal devices (tt) at the hidden point named {}, so samples "
                        "is 1 and no device noise is in these periods.",
                        point.name),
        };
        const fs::path path = folder / (point.name + "_nominal.csv");
        write_text(path, calib::measured_csv(comments, periods, 1));
        fmt::print("wrote {}\n", path.string());
    }
    return 0;
}

}  // namespace wirco::cli
