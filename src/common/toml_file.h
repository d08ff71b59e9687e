#pragma once

#include <filesystem>

#include <toml++/toml.hpp>

namespace wirco {

// The whole file, or an error that names it with the line and column of a syntax error
toml::table read_toml_file(const std::filesystem::path& path);

}  // namespace wirco
