#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace wirco {

std::string read_text(const std::filesystem::path& path);  // fails when the file can't be read

// Writes to a temporary name beside the file and renames it, so that a reader in another
// process (a signoff bench, say) never sees a half-written file.
void write_text(const std::filesystem::path& path, std::string_view text);

std::string replace_all(std::string text, std::string_view from, std::string_view to);
std::string lower(std::string text);

// The words of a line, split at white space
std::vector<std::string> words_of(std::string_view line);

// The whole text as one finite number, or nothing
std::optional<double> finite_number(std::string_view text);

// The whole text as a whole number from 0 in decimal digits alone (no sign, blank or point) that fits an int,
// or nothing
std::optional<int> whole_number(std::string_view text);

// The whole text as one finite decimal number, or an error that names where it came from.
double parse_number(const std::string& text, const std::string& where);

}  // namespace wirco
