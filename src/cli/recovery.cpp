#include <algorithm>
#include <cctype>
#include <filesystem>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "calib/points.h"
#include "calib/recovery.h"
#include "cli/project.h"
#include "common/error.h"
#include "common/text.h"
#include "spice/sha256.h"

namespace wirco::cli {

namespace fs = std::filesystem;

namespace {

// The name becomes a folder and a figure name, so it must stay inside both.
void check_point_name(const calib::ScalePoint& point, const fs::path& points_file)
{
    const auto allowed = [](unsigned char c) { return std::isalnum(c) || c == '_'; };
    if (point.name.empty() || !std::all_of(point.name.begin(), point.name.end(), allowed))
        fail("{}: point name '{}' may hold only letters, digits and underscores", points_file.string(), point.name);
}

std::string signed_pct(double recovered, double hidden)
{
    return fmt::format("{:+.4f} %", (recovered / hidden - 1.0) * 100.0);
}

void print_recovery(const calib::Recovery& recovery)
{
    const calib::ScalePoint& hidden = recovery.hidden;
    std::string flags = "no flags raised";
    if (!recovery.flags.empty())
        flags = fmt::format("flags raised ({})", fmt::join(recovery.flags, ", "));
    fmt::print("recovery {}  hidden C {:.4f} R {:.4f}  recovered C_si {:.6f} ({}) R_si {:.6f} ({}) x nominal  {}\n",
               hidden.name, hidden.c_scale, hidden.r_scale, recovery.c_si, signed_pct(recovery.c_si, hidden.c_scale),
               recovery.r_si, signed_pct(recovery.r_si, hidden.r_scale), flags);
}

}  // namespace

int run_recovery(const Paths& paths, const fs::path& standins, const fs::path& written, const fs::path& work_given,
                 int workers)
{
    const fs::path work = bench_folder(paths, work_given, written);
    const Paths shared = bench_paths(paths, written, work);
    const fs::path folder = standins.empty() ? paths.root / "tests/cases/standin" : standins;
    const fs::path points_file = folder / "hidden_points.toml";
    const std::vector<calib::ScalePoint> points = calib::read_scale_points(points_file);
    for (const calib::ScalePoint& point : points)
        check_point_name(point, points_file);

    const auto measured_path = [&](const calib::ScalePoint& point) { return folder / (point.name + ".csv"); };
    const auto out_folder = [&](const calib::ScalePoint& point) { return work / point.name; };

    // CALIBRATIONS
    // The exit status is dropped on purpose. A raised flag still leaves the point in calibration.json, and the
    // bench must report it, so that a planted fault ends as a failing figure rather than as an error.
    for (const calib::ScalePoint& point : points) {
        Paths point_paths = shared;
        point_paths.out_folder = out_folder(point);
        fmt::print("recovery {}: calibrating {} into {}\n", point.name, measured_path(point).string(),
                   point_paths.out().string());
        run_calibrate(point_paths, measured_path(point), std::nullopt, std::nullopt, {}, workers);
    }

    // RESULTS
    // Each measured file is hashed again now, so that a result left by another input fails here.
    std::vector<calib::Recovery> recoveries;
    for (const calib::ScalePoint& point : points) {
        const std::string sha256 = spice::sha256_hex(read_text(measured_path(point)));
        recoveries.push_back(calib::read_recovery(out_folder(point) / "calibration.json", sha256, point));
    }

    // FIGURES
    for (const calib::Recovery& recovery : recoveries) {
        print_recovery(recovery);
        fmt::print("{}_c_pct = {:.6f}\n", recovery.hidden.name, recovery.c_error_pct);
        fmt::print("{}_r_pct = {:.6f}\n", recovery.hidden.name, recovery.r_error_pct);
    }
    return 0;
}

}  // namespace wirco::cli
