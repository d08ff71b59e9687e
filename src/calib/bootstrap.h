#pragma once

#include <cstddef>
#include <cstdint>
#include <functional>
#include <random>
#include <vector>

namespace wirco::calib {

inline constexpr int bootstrap_resamples = 1000;
inline constexpr std::uint64_t bootstrap_seed = 1;
inline constexpr double percentile_low = 0.025;
inline constexpr double percentile_high = 0.975;

struct Spread {
    double sigma = 0.0;  // standard deviation over the resamples, n - 1 divisor
    double low = 0.0;    // 2.5 % percentile
    double high = 0.0;   // 97.5 % percentile
};

// The statistic's values on one resample, given the indices drawn into the original items
using Statistic = std::function<std::vector<double>(const std::vector<std::size_t>& drawn)>;

// Each resample draws count indices with replacement. One Spread per value of the statistic, which
// must give the same number of finite values on every resample.
std::vector<Spread> bootstrap(std::size_t count, int resamples, std::uint64_t seed, const Statistic& statistic);

// An index below count, every one equally likely. It takes the engine's raw output and rejects the
// top partial block, because std::uniform_int_distribution draws differently in each standard library.
std::size_t draw_index(std::mt19937_64& engine, std::size_t count);

// Linear between the two order statistics around fraction x (n - 1)
double percentile(std::vector<double> values, double fraction);

Spread summarize(const std::vector<double>& values);  // at least two values

}  // namespace wirco::calib
