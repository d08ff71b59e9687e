#include <algorithm>
#include <charconv>
#include <cstdlib>
#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include <CLI/CLI.hpp>
#include <fmt/format.h>
#include <fmt/ranges.h>

#include "calib/periods.h"
#include "cli/jobs.h"
#include "cli/project.h"
#include "cli/standin.h"
#include "common/error.h"
#include "spice/pool.h"

namespace {

// CLI11's own check prints a floating-point range, and a word such as "four" fails before any check.
std::string whole_count_error(const std::string& text)
{
    int count = 0;
    const char* end = text.data() + text.size();
    const auto [stop, status] = std::from_chars(text.data(), end, count);
    if (text.empty() || status != std::errc() || stop != end || count < 1)
        return fmt::format("needs a whole number of at least 1, not '{}'", text);
    return {};
}

const CLI::Validator whole_count{[](std::string& text) { return whole_count_error(text); }, "COUNT"};

// A path option as given. Empty text is not a path, so a given but empty option fails instead of taking
// the default.
struct PathOption {
    std::string text;
    std::vector<CLI::Option*> options;  // one per subcommand that takes it

    void add(CLI::Option* option) { options.push_back(option); }
    bool given() const
    {
        return std::any_of(options.begin(), options.end(), [](const CLI::Option* option) { return option->count() > 0; });
    }
};

// Relative to the project root, empty when not given
std::filesystem::path resolved(const wirco::cli::Paths& paths, const PathOption& path)
{
    if (!path.given())
        return {};
    if (path.text.empty())
        wirco::fail("{} is given an empty path", path.options.front()->get_name());
    return paths.resolve(path.text);
}

}  // namespace

