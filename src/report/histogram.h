#pragma once

#include <cstddef>
#include <string>
#include <string_view>
#include <vector>

#include "calib/periods.h"
#include "calib/samples.h"

namespace wirco::report {

inline constexpr double bin_width_pct = 0.25;

// An error less than this below an edge is taken as on the edge. The error's own rounding is near 1e-13 %,
// and one step in the samples' sixth decimal moves type I's error by 1.7e-7 %, so no real sample lies between.
inline constexpr double edge_tolerance_pct = 1e-9;

// More bins than this for one corner means periods of different units, not device noise.
inline constexpr long max_bins = 4000;

inline constexpr std::string_view calibrated_corner = "calibrated";

inline constexpr std::string_view histogram_header = "corner,c_scale,r_scale,period_ps,low_pct,high_pct,count";

// Bin index covers [index w, (index + 1) w) with w the bin width.
struct Bin {
    long index = 0;
    int count = 0;
};

struct CornerHistogram {
    calib::CornerPeriod corner;      // simulated with nominal devices
    std::vector<double> errors_pct;  // one per sample, in sample order
    std::vector<Bin> bins;           // lowest to highest occupied bin, the empty ones between included
};

struct TypeHistogram {
    int type = 0;
    std::size_t samples = 0;
    std::vector<CornerHistogram> corners;  // in the order the corners were given
};

// The samples behind the histograms, named in their comments
struct HistogramSource {
    std::string samples_path;
    std::string samples_sha256;
    std::string point;
};

// (D_corner - D_sample) / D_sample x 100
double error_pct(double corner_ps, double sample_ps);

// Fails, naming where, when a period is not finite and above zero or there is no sample.
std::vector<double> period_errors_pct(double corner_ps, const std::vector<double>& samples_ps,
                                      const std::string& where);

long bin_index(double error_pct, double width_pct = bin_width_pct);
std::vector<Bin> bin_errors(const std::vector<double>& errors_pct, double width_pct = bin_width_pct);

// One histogram per type and corner. Every type needs one period at every named corner and one per sample.
std::vector<TypeHistogram> error_histograms(const std::vector<calib::CornerPeriod>& corner_periods,
                                            const std::vector<std::string>& corners,
                                            const calib::PointSamples& samples, const std::vector<int>& types);

std::string histogram_csv(const TypeHistogram& histogram, const HistogramSource& source);
std::string histogram_text(const TypeHistogram& histogram);

// The Histograms section of calibration.md, with the reason when there are none.
std::string histograms_markdown(const std::vector<TypeHistogram>& histograms, const HistogramSource& source);

}  // namespace wirco::report
