#include "common/toml_file.h"

#include "common/error.h"

namespace wirco {

toml::table read_toml_file(const std::filesystem::path& path)
{
    const std::string file = path.string();
    try {
        return toml::parse_file(file);
    } catch (const toml::parse_error& error) {
        const toml::source_position where = error.source().begin;
        if (!where)
            fail("{}: {}", file, error.description());
        fail("{}: {} (line {}, column {})", file, error.description(), where.line, where.column);
    }
}

}  // namespace wirco
