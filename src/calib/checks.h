#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <string_view>
#include <vector>

namespace wirco::calib {

// A direct run at a point that no fit saw, against the fitted surface.
struct UnseenRun {
    int type = 0;
    std::string point;
    double c_scale = 0.0;
    double r_scale = 0.0;
    double direct_ps = 0.0;
    double surface_ps = 0.0;

    double error_pct() const { return (surface_ps / direct_ps - 1) * 100; }
};

struct WorstError {
    double abs_error_pct = 0.0;
    std::string point;
};

// Largest absolute error per type; the first point wins a tie.
std::map<int, WorstError> worst_unseen_errors(const std::vector<UnseenRun>& runs);
std::string unseen_runs_csv(const std::vector<UnseenRun>& runs);

// The one value printed as "name = number" in a simulator or bench log.
double read_printed_value(const std::filesystem::path& log, std::string_view name);

}  // namespace wirco::calib
