#include "calib/bootstrap.h"

#include <algorithm>
#include <cmath>
#include <limits>

#include "common/error.h"

namespace wirco::calib {

std::size_t draw_index(std::mt19937_64& engine, std::size_t count)
{
    if (count == 0)
        fail("no index can be drawn from an empty list");
    const std::uint64_t range = count;
    const std::uint64_t top = std::numeric_limits<std::uint64_t>::max();
    const std::uint64_t limit = top - top % range;
    while (true) {
        const std::uint64_t value = engine();
        if (value < limit)
            return static_cast<std::size_t>(value % range);
    }
}

double percentile(std::vector<double> values, double fraction)
{
    if (values.empty())
        fail("the percentile of an empty list is not defined");
    if (!(fraction >= 0.0 && fraction <= 1.0))
        fail("percentile fraction {} lies outside 0 to 1", fraction);
    std::sort(values.begin(), values.end());
    const double position = fraction * static_cast<double>(values.size() - 1);
    const auto below = static_cast<std::size_t>(std::floor(position));
    const std::size_t above = std::min(below + 1, values.size() - 1);
    return values[below] + (position - static_cast<double>(below)) * (values[above] - values[below]);
}

Spread summarize(const std::vector<double>& values)
{
    if (values.size() < 2)
        fail("a spread needs at least two values, got {}", values.size());
    double mean = 0.0;
    for (double value : values)
        mean += value;
    mean /= static_cast<double>(values.size());

    double squares = 0.0;
    for (double value : values)
        squares += (value - mean) * (value - mean);

    Spread spread;
    spread.sigma = std::sqrt(squares / static_cast<double>(values.size() - 1));
    spread.low = percentile(values, percentile_low);
    spread.high = percentile(values, percentile_high);
    return spread;
}

std::vector<Spread> bootstrap(std::size_t count, int resamples, std::uint64_t seed, const Statistic& statistic)
{
    if (count == 0)
        fail("the bootstrap needs at least one item to draw");
    if (resamples < 2)
        fail("the bootstrap needs at least two resamples, got {}", resamples);

    std::mt19937_64 engine(seed);
    std::vector<std::size_t> drawn(count);
    std::vector<std::vector<double>> outputs;
    for (int resample = 0; resample < resamples; ++resample) {
        for (std::size_t& index : drawn)
            index = draw_index(engine, count);

        std::vector<double> values;
        try {
            values = statistic(drawn);
        } catch (const Error& error) {
            fail("bootstrap resample {} of {}: {}", resample + 1, resamples, error.what());
        }

        // CHECK EACH RESAMPLE
        if (resample == 0) {
            if (values.empty())
                fail("the bootstrap's statistic gave no value");
            outputs.resize(values.size());
        }
        if (values.size() != outputs.size())
            fail("bootstrap resample {} gave {} values, the first gave {}", resample + 1, values.size(),
                 outputs.size());
        for (std::size_t output = 0; output < values.size(); ++output) {
            if (!std::isfinite(values[output]))
                fail("bootstrap resample {} gave value {} that is not finite ({})", resample + 1, output + 1,
                     values[output]);
            outputs[output].push_back(values[output]);
        }
    }

    std::vector<Spread> spreads;
    for (const std::vector<double>& output : outputs)
        spreads.push_back(summarize(output));
    return spreads;
}

}  // namespace wirco::calib
