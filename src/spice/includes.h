#pragma once

#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

namespace wirco::spice {

struct IncludedFile {
    std::filesystem::path path;  // canonical
    std::string sha256;          // hex digest of the content
};

// The given file comes first, then every file reached through .include and .lib lines, depth first in
// line order, each once. A library file is followed whole, because ngspice reads every .include of it.
std::vector<IncludedFile> included_files(const std::filesystem::path& spice_file);

// The same for deck text that is not a file (as given to ngSpice_Circ), with relative names resolved
// against folder. The text itself is not in the list.
std::vector<IncludedFile> included_files_in_text(std::string_view text, const std::filesystem::path& folder);

}  // namespace wirco::spice
