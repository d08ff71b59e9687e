#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "spice/includes.h"

namespace wirco::spice {

// The lines of one .lib section of a model library, with relative .include names made absolute.
// ngspice reads every section's includes when a deck names the whole library, which costs
// seconds per session, so decks take the section's lines directly as signoff's benches do.
std::string library_section(const std::filesystem::path& library, const std::string& section);

// Every file that the section includes, as the engine's cache key follows them
std::vector<IncludedFile> section_files(const std::filesystem::path& library, const std::string& section);

}  // namespace wirco::spice
