#include <chrono>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "calib/checks.h"
#include "calib/fit.h"
#include "calib/periods.h"
#include "calib/points.h"
#include "calib/units.h"
#include "cli/jobs.h"
#include "cli/project.h"
#include "cli/sweep.h"
#include "common/error.h"
#include "common/text.h"

namespace wirco::cli {

namespace {

using Clock = std::chrono::steady_clock;

}  // namespace

const calib::Corner& nominal_corner(const std::vector<calib::Corner>& corners)
{
    for (const auto& corner : corners)
        if (corner.name == "nominal")
            return corner;
    fail("the corner spec has no corner named nominal");
}

std::vector<calib::ScalePoint> corner_points(const std::vector<calib::Corner>& corners)
{
    std::vector<calib::ScalePoint> points;
    for (const calib::Corner& corner : corners)
        points.push_back({corner.name, corner.c_scale, corner.r_scale});
    return points;
}

Sweep corner_sweep(Project& project, const std::vector<calib::ScalePoint>& extra, int workers)
{
    Sweep sweep;
    sweep.corners = calib::read_corner_spec(project.paths().corners);
    const std::vector<calib::Corner>& corners = sweep.corners;
    const calib::Corner& nominal = nominal_corner(corners);

    std::vector<JobGroup> groups;
    for (int type : project.types()) {
        JobGroup group{type, corner_points(corners)};
        group.points.insert(group.points.end(), extra.begin(), extra.end());
        groups.push_back(std::move(group));
    }
    const std::vector<PointRun> runs = run_job_groups(project, groups, workers);

    const std::size_t per_type = corners.size() + extra.size();
    for (std::size_t index = 0; index < runs.size(); ++index) {
        const PointRun& entry = runs[index];
        print_run(entry);
        if (index % per_type >= corners.size()) {
            sweep.others.push_back(entry);
            continue;
        }
        sweep.rows.push_back(corner_period(entry));
        if (entry.point.name == nominal.name)
            sweep.nominal.emplace(entry.type, entry.run);
    }

    sweep.fits = calib::fit_corner_periods(sweep.rows, project.types());
    return sweep;
}

namespace {

// The second simulation repeats the engine's nominal run as a plain deck with the same step,
// measuring the same rising crossings that the meter averaged.
void write_period_bench(const Project& project, int type, const spice::RunResult& run)
{
    const auto& root = project.paths().root;
    const int window = spice::EngineSettings{}.meter.window;
    const int first = run.cycles - window + 1;
    const int last = run.cycles + 1;
    const double stop = run.period_s * (last + 2);

    std::string text = read_text(root / "decks/period_bench.sp");
    text = replace_all(text, "@CELL@", project.oscillator(type).name);
    text = replace_all(text, "@STEP@", fmt::format("{:.6g}", run.step_s));
    text = replace_all(text, "@STOP@", fmt::format("{:.6g}", stop));
    text = replace_all(text, "@FIRST@", std::to_string(first));
    text = replace_all(text, "@LAST@", std::to_string(last));
    text = replace_all(text, "@PERIODS@", std::to_string(window));
    write_text(project.paths().out() / "benches" / fmt::format("period_type{}.sp", type), text);
}

void print_fits(const std::map<int, calib::SurfaceFit>& fits)
{
    for (const auto& [type, fit] : fits) {
        fmt::print("type {:<3} k1 {}  k2 {}  k3 {}  k4 {}  condition {:.1f}\n", calib::type_numeral(type),
                   calib::format_ps(fit.k1_ps), calib::format_ps(fit.k2_ps), calib::format_ps(fit.k3_ps),
                   calib::format_ps(fit.k4_ps), fit.condition_number);
        for (const auto& residual : fit.residuals)
            fmt::print("         {:<8} residual {} ({})\n", residual.name, calib::format_ps(residual.residual_ps),
                       calib::format_pct(residual.residual_pct));
    }
}

}  // namespace

int run_kit(const Paths& paths, bool cells_only)
{
    const kit::Kit& kit = paths.kit;
    if (cells_only) {
        fmt::print("{}\n", fmt::join(kit.cells(), " "));
        return 0;
    }
    const tech::TechLef lef = tech::TechLef::read(paths.lef);
    fmt::print("kit {} from {}\n", kit.name, paths.kit_file.string());
    fmt::print("models {} sections {} and {}\n", kit.models.string(), kit.typical, kit.mismatch);
    fmt::print("tech LEF {}\n", kit.tech_lef.string());
    fmt::print("Liberty {}: {:g} V, {:g} C\n", kit.liberty.string(), kit.supply_v, kit.temperature_c);
    fmt::print("pin layer {}, supply pins {}, ground pins {}\n", kit.pin_layer, fmt::join(kit.supply_pins, " "),
               fmt::join(kit.ground_pins, " "));
    for (const kit::MeasuredLayer& layer : kit.layers) {
        const tech::ViaStack stack = lef.via_stack(kit.pin_layer, layer.name);
        fmt::print("layer {}: {} and {}, via stack {} at {:.6g} ohm\n", layer.name, layer.nand, layer.inverter,
                   stack.cuts.empty() ? std::string("none") : fmt::format("{}", fmt::join(stack.cuts, ", ")),
                   stack.ohm);
    }
    return 0;
}

int run_netlists(const Paths& paths, const std::vector<int>& types)
{
    Project project(paths, types);
    for (int type : types)
        fmt::print("wrote {}\n", paths.netlist(type).string());
    return 0;
}

void write_sweep(const Project& project, const Sweep& sweep)
{
    const Paths& paths = project.paths();
    calib::write_corner_periods(paths.out() / "corner_periods.csv", sweep.rows);
    calib::write_fit_report(sweep.fits, paths.out() / "fits.txt", paths.out() / "fits.json");
    for (const auto& [type, run] : sweep.nominal)
        write_period_bench(project, type, run);
    print_fits(sweep.fits);
}

int run_sweep(const Paths& paths, const std::vector<int>& types, int workers)
{
    const auto start = Clock::now();

    // The fits are rewritten, so a calibration from the older ones goes first, whatever its inputs.
    remove_calibration(paths);
    Project project(paths, types);
    write_sweep(project, corner_sweep(project, {}, workers));
    fmt::print("corner sweep of {} types in {:.1f} s, written to {}\n", types.size(),
               std::chrono::duration<double>(Clock::now() - start).count(), paths.out().string());
    return 0;
}

int run_surface(const Paths& paths, const std::filesystem::path& written,
                const std::filesystem::path& work_given,
                const std::vector<int>& types, int workers)
{
    const std::filesystem::path work = bench_folder(paths, work_given, written);
    auto points = calib::read_scale_points(paths.root / "tests/cases/standin/hidden_points.toml");
    for (const auto& point : calib::read_scale_points(paths.root / "corners/unseen_points.toml"))
        points.push_back(point);

    Project project(bench_paths(paths, written, work), types);
    const Sweep sweep = corner_sweep(project, points, workers);

    std::vector<calib::UnseenRun> runs;
    for (const PointRun& entry : sweep.others) {
        const calib::ScalePoint& point = entry.point;
        runs.push_back({entry.type, point.name, point.c_scale, point.r_scale, entry.run.period_s * 1e12,
                        sweep.fits.at(entry.type).period_ps(point.r_scale, point.c_scale)});
    }
    write_text(work / "surface_check.csv", calib::unseen_runs_csv(runs));

    const auto worst = calib::worst_unseen_errors(runs);
    for (const auto& [type, entry] : worst)
        fmt::print("surface type {} worst at {}: {}\n", calib::type_numeral(type), entry.point,
                   calib::format_pct(entry.abs_error_pct));
    for (const auto& [type, entry] : worst)
        fmt::print("unseen_type{}_pct = {:.4f}\n", type, entry.abs_error_pct);
    return 0;
}

int run_period_check(const Paths& paths, int type, const std::filesystem::path& log)
{
    const double deck_ps = calib::read_printed_value(log, "period_ps");
    if (!(deck_ps > 0))
        fail("{}: the deck's period {} ps is not positive", log.string(), deck_ps);

    // Engine period at the nominal corner
    const auto corners = calib::read_corner_spec(paths.corners);
    const calib::Corner& nominal = nominal_corner(corners);
    const auto rows = calib::read_corner_periods(paths.out() / "corner_periods.csv");
    const calib::CornerPeriod* engine = nullptr;
    for (const auto& row : rows)
        if (row.type == type && row.corner == nominal.name)
            engine = &row;
    if (engine == nullptr)
        fail("{} has no nominal row for type {}", (paths.out() / "corner_periods.csv").string(),
             calib::type_numeral(type));

    const double error_pct = std::abs(engine->period_ps / deck_ps - 1) * 100;
    fmt::print("engine_period_ps = {:.4f}\n", engine->period_ps);
    fmt::print("deck_period_ps = {:.4f}\n", deck_ps);
    fmt::print("engine_error_pct = {:.5f}\n", error_pct);
    return 0;
}

}  // namespace wirco::cli
