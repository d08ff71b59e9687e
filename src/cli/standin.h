#pragma once

#include <array>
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
    std::vector<SampledPeriod> periods;  // type by type, each at every hidden point
};

// Every sample is one batch ngspice deck, run as a job of the worker pool in out/standin/<label>.
std::vector<StandinSample> run_standin_samples(Project& project, const std::vector<int>& samples,
                                               const std::string& section, const std::string& label, int workers);

// A period in s as samples.csv holds it, in ps with six decimals
double written_ps(double period_s);

std::string samples_csv(const std::vector<std::string>& comments, const std::vector<StandinSample>& samples);

}  // namespace wirco::cli
