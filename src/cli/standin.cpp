#include <algorithm>
#include <chrono>
#include <optional>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "calib/measured.h"
#include "calib/periods.h"
#include "calib/points.h"
#include "calib/replay.h"
#include "calib/samples.h"
#include "calib/units.h"
#include "cli/inputs.h"
#include "cli/project.h"
#include "cli/standin.h"
#include "common/error.h"
#include "common/text.h"
#include "spice/pool.h"
#include "spice/standin.h"

namespace wirco::cli {

namespace fs = std::filesystem;

namespace {

const std::vector<int> all_types = {1, 2, 3, 4};

std::vector<spice::StandinOscillator> standin_oscillators(const Project& project,
                                                          const std::vector<calib::ScalePoint>& points)
{
    std::vector<spice::StandinOscillator> oscillators;
    for (int type : all_types)
        for (const calib::ScalePoint& point : points)
            oscillators.push_back({type, point.name, point.c_scale, point.r_scale, &project.oscillator(type)});
    return oscillators;
}

}  // namespace

std::vector<StandinSample> run_standin_samples(Project& project, const std::vector<int>& samples,
                                               const StandinRun& run, int workers)
{
    const Paths& paths = project.paths();
    const fs::path points_file =
        run.points.empty() ? paths.root / "tests/cases/standin/hidden_points.toml" : run.points;
    const auto points = calib::read_scale_points(points_file);
    const auto oscillators = standin_oscillators(project, points);
    const spice::EngineSettings& settings = project.engine().settings();
    const std::optional<fs::path> ngspice = spice::find_on_path("ngspice");
    if (!ngspice)
        fail("ngspice is not on PATH");
    const fs::path base = paths.out() / "standin" / run.label;
    const std::string section = run.section.empty() ? paths.kit.mismatch : run.section;

    // DECKS
    // ngspice reads .spiceinit from the folder it starts in, so each deck has a folder of its own.
    std::vector<spice::StandinDeck> decks;
    std::vector<spice::WorkerJob> jobs;
    for (int sample : samples) {
        decks.push_back(spice::standin_deck(oscillators, project.library(), project.stage_models(), settings,
                                            paths.root / "decks/standin.sp", sample, section, run.grouping));
        const fs::path deck_folder = base / "decks" / std::to_string(sample);
        fs::create_directories(deck_folder);
        write_text(deck_folder / "sample.sp", decks.back().text);
        write_text(deck_folder / ".spiceinit", "set num_threads=1\n");
        const fs::path run_folder = base / "runs" / std::to_string(sample);
        jobs.push_back({fmt::format("sample {}", sample), {ngspice->string(), "-b", "sample.sp"}, run_folder,
                        deck_folder, {run_folder / "worker.log"}});
    }

    fmt::print("running {} stand-in samples ({}, {} trans each), at most {} at once\n", samples.size(), section,
               decks.front().groups.size(), workers);
    std::fflush(stdout);
    spice::run_workers(jobs, workers);

    // PERIODS
    std::vector<StandinSample> results;
    for (std::size_t index = 0; index < samples.size(); ++index) {
        const fs::path log = jobs[index].folder / "worker.log";
        const std::string text = read_text(log);
        StandinSample result{samples[index], spice::standin_seed_base + samples[index], {}, {}};
        const auto periods = spice::read_batch_periods(text, log.string(), decks[index].runs, settings.meter);
        result.ngspice = ngspice_release(text);
        for (std::size_t entry = 0; entry < periods.size(); ++entry)
            result.periods.push_back({oscillators[entry].type, oscillators[entry].point, periods[entry]});
        results.push_back(std::move(result));
    }
    return results;
}

std::string samples_release(const std::vector<StandinSample>& samples)
{
    if (samples.empty())
        fail("no stand-in sample names an ngspice release");
    for (const StandinSample& sample : samples)
        if (sample.ngspice != samples.front().ngspice)
            fail("sample {} ran on {}, but sample {} on {}", sample.sample, sample.ngspice, samples.front().sample,
                 samples.front().ngspice);
    return samples.front().ngspice;
}

double written_ps(double period_s)
{
    return std::stod(fmt::format("{:.6f}", period_s * 1e12));
}

double written_step_ps(double step_s)
{
    return std::stod(fmt::format("{:.6g}", step_s * 1e12));
}

namespace {

std::vector<calib::SampleRow> sample_rows(const std::vector<StandinSample>& samples)
{
    std::vector<calib::SampleRow> rows;
    for (const StandinSample& sample : samples)
        for (const SampledPeriod& entry : sample.periods) {
            calib::SampleRow row;
            row.sample = sample.sample;
            row.seed = sample.seed;
            row.type = entry.type;
            row.point = entry.point;
            row.period_ps = written_ps(entry.period.period_s);
            row.step_ps = written_step_ps(entry.period.step_s);
            row.group = entry.period.group;
            rows.push_back(row);
        }
    return rows;
}

}  // namespace

// The full stand-in set, committed in tests/cases/standin. Only make standin runs it.
int run_standin(const Paths& paths, int workers)
{
    const auto start = std::chrono::steady_clock::now();
    const fs::path folder = paths.root / "tests/cases/standin";
    const auto points = calib::read_scale_points(folder / "hidden_points.toml");

    Project project(paths, all_types);
    std::vector<int> samples;
    for (int sample = 0; sample < standin_sample_count; ++sample)
        samples.push_back(sample);
    const StandinRun run{paths.kit.mismatch, "all", {}, spice::StandinGrouping::by_step};
    const std::vector<StandinSample> results = run_standin_samples(project, samples, run, workers);
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    const std::vector<std::string> comments = {
        "Written by `make standin` (wirco standin) and not edited.",
        fmt::format("Samples 0 to {} with seeds {} to {}, the kit's mismatch section {}, and batch {}.",
                    standin_sample_count - 1, spice::standin_seed_base,
                    spice::standin_seed_base + standin_sample_count - 1, paths.kit.mismatch, samples_release(results)),
        "Each oscillator's own step follows the engine's step rule. " + spice::standin_grouping_rule(),
        "step_ps is the maximum step of the tran that ran, and group numbers the trans of a sample.",
    };
    write_text(folder / "samples.csv", calib::samples_csv(comments, sample_rows(results)));
    fmt::print("wrote {}\n", (folder / "samples.csv").string());

    // The medians come from the file as written, which the reader checks on the way.
    const calib::SamplesFile written = calib::read_samples(folder / "samples.csv");
    for (const calib::ScalePoint& point : points) {
        const std::map<int, double> medians = calib::point_medians(written, point.name);
        const std::vector<std::string> median_comments = {
            "Written by `make standin` (wirco standin) and not edited.",
            fmt::format("Median of {} Monte Carlo samples ({}, seeds {} to {}) at the hidden point named {}. "
                        "Every sample's period is in samples.csv.",
                        standin_sample_count, paths.kit.mismatch, spice::standin_seed_base,
                        spice::standin_seed_base + standin_sample_count - 1, point.name),
        };
        const fs::path path = folder / (point.name + ".csv");
        write_text(path, calib::measured_csv(median_comments, medians, standin_sample_count));
        fmt::print("wrote {}\n", path.string());
    }
    fmt::print("{} stand-in samples in {:.1f} s on at most {} workers\n", standin_sample_count, seconds, workers);
    return 0;
}

// One sample, run alone. With section tt it is the second simulation of the engine's nominal-device runs.
int run_standin_sample(const Paths& paths, int sample, const StandinRun& run)
{
    Project project(paths, all_types);
    StandinRun labelled = run;
    labelled.label = "sample";
    const auto results = run_standin_samples(project, {sample}, labelled, 1);
    for (const SampledPeriod& entry : results.front().periods)
        fmt::print("type {:<3} {:<8} period {}  {} cycles  spread {}  step {:.6g} ps  group {}\n",
                   calib::type_numeral(entry.type), entry.point, calib::format_ps(entry.period.period_s * 1e12),
                   entry.period.cycles, calib::format_ppm(entry.period.spread_ppm), entry.period.step_s * 1e12,
                   entry.period.group);
    for (const SampledPeriod& entry : results.front().periods)
        fmt::print("type{}_{}_period_ps = {:.6f}\n", entry.type, entry.point, entry.period.period_s * 1e12);
    return 0;
}

// Reruns the fixed replay samples and compares them with the committed ones, as written (six decimals in ps).
int run_standin_replay(const Paths& paths, const fs::path& standins, int workers)
{
    const fs::path folder = standins.empty() ? paths.root / "tests/cases/standin" : standins;
    const fs::path samples_path = folder / "samples.csv";
    const calib::SamplesFile committed = calib::read_samples(samples_path);

    // Every replay sample must be committed before any run starts
    std::vector<calib::ReplayPeriod> reference;
    for (const calib::SampleRow& row : committed.rows)
        reference.push_back({row.sample, row.type, row.point, row.period_ps, row.step_ps, row.group});
    for (int sample : standin_replay_samples)
        if (std::none_of(committed.rows.begin(), committed.rows.end(),
                         [sample](const calib::SampleRow& row) { return row.sample == sample; }))
            fail("{} holds no sample {}, which the replay reruns", samples_path.string(), sample);

    Project project(paths, all_types);
    const std::vector<int> samples(standin_replay_samples.begin(), standin_replay_samples.end());
    const StandinRun run{paths.kit.mismatch, "replay", {}, spice::StandinGrouping::by_step};
    const std::vector<StandinSample> results = run_standin_samples(project, samples, run, workers);

    std::vector<calib::ReplayPeriod> replayed;
    for (const StandinSample& sample : results)
        for (const SampledPeriod& entry : sample.periods)
            replayed.push_back({sample.sample, entry.type, entry.point, written_ps(entry.period.period_s),
                                written_step_ps(entry.period.step_s), entry.period.group});
    const calib::ReplayDifference worst = calib::worst_replay_difference(reference, replayed);

    fmt::print("replayed {} periods of samples {}; worst: sample {} type {} at {}, committed {:.6f} ps, "
               "replayed {:.6f} ps\n",
               replayed.size(), fmt::join(samples, ", "), worst.committed.sample,
               calib::type_numeral(worst.committed.type), worst.committed.point, worst.committed.period_ps,
               worst.replayed_ps);
    fmt::print("replay_pct = {:.6f}\n", worst.difference_pct);
    return 0;
}

}  // namespace wirco::cli
