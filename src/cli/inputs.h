#pragma once

#include <filesystem>
#include <string>

#include "calib/provenance.h"
#include "cli/project.h"

namespace wirco::cli {

// How a result names a file: relative to the project root, as $PDK_ROOT/... in the kit, else absolute. A path
// through a link is named by where it was given and, failing that, by where it leads.
std::string input_name(const std::filesystem::path& path, const std::filesystem::path& root);

// The release, such as ngspice-45, out of the lines that ngspice's version command prints
std::string ngspice_release(const std::string& version);

calib::InputFile input_file(const std::string& role, const std::filesystem::path& path,
                            const std::filesystem::path& root);

// Every input of the project's engine runs, the ngspice version and the run conditions, with the layer of the
// stage wires and its nominal values at each oscillator width
calib::Provenance run_provenance(Project& project);

}  // namespace wirco::cli
