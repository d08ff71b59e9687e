#include <cstdlib>
#include <filesystem>
#include <optional>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "calib/periods.h"
#include "cli/jobs.h"
#include "cli/project.h"
#include "common/error.h"
#include "spice/pool.h"

int main(int argc, char** argv)
{
    using namespace wirco;

    CLI::App app{"Interconnect corner calibration from ring-oscillator periods"};
    app.require_subcommand(1);
    app.fallthrough();  // global options may follow the subcommand

    cli::Paths paths;
    std::string types = "I,II,III,IV";
    int workers = spice::online_cores();
    app.add_option("--root", paths.root, "project root")->check(CLI::ExistingDirectory);
    app.add_option("--lef", paths.lef, "tech LEF (default: the kit's nominal one)")->check(CLI::ExistingFile);
    app.add_option("--models", paths.models, "device models (default: the kit's combined sky130.lib.spice)")
        ->check(CLI::ExistingFile);
    app.add_option("--corners", paths.corners, "corner spec");
    app.add_option("--out", paths.out_folder, "output folder (default: build/wirco under the root)");

    auto* netlists = app.add_subcommand("netlists", "write the oscillator netlists with their stage wires");
    netlists->add_option("--types", types, "oscillator types, comma separated");
    auto* sweep = app.add_subcommand("sweep", "simulate the types at every corner and fit their surfaces");
    sweep->add_option("--types", types, "oscillator types, comma separated");
    sweep->add_option("--jobs", workers, "most workers at once (default: the online cores)")
        ->check(CLI::PositiveNumber);
    auto* surface = app.add_subcommand("surface", "compare the surfaces with direct runs at unseen points");
    surface->add_option("--types", types, "oscillator types, comma separated");
    surface->add_option("--jobs", workers, "most workers at once (default: the online cores)")
        ->check(CLI::PositiveNumber);

    auto* calibrate = app.add_subcommand("calibrate", "find (R_si, C_si) from a measured CSV of median periods");
    std::string measured;
    calibrate->add_option("--measured", measured, "measured CSV")->required();
    std::string samples;
    std::string samples_point;
    auto* samples_option =
        calibrate->add_option("--samples", samples, "Monte Carlo samples whose medians the measured CSV holds");
    auto* point_option = calibrate->add_option("--point", samples_point, "the samples' point that the CSV holds");
    calibrate->add_option("--jobs", workers, "most workers at once (default: the online cores)")
        ->check(CLI::PositiveNumber);
    std::string scribe_c;
    std::string scribe_r;
    auto* scribe_c_option = calibrate->add_option("--scribe-c", scribe_c, "C of the scribe-line patterns, x nominal");
    auto* scribe_r_option = calibrate->add_option("--scribe-r", scribe_r, "R of the scribe-line patterns, x nominal");
    for (CLI::Option* option : {scribe_c_option, scribe_r_option})
        option->multi_option_policy(CLI::MultiOptionPolicy::Throw);
    auto* standin_nominal =
        app.add_subcommand("standin-nominal", "write the nominal-device CSVs at the hidden points");
    standin_nominal->add_option("--jobs", workers, "most workers at once (default: the online cores)")
        ->check(CLI::PositiveNumber);

    auto* standin = app.add_subcommand("standin", "run the 100 Monte Carlo stand-in samples and write their CSVs");
    standin->add_option("--jobs", workers, "most workers at once (default: the online cores)")
        ->check(CLI::PositiveNumber);
    auto* standin_sample = app.add_subcommand("standin-sample", "run one stand-in sample's deck and print its periods");
    int sample = 0;
    std::string section = "tt_mm";
    standin_sample->add_option("--sample", sample, "sample number (seed 1000 + sample)")
        ->required()
        ->check(CLI::NonNegativeNumber);
    standin_sample->add_option("--section", section, "model library section (default tt_mm)");
    auto* replay = app.add_subcommand("standin-replay", "rerun the fixed stand-in samples against the committed ones");
    std::string standins;
    replay
        ->add_option("--standins", standins, "folder of samples.csv (default: tests/cases/standin under the root)")
        ->check(CLI::ExistingDirectory);
    replay->add_option("--jobs", workers, "most workers at once (default: the online cores)")
        ->check(CLI::PositiveNumber);
    auto* study = app.add_subcommand("study", "write the oscillator study from the committed stand-ins");
    std::string study_output;
    study->add_option("--standins", standins, "folder of the stand-ins (default: tests/cases/standin under the root)")
        ->check(CLI::ExistingDirectory);
    study->add_option("--output", study_output, "the study's file (default: doc/oscillator_study.md under the root)");
    study->add_option("--jobs", workers, "most workers at once (default: the online cores)")
        ->check(CLI::PositiveNumber);
    auto* recovery = app.add_subcommand(
        "recovery", "calibrate the stand-in of every hidden point and print the recovery error on each axis");
    recovery
        ->add_option("--standins", standins,
                     "folder of hidden_points.toml and NAME.csv per point (default: tests/cases/standin under the root)")
        ->check(CLI::ExistingDirectory);
    recovery->add_option("--jobs", workers, "most workers at once (default: the online cores)")
        ->check(CLI::PositiveNumber);

    // BENCHES OF THE WRITTEN MODELS
    std::string written;
    std::string work;
    const auto bench_options = [&](CLI::App* bench) {
        bench->add_option("--written", written, "the calibration's output folder (default: --out)");
        bench->add_option("--work", work, "the bench's own folder (default: $SIGNOFF_DIR)");
    };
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
        bench->add_option("--jobs", workers, "most workers at once (default: the online cores)")
            ->check(CLI::PositiveNumber);
    }

    // Started by the main process for one job group; not meant to be run by hand.
    auto* worker = app.add_subcommand("worker", "run one job group")->group("");
    std::string worker_type;
    int slot = -1;
    std::vector<std::string> worker_points;
    worker->add_option("--type", worker_type)->required();
    worker->add_option("--slot", slot)->required();
    worker->add_option("--point", worker_points)->required();

    auto* period = app.add_subcommand("period-check", "compare the engine's nominal period with a deck's .meas");
    std::string period_type;
    std::string log;
    period->add_option("--type", period_type, "oscillator type")->required();
    period->add_option("--log", log, "the deck's run log (default: $SIGNOFF_DIR/run.log)");

    auto* layer_rc = app.add_subcommand("layer-rc-check", "read the written layer RC back with OpenROAD");
    bench_options(layer_rc);

    CLI11_PARSE(app, argc, argv);

    try {
        paths.fill_defaults();
        if (*netlists)
            return cli::run_netlists(paths, cli::parse_types(types));
        if (*sweep)
            return cli::run_sweep(paths, cli::parse_types(types), workers);
        if (*surface)
            return cli::run_surface(paths, cli::parse_types(types), workers);
        if (*calibrate)
            return cli::run_calibrate(paths, measured,
                                      *samples_option ? std::optional<std::filesystem::path>(samples) : std::nullopt,
                                      *point_option ? std::optional<std::string>(samples_point) : std::nullopt,
                                      {*scribe_c_option ? std::optional<std::string>(scribe_c) : std::nullopt,
                                       *scribe_r_option ? std::optional<std::string>(scribe_r) : std::nullopt},
                                      workers);
        if (*standin_nominal)
            return cli::run_standin_nominal(paths, workers);
        if (*standin)
            return cli::run_standin(paths, workers);
        if (*standin_sample)
            return cli::run_standin_sample(paths, sample, section);
        if (*replay)
            return cli::run_standin_replay(paths, standins, workers);
        if (*study)
            return cli::run_study(paths, standins, study_output, workers);
        if (*recovery)
            return cli::run_recovery(paths, standins, workers);
        if (*spef_check)
            return cli::run_spef_check(paths, written, work);
        if (*direct)
            return cli::run_direct_check(paths, written, work, cli::parse_types(types), workers);
        if (*sta)
            return cli::run_sta_check(paths, written, work, cli::parse_types(types), workers);
        if (*worker) {
            const auto type = cli::parse_types(worker_type);
            if (type.size() != 1)
                fail("a worker runs one type");
            cli::JobGroup group{type.front(), {}};
            for (const auto& point : worker_points)
                group.points.push_back(cli::parse_point_argument(point));
            return cli::run_worker(paths, group, slot);
        }
        if (*period) {
            const auto type = cli::parse_types(period_type);
            if (log.empty()) {
                const char* folder = std::getenv("SIGNOFF_DIR");
                if (folder == nullptr)
                    fail("period-check needs --log or SIGNOFF_DIR");
                log = std::string(folder) + "/run.log";
            }
            return cli::run_period_check(paths, type.front(), log);
        }
        if (*layer_rc)
            return cli::run_layer_rc_check(paths, written, work);
    } catch (const std::exception& error) {
        fmt::print(stderr, "wirco: {}\n", error.what());
        return 1;
    }
    return 1;
}
