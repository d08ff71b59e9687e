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

// A folder whose files enter a cache key by their path within it, written after its label
struct KeyFolder {
    std::string label;  // out, root, $PDK_ROOT
    std::filesystem::path folder;
};

// The canonical path of a file within the first of folders that holds it, as label/relative path. A file
// that lies within none keeps its canonical path.
std::string key_name(const std::filesystem::path& canonical, const std::vector<KeyFolder>& folders);

// The text with the file of every .include and .lib line given by its key name, resolved as
// included_files_in_text resolves it. Other lines are kept as they are.
std::string text_for_key(std::string_view text, const std::filesystem::path& folder,
                         const std::vector<KeyFolder>& folders);

}  // namespace wirco::spice
