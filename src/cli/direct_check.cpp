#include <algorithm>
#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "calib/measured.h"
#include "calib/periods.h"
#include "calib/units.h"
#include "cli/project.h"
#include "common/error.h"
#include "common/text.h"
#include "spice/batch_periods.h"
#include "spice/direct.h"
#include "spice/pool.h"
#include "spice/sha256.h"
#include "tech/lef.h"
#include "tech/openroad_report.h"

namespace wirco::cli {

namespace fs = std::filesystem;

namespace {

// The wire values that a direct run plays back, and where they came from
struct PlayedWire {
    tech::WireRc rc;
    std::string source;
};

const tech::LayerRc& reported_layer(const std::vector<tech::LayerRc>& report, const std::string& layer,
                                    const fs::path& log)
{
    for (const tech::LayerRc& entry : report)
        if (entry.layer == layer)
            return entry;
    fail("{}: OpenROAD reports no layer {}", log.string(), layer);
}

// set_layer_rc holds minimum-width values only, so a wider wire takes the LEF reader's own values at its width.
PlayedWire played_wire(const spice::StageWire& wire, const tech::TechLef& lef, const std::vector<tech::LayerRc>& report,
                       const calib::CalibratedPoint& point, const fs::path& log)
{
    if (wire.width_x == 1.0) {
        const tech::LayerRc& layer = reported_layer(report, wire.layer, log);
        return {{layer.ohm_per_um, layer.ff_per_um}, "OpenROAD after sourcing layer_rc.tcl"};
    }
    const tech::WireRc rc = lef.wire(wire.layer, wire.width_um);
    return {{rc.ohm_per_um * point.r_si, rc.ff_per_um * point.c_si},
            fmt::format("the LEF reader at {:g} um times (R_si, C_si), because set_layer_rc holds minimum-width "
                        "values only",
                        wire.width_um)};
}

calib::MeasuredFile calibrated_measurement(const Paths& paths, const calib::CalibratedPoint& point,
                                           const fs::path& json_path)
{
    if (point.measured.empty() || point.measured_sha256.empty())
        fail("{} does not name its measured CSV and its SHA-256", json_path.string());
    const fs::path given = point.measured;
    const fs::path path = given.is_absolute() ? given : paths.root / given;
    if (!fs::is_regular_file(path))
        fail("{}, the measured CSV of {}, is missing", path.string(), json_path.string());
    const std::string text = read_text(path);
    if (spice::sha256_hex(text) != point.measured_sha256)
        fail("{} has changed since {} was calibrated from it (SHA-256 {} there)", path.string(), json_path.string(),
             point.measured_sha256);
    return calib::parse_measured(text, path.string());
}

}  // namespace

int run_direct_check(const Paths& paths, const fs::path& written, const fs::path& work_given,
                     const std::vector<int>& types, int workers)
{
    const fs::path work = bench_folder(paths, work_given, written);

    // INPUTS
    const fs::path json_path = written / "calibration.json";
    const calib::CalibratedPoint point = written_point(written);
    const calib::MeasuredFile measured = calibrated_measurement(paths, point, json_path);
    const fs::path script = written / "layer_rc.tcl";
    const tech::TechLef lef = tech::TechLef::read(paths.lef);
    tech::read_layer_rc_file(script, lef);
    const spice::CellLibrary library = extracted_cells(paths);
    const spice::StageModels models = spice::StageModels::read(paths.root / "decks/stage_estimate.toml");
    fmt::print("calibrated point C_si {:.6f} R_si {:.6f} x nominal, from {}\n", point.c_si, point.r_si,
               json_path.string());

    // OPENROAD
    const fs::path openroad_folder = work / "openroad";
    const std::string output = run_tcl_tool("openroad", paths.root / "sta/layer_rc_written.tcl", openroad_folder,
                                            {{"WIRCO_TECH_LEF", paths.lef.string()},
                                             {"WIRCO_LIBERTY", paths.kit.liberty.string()},
                                             {"WIRCO_LAYER_RC", script.string()}});
    const fs::path openroad_log = openroad_folder / "worker.log";
    const std::vector<tech::LayerRc> report = tech::parse_layer_rc_report(output, openroad_log.string());

    // DECKS
    const spice::EngineSettings settings = kit_engine_settings(paths);
    const std::optional<fs::path> ngspice = spice::find_on_path("ngspice");
    if (!ngspice)
        fail("ngspice is not on PATH");

    std::vector<spice::DirectDeck> decks;
    std::vector<spice::WorkerJob> jobs;
    std::vector<std::string> played_values;  // per type, for its messages
    for (int type : types) {
        const spice::Oscillator oscillator = read_oscillator(paths, lef, type);
        std::vector<tech::WireRc> per_wire;
        std::vector<std::string> lines;
        std::vector<std::string> values;
        for (const spice::StageWire& wire : oscillator.wires) {
            const PlayedWire played = played_wire(wire, lef, report, point, openroad_log);
            per_wire.push_back(played.rc);
            const std::string value = fmt::format("{} at {:g} um: {:.9g} ohm/um, {:.9g} fF/um", wire.layer,
                                                  wire.width_um, played.rc.ohm_per_um, played.rc.ff_per_um);
            if (std::ranges::find(values, value) == values.end())
                values.push_back(value);
            lines.push_back(fmt::format("{} um at {:g} um: {:.9g} ohm/um, {:.9g} fF/um, from {}", wire.length_um,
                                        wire.width_um, played.rc.ohm_per_um, played.rc.ff_per_um, played.source));
        }
        played_values.push_back(fmt::format("{}", fmt::join(values, "; ")));
        for (std::size_t first = 0, last = 0; first < lines.size(); first = last) {
            while (last < lines.size() && lines[last] == lines[first])
                ++last;
            fmt::print("type {:<3} wires {} to {}, {}\n", calib::type_numeral(type), first + 1, last, lines[first]);
        }

        const spice::Oscillator played = oscillator.with_wire_rc(per_wire);
        decks.push_back(spice::direct_deck(played, library, models, settings, paths.root / "decks/direct.sp"));
        const fs::path deck_folder = work / oscillator.name / "deck";
        fs::create_directories(deck_folder);
        write_text(deck_folder / "direct.sp", decks.back().text);
        write_text(deck_folder / ".spiceinit", spice::batch_spiceinit());
        jobs.push_back({fmt::format("direct run of type {} ({})", calib::type_numeral(type), played_values.back()),
                        {ngspice->string(), "-b", "direct.sp"},
                        work / oscillator.name / "run",
                        deck_folder,
                        {work / oscillator.name / "run/worker.log"}});
    }

    fmt::print("running {} direct decks, at most {} at once\n", jobs.size(), workers);
    std::fflush(stdout);
    spice::run_workers(jobs, workers);

    // FIGURES
    std::vector<double> errors_pct;
    for (std::size_t index = 0; index < types.size(); ++index) {
        const fs::path log = jobs[index].folder / "worker.log";
        spice::BatchPeriod period;
        try {
            period =
                spice::read_batch_periods(read_text(log), log.string(), {decks[index].run}, settings.meter).front();
        } catch (const Error& error) {
            fail("the direct run of type {} gave no period with {} played back: {}",
                 calib::type_numeral(types[index]), played_values[index], error.what());
        }
        const double direct_ps = period.period_s * 1e12;
        const double measured_ps = measured.row(types[index]).period_ps;
        errors_pct.push_back(std::abs(direct_ps / measured_ps - 1) * 100);
        fmt::print("type {:<3} direct {:.4f} ps ({} cycles, spread {:.1f} ppm, step {:.4g} ps), measured median "
                   "{:.4f} ps, {:+.4f} %\n",
                   calib::type_numeral(types[index]), direct_ps, period.cycles, period.spread_ppm,
                   period.step_s * 1e12, measured_ps, (direct_ps / measured_ps - 1) * 100);
    }
    for (std::size_t index = 0; index < types.size(); ++index)
        fmt::print("type{}_pct = {:.6f}\n", types[index], errors_pct[index]);
    return 0;
}

}  // namespace wirco::cli
