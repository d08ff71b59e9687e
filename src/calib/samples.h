#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <string_view>
#include <vector>

namespace wirco::calib {

inline constexpr std::string_view samples_header = "sample,seed,type,point,period_ps,step_ps,group";
inline constexpr int first_seed = 1000;  // sample n runs with seed 1000 + n

// One Monte Carlo sample of one oscillator type at one hidden point.
struct SampleRow {
    int line = 0;  // line of the file, from 1, comment lines counted
    int sample = 0;
    int seed = 0;
    int type = 0;  // 1 to 4, written as I to IV
    std::string point;
    double period_ps = 0.0;
    double step_ps = 0.0;  // the maximum step of the tran that ran
    int group = 0;         // the oscillators of one group share a tran, from 1 in each sample
};

struct SamplesFile {
    std::string source;                 // named in every message
    std::vector<std::string> comments;  // the '#' lines before the header
    std::vector<SampleRow> rows;        // in file order
};

// The samples of one point, each with the period of every type.
struct PointSamples {
    std::string point;
    std::vector<int> samples;                       // sample numbers, ascending
    std::map<int, std::vector<double>> periods_ps;  // by type, in the order of samples
};

// Never reads the disk, so that the CLI parses the very bytes it hashed. The rows of one group of one sample
// must give one step.
SamplesFile parse_samples(std::string_view text, const std::string& source);
SamplesFile read_samples(const std::filesystem::path& path);

// The file as make standin writes it, the period with six decimals and the step with six digits, both in ps
std::string samples_csv(const std::vector<std::string>& comments, const std::vector<SampleRow>& rows);

PointSamples point_samples(const SamplesFile& file, std::string_view point);  // fails when the point is absent

double median(std::vector<double> values);  // fails on an empty list

// The median period in ps of every type over the samples at the point
std::map<int, double> point_medians(const SamplesFile& file, std::string_view point);
std::map<int, double> point_medians(const PointSamples& samples);

}  // namespace wirco::calib