int main(int argc, char** argv)
{
    using namespace wirco;

    CLI::App app{"Interconnect corner calibration from ring-oscillator periods"};
    app.require_subcommand(1);
    app.fallthrough();  // global options may follow the subcommand

    cli::Paths paths;
    std::string types = "I,II,III,IV";
    int workers = spice::online_cores();
    PathOption root;
    PathOption kit;
    PathOption lef;
    PathOption models;
    PathOption corners;
    PathOption out;
    PathOption read_cache;
    root.add(app.add_option("--root", root.text,
                            "project root (default: the nearest folder at or above the current one that holds "
                            "decks/engine.sp)"));
    kit.add(app.add_option("--kit", kit.text, "kit descriptor (default: kits/sky130hd.toml)"));
    lef.add(app.add_option("--lef", lef.text, "tech LEF (default: the kit's)"));
    models.add(app.add_option("--models", models.text, "device models (default: the kit's)"));
    corners.add(app.add_option("--corners", corners.text, "corner spec (default: corners/sky130hd.toml)"));
    out.add(app.add_option("--out", out.text, "output folder (default: build/wirco)"));
    read_cache.add(app.add_option("--read-cache", read_cache.text,
                                  "a run cache to read and never write, looked up after the output folder's own "
                                  "(default: none, and for surface, recovery and sta-check the written folder's)"));
    const auto jobs_option = [&](CLI::App* command) {
        command->add_option("--jobs", workers, "most workers at once (default: the cores this process may use)")
            ->check(whole_count);
    };

    auto* kit_command = app.add_subcommand("kit", "read the kit descriptor and print what it names");
    bool kit_cells = false;
    kit_command->add_flag("--cells", kit_cells, "print only the cells to extract, one line, space separated");

    // A bench reads the main job's folder and writes only its own.
    PathOption written;
    PathOption work;
    const auto bench_options = [&](CLI::App* bench) {
        written.add(bench->add_option("--written", written.text, "the main job's output folder (default: --out)"));
        work.add(bench->add_option("--work", work.text, "the bench's own folder (default: $SIGNOFF_DIR)"));
    };

    auto* netlists = app.add_subcommand("netlists", "write the oscillator netlists with their stage wires");
    netlists->add_option("--types", types, "oscillator types, comma separated");
    auto* sweep = app.add_subcommand("sweep", "simulate the types at every corner and fit their surfaces");
    sweep->add_option("--types", types, "oscillator types, comma separated");
    jobs_option(sweep);
    auto* surface = app.add_subcommand("surface", "compare the surfaces with direct runs at unseen points");
    surface->add_option("--types", types, "oscillator types, comma separated");
    jobs_option(surface);
    bench_options(surface);

    auto* calibrate = app.add_subcommand("calibrate", "find (R_si, C_si) from a measured CSV of median periods");
    PathOption measured;
    measured.add(calibrate->add_option("--measured", measured.text, "measured CSV")->required());
    PathOption samples;
    std::string samples_point;
    samples.add(
        calibrate->add_option("--samples", samples.text, "Monte Carlo samples whose medians the measured CSV holds"));
    auto* point_option = calibrate->add_option("--point", samples_point, "the samples' point that the CSV holds");
    jobs_option(calibrate);
    std::string scribe_c;
    std::string scribe_r;
    auto* scribe_c_option = calibrate->add_option("--scribe-c", scribe_c, "C of the scribe-line patterns, x nominal");
    auto* scribe_r_option = calibrate->add_option("--scribe-r", scribe_r, "R of the scribe-line patterns, x nominal");
    for (CLI::Option* option : {scribe_c_option, scribe_r_option})
        option->multi_option_policy(CLI::MultiOptionPolicy::Throw);
    auto* standin_nominal =
        app.add_subcommand("standin-nominal", "write the nominal-device CSVs at the hidden points");
    jobs_option(standin_nominal);

    auto* standin = app.add_subcommand("standin", "run the 100 Monte Carlo stand-in samples and write their CSVs");
    jobs_option(standin);
    auto* standin_sample = app.add_subcommand("standin-sample", "run one stand-in sample's deck and print its periods");
    int sample = 0;
    std::string section;
    standin_sample->add_option("--sample", sample, "sample number (seed 1000 + sample)")
        ->required()
        ->check(CLI::NonNegativeNumber);
    standin_sample->add_option("--section", section, "model library section (default: the kit's mismatch section)");
    PathOption sample_points;
    sample_points.add(standin_sample->add_option(
        "--points", sample_points.text, "hidden points to run (default: tests/cases/standin/hidden_points.toml)"));
    bool ungrouped = false;
    standin_sample->add_flag("--ungrouped", ungrouped, "one tran per oscillator instead of one per group of steps");
    auto* replay = app.add_subcommand("standin-replay", "rerun the fixed stand-in samples against the committed ones");
    PathOption standins;
    standins.add(
        replay->add_option("--standins", standins.text, "folder of samples.csv (default: tests/cases/standin)"));
    jobs_option(replay);
    auto* study = app.add_subcommand("study", "write the oscillator study from the committed stand-ins");
    PathOption study_output;
    standins.add(
        study->add_option("--standins", standins.text, "folder of the stand-ins (default: tests/cases/standin)"));
    study_output.add(
        study->add_option("--output", study_output.text, "the study's file (default: doc/oscillator_study.md)"));
    jobs_option(study);
    auto* recovery = app.add_subcommand(
        "recovery", "calibrate the stand-in of every hidden point and print the recovery error on each axis");
    standins.add(recovery->add_option(
        "--standins", standins.text,
        "folder of hidden_points.toml and NAME.csv per point (default: tests/cases/standin)"));
    jobs_option(recovery);
    bench_options(recovery);

    auto* spef_check = app.add_subcommand(
        "spef-check", "read every written SPEF back in OpenSTA and compare each net's total R and C with the LEF");
    bench_options(spef_check);

    auto* direct = app.add_subcommand(
        "direct-check", "play the written layer RC back in plain ngspice decks against the measured medians");
    auto* sta = app.add_subcommand(
        "sta-check", "time each written SPEF's ring path in OpenSTA against half the engine's period");
    for (CLI::App* bench : {direct, sta}) {
        bench_options(bench);
        bench->add_option("--types", types, "oscillator types, comma separated");
        jobs_option(bench);
    }

    // Started by the main process for a job group or a part of one; not meant to be run by hand.
    auto* worker = app.add_subcommand("worker", "run the points of one job")->group("");
    std::string worker_type;
    int slot = -1;
    std::vector<std::string> worker_points;
    worker->add_option("--type", worker_type)->required();
    worker->add_option("--slot", slot)->required();
    worker->add_option("--point", worker_points)->required();

    auto* period = app.add_subcommand("period-check", "compare the engine's nominal period with a deck's .meas");
    std::string period_type;
    PathOption log;
    period->add_option("--type", period_type, "oscillator type")->required();
    log.add(period->add_option("--log", log.text, "the deck's run log (default: $SIGNOFF_DIR/run.log)"));

    auto* layer_rc = app.add_subcommand("layer-rc-check", "read the written layer RC back with OpenROAD");
    bench_options(layer_rc);

    // PARSE
    // Usage errors end with status 2 and runtime errors with status 1.
    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& error) {
        if (error.get_exit_code() == 0)
            return app.exit(error);
        const std::vector<std::string> extra = app.remaining();
        if (app.get_subcommands().empty() && !extra.empty() && !extra.front().starts_with("-")) {
            std::vector<std::string> names;
            for (const CLI::App* command : app.get_subcommands([](const CLI::App* command) {
                     return !command->get_group().empty();
                 }))
                names.push_back(command->get_name());
            fmt::print(stderr, "wirco: unknown subcommand '{}'; the subcommands are {}\n", extra.front(),
                       fmt::join(names, ", "));
        } else {
            fmt::print(stderr, "wirco: {}\n", error.what());
        }
        fmt::print(stderr, "Run with --help for more information.\n");
        return 2;
    }

    try {
        paths.root = cli::project_root(root.given() ? std::optional<std::string>(root.text) : std::nullopt,
                                       std::filesystem::current_path());
        if (kit.given())
            paths.kit_file = resolved(paths, kit);
        paths.lef = resolved(paths, lef);
        paths.models = resolved(paths, models);
        if (corners.given())
            paths.corners = resolved(paths, corners);
        paths.out_folder = resolved(paths, out);
        paths.read_cache = resolved(paths, read_cache);
        paths.fill_defaults();
        const std::filesystem::path standins_folder = resolved(paths, standins);
        if (standins.given() && !std::filesystem::is_directory(standins_folder))
            fail("--standins {} is not a folder", standins_folder.string());
        if (read_cache.given() && !std::filesystem::is_directory(paths.read_cache))
            fail("--read-cache {} is not a folder", paths.read_cache.string());
        const std::filesystem::path written_folder = written.given() ? resolved(paths, written) : paths.out();
        const std::filesystem::path work_folder = resolved(paths, work);

        if (*kit_command)
            return cli::run_kit(paths, kit_cells);
        if (*netlists)
            return cli::run_netlists(paths, cli::parse_types(types, "--types"));
        if (*sweep)
            return cli::run_sweep(paths, cli::parse_types(types, "--types"), workers);
        if (*surface)
            return cli::run_surface(paths, written_folder, work_folder, cli::parse_types(types, "--types"), workers);
        if (*calibrate)
            return cli::run_calibrate(paths, resolved(paths, measured),
                                      samples.given() ? std::optional(resolved(paths, samples)) : std::nullopt,
                                      *point_option ? std::optional<std::string>(samples_point) : std::nullopt,
                                      {*scribe_c_option ? std::optional<std::string>(scribe_c) : std::nullopt,
                                       *scribe_r_option ? std::optional<std::string>(scribe_r) : std::nullopt},
                                      workers);
        if (*standin_nominal)
            return cli::run_standin_nominal(paths, workers);
        if (*standin)
            return cli::run_standin(paths, workers);
        if (*standin_sample)
            return cli::run_standin_sample(
                paths, sample,
                {section, "sample", resolved(paths, sample_points),
                 ungrouped ? spice::StandinGrouping::one_each : spice::StandinGrouping::by_step});
        if (*replay)
            return cli::run_standin_replay(paths, standins_folder, workers);
        if (*study)
            return cli::run_study(paths, standins_folder, resolved(paths, study_output), workers);
        if (*recovery)
            return cli::run_recovery(paths, standins_folder, written_folder, work_folder, workers);
        if (*spef_check)
            return cli::run_spef_check(paths, written_folder, work_folder);
        if (*direct)
            return cli::run_direct_check(paths, written_folder, work_folder, cli::parse_types(types, "--types"), workers);
        if (*sta)
            return cli::run_sta_check(paths, written_folder, work_folder, cli::parse_types(types, "--types"), workers);
        if (*worker) {
            const auto type = cli::parse_types(worker_type, "--type");
            if (type.size() != 1)
                fail("a worker runs one type");
            cli::JobGroup group{type.front(), {}};
            for (const auto& point : worker_points)
                group.points.push_back(cli::parse_point_argument(point));
            return cli::run_worker(paths, group, slot);
        }
        if (*period) {
            const auto type = cli::parse_types(period_type, "--type");
            std::filesystem::path log_path = resolved(paths, log);
            if (!log.given()) {
                const char* folder = std::getenv("SIGNOFF_DIR");
                if (folder == nullptr)
                    fail("period-check needs --log or SIGNOFF_DIR");
                log_path = paths.resolve(std::string(folder) + "/run.log");
            }
            return cli::run_period_check(paths, type.front(), log_path);
        }
        if (*layer_rc)
            return cli::run_layer_rc_check(paths, written_folder, work_folder);
    } catch (const std::exception& error) {
        fmt::print(stderr, "wirco: {}\n", error.what());
        return 1;
    }
    return 1;
}
