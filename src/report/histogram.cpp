#include "report/histogram.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "calib/units.h"
#include "common/error.h"

namespace wirco::report {

namespace {

bool finite_above_zero(double value)
{
    return std::isfinite(value) && value > 0.0;
}

double low_pct(const Bin& bin)
{
    return static_cast<double>(bin.index) * bin_width_pct;
}

double high_pct(const Bin& bin)
{
    return static_cast<double>(bin.index + 1) * bin_width_pct;
}

const calib::CornerPeriod& corner_period(const std::vector<calib::CornerPeriod>& corner_periods, int type,
                                         const std::string& corner)
{
    const calib::CornerPeriod* found = nullptr;
    int matches = 0;
    for (const calib::CornerPeriod& row : corner_periods) {
        if (row.type != type || row.corner != corner)
            continue;
        found = &row;
        ++matches;
    }
    if (matches == 0)
        fail("type {} has no simulated period at corner {}, so its histogram cannot be drawn",
             calib::type_numeral(type), corner);
    if (matches > 1)
        fail("type {} has {} simulated periods at corner {}, and a histogram takes one", calib::type_numeral(type),
             matches, corner);
    return *found;
}

constexpr std::string_view calibrated_text = "The corner named calibrated is the engine's run at (C_si, R_si) with "
                                              "nominal devices.";

}  // namespace

// ERRORS
double error_pct(double corner_ps, double sample_ps)
{
    return (corner_ps - sample_ps) / sample_ps * 100;
}

std::vector<double> period_errors_pct(double corner_ps, const std::vector<double>& samples_ps,
                                      const std::string& where)
{
    if (!finite_above_zero(corner_ps))
        fail("{}: the corner period {} ps is not a finite value above zero", where, corner_ps);
    if (samples_ps.empty())
        fail("{}: there is no sample period to compare with the corner", where);

    std::vector<double> errors;
    for (std::size_t index = 0; index < samples_ps.size(); ++index) {
        if (!finite_above_zero(samples_ps[index]))
            fail("{}: sample period {} of {} is {} ps, not a finite value above zero", where, index + 1,
                 samples_ps.size(), samples_ps[index]);
        errors.push_back(error_pct(corner_ps, samples_ps[index]));
    }
    return errors;
}

// BINS
long bin_index(double error_pct, double width_pct)
{
    if (!finite_above_zero(width_pct))
        fail("bin width {} % is not a finite value above zero", width_pct);
    if (!std::isfinite(error_pct))
        fail("error {} % cannot be binned, it is not finite", error_pct);
    const double scaled = std::floor(error_pct / width_pct);

    // Keeps the conversion to long defined
    if (std::abs(scaled) > 1e12)
        fail("error {} % is too large to bin at {} %", error_pct, width_pct);

    // Rounding can leave a value that lies on an edge just below it, and it belongs to the upper bin.
    long index = static_cast<long>(scaled);
    if (error_pct >= static_cast<double>(index + 1) * width_pct - edge_tolerance_pct)
        ++index;
    return index;
}

std::vector<Bin> bin_errors(const std::vector<double>& errors_pct, double width_pct)
{
    if (errors_pct.empty())
        fail("there is no error to bin");

    std::vector<long> indices;
    for (double error : errors_pct)
        indices.push_back(bin_index(error, width_pct));
    const auto [lowest, highest] = std::minmax_element(indices.begin(), indices.end());
    const long span = *highest - *lowest + 1;
    if (span > max_bins)
        fail("the errors run from {} % to {} %, more than {} bins of {} %, which suggests periods in different units",
             *lowest * width_pct, (*highest + 1) * width_pct, max_bins, width_pct);

    std::vector<Bin> bins;
    for (long index = *lowest; index <= *highest; ++index)
        bins.push_back({index, 0});
    for (long index : indices)
        ++bins[static_cast<std::size_t>(index - *lowest)].count;
    return bins;
}

// HISTOGRAMS
std::vector<TypeHistogram> error_histograms(const std::vector<calib::CornerPeriod>& corner_periods,
                                            const std::vector<std::string>& corners,
                                            const calib::PointSamples& samples, const std::vector<int>& types)
{
    if (corners.empty())
        fail("no corner was named for the histograms");
    if (samples.samples.empty())
        fail("there are no samples at point {}, so no histogram can be drawn", samples.point);

    std::vector<TypeHistogram> histograms;
    for (int type : types) {
        const std::string numeral = calib::type_numeral(type);
        const auto found = samples.periods_ps.find(type);
        if (found == samples.periods_ps.end() || found->second.empty())
            fail("type {} has no samples at point {}, so its histogram cannot be drawn", numeral, samples.point);
        const std::vector<double>& periods = found->second;
        if (periods.size() != samples.samples.size())
            fail("type {} has {} samples at point {}, not {}", numeral, periods.size(), samples.point,
                 samples.samples.size());
        for (std::size_t index = 0; index < periods.size(); ++index)
            if (!finite_above_zero(periods[index]))
                fail("type {}, sample {} at point {}: the period {} ps is not a finite value above zero", numeral,
                     samples.samples[index], samples.point, periods[index]);

        TypeHistogram histogram{type, periods.size(), {}};
        for (const std::string& name : corners) {
            const calib::CornerPeriod& corner = corner_period(corner_periods, type, name);
            CornerHistogram entry{corner, {}, {}};
            const std::string where = fmt::format("type {} at corner {}", numeral, name);
            entry.errors_pct = period_errors_pct(corner.period_ps, periods, where);
            entry.bins = bin_errors(entry.errors_pct);
            histogram.corners.push_back(std::move(entry));
        }
        histograms.push_back(std::move(histogram));
    }
    return histograms;
}

// CSV
std::string histogram_csv(const TypeHistogram& histogram, const HistogramSource& source)
{
    std::string text = fmt::format(
        "# Error of every Monte Carlo sample's period against the period of type {} simulated with nominal devices "
        "at each corner, in percent.\n",
        calib::type_numeral(histogram.type));
    text += "# error_pct = (D_corner - D_sample) / D_sample x 100, so a corner slower than the sample gives a "
            "positive error.\n";
    text += fmt::format("# Bins are {:.2f} % wide with edges at whole multiples of the width, and a bin holds "
                        "low_pct <= error_pct < high_pct.\n",
                        bin_width_pct);
    text += fmt::format("# Samples: the {} at point {} in {}, SHA-256 {}.\n", histogram.samples, source.point,
                        source.samples_path, source.samples_sha256);
    text += fmt::format("# {}\n", calibrated_text);
    text += std::string(histogram_header) + "\n";
    for (const CornerHistogram& entry : histogram.corners) {
        const calib::CornerPeriod& corner = entry.corner;
        for (const Bin& bin : entry.bins)
            text += fmt::format("{},{:.6f},{:.6f},{:.4f},{:.2f},{:.2f},{}\n", corner.corner, corner.c_scale,
                                corner.r_scale, corner.period_ps, low_pct(bin), high_pct(bin), bin.count);
    }
    return text;
}

// TEXT
std::string histogram_text(const TypeHistogram& histogram)
{
    std::string text;
    for (const CornerHistogram& entry : histogram.corners) {
        const calib::CornerPeriod& corner = entry.corner;
        if (!text.empty())
            text += "\n";
        text += fmt::format("{:<10}  C {:.3f}  R {:.3f}  {}\n", corner.corner, corner.c_scale, corner.r_scale,
                            calib::format_ps(corner.period_ps));
        for (const Bin& bin : entry.bins) {
            text += fmt::format("  {:+6.2f} to {:+6.2f} %  {:>3}", low_pct(bin), high_pct(bin), bin.count);
            if (bin.count > 0)
                text += "  " + std::string(static_cast<std::size_t>(bin.count), '#');
            text += "\n";
        }
    }
    return text;
}

std::string histograms_markdown(const std::vector<TypeHistogram>& histograms, const HistogramSource& source)
{
    std::string text = "\n## Histograms\n\n";
    if (histograms.empty()) {
        text += "No samples were given (`--samples FILE --point NAME`), so there are no error histograms.\n";
        return text;
    }

    text += fmt::format(
        "Each histogram holds the error of every one of the {} samples at point {} in `{}` (SHA-256 `{}`) against "
        "the period of its type simulated with nominal devices at a corner, error_pct = (D_corner - D_sample) / "
        "D_sample x 100. {} Bins are {:.2f} % wide and hold their lower edge, and one `#` is one sample. The bins "
        "are also in `histograms/typeN.csv` and drawn in `histograms/typeN.png`.\n",
        histograms.front().samples, source.point, source.samples_path, source.samples_sha256, calibrated_text,
        bin_width_pct);
    for (const TypeHistogram& histogram : histograms)
        text += fmt::format("\n### Type {}\n\n```\n{}```\n", calib::type_numeral(histogram.type),
                            histogram_text(histogram));
    return text;
}

}  // namespace wirco::report
