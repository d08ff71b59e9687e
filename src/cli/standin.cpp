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
                                               const std::string& section, const std::string& label, int workers)
{
    const Paths& paths = project.paths();
    const auto points = calib::read_scale_points(paths.root / "tests/cases/standin/hidden_points.toml");
    const auto oscillators = standin_oscillators(project, points);
    const spice::EngineSettings& settings = project.engine().settings();
    const std::optional<fs::path> ngspice = spice::find_on_path("ngspice");
    if (!ngspice)
        fail("ngspice is not on PATH");
    const fs::path base = paths.out() / "standin" / label;

    // DECKS
    // ngspice reads .spiceinit from the folder it starts in, so each deck has a folder of its own.
    std::vector<spice::StandinDeck> decks;
    std::vector<spice::WorkerJob> jobs;
    for (int sample : samples) {
        decks.push_back(spice::standin_deck(oscillators, project.library(), project.stage_models(), settings,
                                            paths.root / "decks/standin.sp", sample, section));
        const fs::path deck_folder = base / "decks" / std::to_string(sample);
        fs::create_directories(deck_folder);
        write_text(deck_folder / "sample.sp", decks.back().text);
        write_text(deck_folder / ".spiceinit", "set num_threads=1\n");
        const fs::path run_folder = base / "runs" / std::to_string(sample);
        jobs.push_back({fmt::format("sample {}", sample), {ngspice->string(), "-b", "sample.sp"}, run_folder,
                        deck_folder, {run_folder / "worker.log"}});
    }

    fmt::print("running {} stand-in samples ({}), at most {} at once\n", samples.size(), section, workers);
    std::fflush(stdout);
    spice::run_workers(jobs, workers);

    // PERIODS
    std::vector<StandinSample> results;
    for (std::size_t index = 0; index < samples.size(); ++index) {
        const fs::path log = jobs[index].folder / "worker.log";
        StandinSample result{samples[index], spice::standin_seed_base + samples[index], {}};
        const auto periods = spice::read_batch_periods(read_text(log), log.string(), decks[index].runs,
                                                      settings.meter);
        for (std::size_t run = 0; run < periods.size(); ++run)
            result.periods.push_back({oscillators[run].type, oscillators[run].point, periods[run]});
        results.push_back(std::move(result));
    }
    return results;
}

double written_ps(double period_s)
{
    return std::stod(fmt::format("{:.6f}", period_s * 1e12));
}

std::string samples_csv(const std::vector<std::string>& comments, const std::vector<StandinSample>& samples)
{
    std::string text;
    for (const std::string& comment : comments)
        text += fmt::format("# {}\n", comment);
    text += std::string(calib::samples_header) + "\n";
    for (const StandinSample& sample : samples)
        for (const SampledPeriod& entry : sample.periods)
            text += fmt::format("{},{},{},{},{:.6f},{:.6g}\n", sample.sample, sample.seed,
                                calib::type_numeral(entry.type), entry.point, written_ps(entry.period.period_s),
                                entry.period.step_s * 1e12);
    return text;
}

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
    const std::vector<StandinSample> results = run_standin_samples(project, samples, "tt_mm", "all", workers);
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    const std::vector<std::string> comments = {
        "Written by `make standin` (wirco standin) and not edited.",
        fmt::format("Samples 0 to {} with seeds {} to {}, the kit's mismatch section tt_mm, and the engine's step "
                    "rule.",
                    standin_sample_count - 1, spice::standin_seed_base,
                    spice::standin_seed_base + standin_sample_count - 1),
    };
    write_text(folder / "samples.csv", samples_csv(comments, results));
    fmt::print("wrote {}\n", (folder / "samples.csv").string());

    // The medians come from the file as written, which the reader checks on the way.
    const calib::SamplesFile written = calib::read_samples(folder / "samples.csv");
    for (const calib::ScalePoint& point : points) {
        const std::map<int, double> medians = calib::point_medians(written, point.name);
        const std::vector<std::string> median_comments = {
            "Written by `make standin` (wirco standin) and not edited.",
            fmt::format("Median of {} Monte Carlo samples (tt_mm, seeds {} to {}) at the hidden point named {}. "
                        "Every sample's period is in samples.csv.",
                        standin_sample_count, spice::standin_seed_base,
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
int run_standin_sample(const Paths& paths, int sample, const std::string& section)
{
    Project project(paths, all_types);
    const auto results = run_standin_samples(project, {sample}, section, "sample", 1);
    for (const SampledPeriod& entry : results.front().periods)
        fmt::print("type {:<3} {:<8} period {}  {} cycles  spread {}  step {:.6g} ps\n",
                   calib::type_numeral(entry.type), entry.point, calib::format_ps(entry.period.period_s * 1e12),
                   entry.period.cycles, calib::format_ppm(entry.period.spread_ppm), entry.period.step_s * 1e12);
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
        reference.push_back({row.sample, row.type, row.point, row.period_ps});
    for (int sample : standin_replay_samples)
        if (std::none_of(committed.rows.begin(), committed.rows.end(),
                         [sample](const calib::SampleRow& row) { return row.sample == sample; }))
            fail("{} holds no sample {}, which the replay reruns", samples_path.string(), sample);

    Project project(paths, all_types);
    const std::vector<int> samples(standin_replay_samples.begin(), standin_replay_samples.end());
    const std::vector<StandinSample> results = run_standin_samples(project, samples, "tt_mm", "replay", workers);

    std::vector<calib::ReplayPeriod> replayed;
    for (const StandinSample& sample : results)
        for (const SampledPeriod& entry : sample.periods)
            replayed.push_back({sample.sample, entry.type, entry.point, written_ps(entry.period.period_s)});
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
