#include "cli/histograms.h"

#include <optional>
#include <string>
#include <string_view>
#include <system_error>

#include <fmt/format.h>

#include "calib/periods.h"
#include "common/error.h"
#include "common/text.h"
#include "spice/pool.h"

namespace wirco::cli {

namespace {

namespace fs = std::filesystem;

// A gnuplot string in single quotes, where only a doubled quote stands for itself
std::string gnuplot_string(std::string_view text)
{
    return "'" + replace_all(std::string(text), "'", "''") + "'";
}

fs::path file_of(const Paths& paths, int type, std::string_view extension)
{
    return histograms_folder(paths) / fmt::format("type{}.{}", type, extension);
}

}  // namespace

fs::path histograms_folder(const Paths& paths)
{
    return paths.out() / "histograms";
}

void write_histograms(const Paths& paths, const std::vector<report::TypeHistogram>& histograms,
                      const report::HistogramSource& source, int workers)
{
    // TOOL AND SCRIPT
    // Checked before any file is written, so that a missing tool never leaves CSVs without their plots.
    const std::optional<fs::path> gnuplot = spice::find_on_path("gnuplot");
    if (!gnuplot)
        fail("gnuplot is not on PATH, and calibrate draws the error histograms with it; install the Debian package {}",
             gnuplot_package);
    const fs::path script = paths.root / "report/histogram.gp";
    if (!fs::is_regular_file(script))
        fail("the histogram script {} is missing", script.string());

    // CSV FILES
    std::vector<spice::WorkerJob> jobs;
    for (const report::TypeHistogram& histogram : histograms) {
        const fs::path csv = file_of(paths, histogram.type, "csv");
        write_text(csv, report::histogram_csv(histogram, source));

        std::string corners;
        for (const report::CornerHistogram& entry : histogram.corners)
            corners += (corners.empty() ? "" : " ") + entry.corner.corner;
        const std::string title = fmt::format("Type {}: error of the {} samples at point {}",
                                              calib::type_numeral(histogram.type), histogram.samples, source.point);
        const std::string settings =
            fmt::format("csv = {}; png = {}; corners = {}; title = {}", gnuplot_string(csv.string()),
                        gnuplot_string(file_of(paths, histogram.type, "png").string()), gnuplot_string(corners),
                        gnuplot_string(title));
        jobs.push_back({fmt::format("gnuplot type {}", calib::type_numeral(histogram.type)),
                        {gnuplot->string(), "-e", settings, script.string()},
                        histograms_folder(paths) / "gnuplot" / fmt::format("type{}", histogram.type)});
    }

    // PLOTS
    try {
        spice::run_workers(jobs, workers);
    } catch (const Error& error) {
        fail("gnuplot could not draw the error histograms ({}). Its output is in worker.log in each folder named, and "
             "the plots need gnuplot with its pngcairo terminal, from the Debian package {}",
             error.what(), gnuplot_package);
    }
    for (const report::TypeHistogram& histogram : histograms) {
        const fs::path png = file_of(paths, histogram.type, "png");
        std::error_code error;
        const auto size = fs::file_size(png, error);
        if (error || size == 0)
            fail("gnuplot ended well but left {} {}; the plots need gnuplot with its pngcairo terminal, from the "
                 "Debian package {}",
                 png.string(), error ? "missing" : "empty", gnuplot_package);
    }
}

}  // namespace wirco::cli
