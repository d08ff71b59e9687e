#pragma once

#include <filesystem>
#include <vector>

#include "cli/project.h"
#include "report/histogram.h"

namespace wirco::cli {

inline constexpr std::string_view gnuplot_package = "gnuplot-nox";

std::filesystem::path histograms_folder(const Paths& paths);

// typeN.csv for every type, and typeN.png drawn from it by gnuplot, at most workers at once
void write_histograms(const Paths& paths, const std::vector<report::TypeHistogram>& histograms,
                      const report::HistogramSource& source, int workers);

}  // namespace wirco::cli
