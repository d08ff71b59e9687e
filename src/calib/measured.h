#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <string_view>
#include <vector>

namespace wirco::calib {

// Median period of one oscillator type on silicon at the tt device corner.
struct MeasuredPeriod {
    int type = 0;  // 1 to 4, written as I to IV
    int line = 0;  // line of the file, from 1, comment lines counted
    double period_ps = 0.0;
    int samples = 0;
};

struct MeasuredFile {
    std::string source;                 // named in every message
    std::vector<std::string> comments;  // the '#' lines before the header, for the report
    std::string period_column;          // median_period_ps or median_period_ns
    std::vector<MeasuredPeriod> rows;   // one per type, I to IV

    const MeasuredPeriod& row(int type) const;  // fails when absent
};

// Never reads the disk, so that the CLI parses the very bytes it hashed.
MeasuredFile parse_measured(std::string_view text, const std::string& source);
MeasuredFile read_measured(const std::filesystem::path& path);

// A file in ps that parse_measured reads back, with the comment lines first.
std::string measured_csv(const std::vector<std::string>& comments, const std::map<int, double>& periods_ps,
                         int samples);

}  // namespace wirco::calib
