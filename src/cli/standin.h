#pragma once

#include <array>
#include <filesystem>
#include <string>
#include <vector>

#include "cli/project.h"
#include "spice/standin.h"

namespace wirco::cli {

inline constexpr int standin_sample_count = 100;
inline constexpr std::array<int, 8> standin_replay_samples = {0, 14, 28, 42, 57, 71, 85, 99};

struct SampledPeriod {
    int type = 0;
    std::string point;
    spice::BatchPeriod period;
};

struct StandinSample {
    int sample = 0;
    int seed = 0;
    std::string ngspice;                 // the release named in the sample's log, such as ngspice-45
    std::vector<SampledPeriod> periods;  // type by type, each at every hidden point
};

struct StandinRun {
    std::string section;                // the kit's mismatch section when empty
    std::string label;                  // out/standin/<label>
    std::filesystem::path points;       // the hidden points, tests/cases/standin/hidden_points.toml when empty
    spice::StandinGrouping grouping = spice::StandinGrouping::by_step;
};

// Every sample is one batch ngspice deck, run as a job of the worker pool in out/standin/<label>.
std::vector<StandinSample> run_standin_samples(Project& project, const std::vector<int>& samples,
                                               const StandinRun& run, int workers);

// The one release that every sample's log names
std::string samples_release(const std::vector<StandinSample>& samples);

// A period in s as samples.csv holds it, in ps with six decimals
double written_ps(double period_s);
double written_step_ps(double step_s);  // in ps with six significant digits

int run_standin_sample(const Paths& paths, int sample, const StandinRun& run);


}  // namespace wirco::cli
