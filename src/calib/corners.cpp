#include "calib/corners.h"

#include <cmath>
#include <set>
#include <string_view>

#include <toml++/toml.hpp>

#include "common/error.h"

namespace wirco::calib {

namespace {

std::string corner_label(const toml::table& table, std::size_t index)
{
    if (auto name = table["name"].value<std::string>(); name && !name->empty())
        return fmt::format("corner '{}'", *name);
    return fmt::format("corner {}", index + 1);
}

std::string read_text(const toml::table& table, std::string_view key, const std::string& where)
{
    const toml::node* node = table.get(key);
    if (!node)
        fail("{}: missing key '{}'", where, key);
    auto text = node->value_exact<std::string>();
    if (!text || text->empty())
        fail("{}: '{}' must be a non-empty string", where, key);
    return *text;
}

double read_scale(const toml::table& table, std::string_view key, const std::string& where)
{
    const toml::node* node = table.get(key);
    if (!node)
        fail("{}: missing key '{}'", where, key);
    if (!node->is_number())
        fail("{}: '{}' must be a number", where, key);
    double scale = node->value<double>().value();
    if (!std::isfinite(scale) || scale <= 0.0)
        fail("{}: '{}' must be positive and finite, got {}", where, key, scale);
    return scale;
}

}  // namespace

std::vector<Corner> read_corner_spec(const std::filesystem::path& path)
{
    const std::string file = path.string();

    toml::table root;
    try {
        root = toml::parse_file(file);
    } catch (const toml::parse_error& error) {
        const toml::source_position where = error.source().begin;
        if (!where)
            fail("{}: {}", file, error.description());
        fail("{}: {} (line {}, column {})", file, error.description(), where.line, where.column);
    }

    for (const auto& [key, node] : root) {
        if (key.str() != "corner")
            fail("{}: unknown key '{}'", file, key.str());
    }
    const toml::array* tables = root["corner"].as_array();
    if (!tables || tables->empty())
        fail("{}: no [[corner]] tables", file);

    static const std::set<std::string_view> known_keys = {"name", "c_scale", "r_scale", "reason"};

    std::vector<Corner> corners;
    std::set<std::string> names;
    for (std::size_t index = 0; index < tables->size(); ++index) {
        const toml::table* table = (*tables)[index].as_table();
        if (!table)
            fail("{}: corner {} is not a table", file, index + 1);
        const std::string where = fmt::format("{}: {}", file, corner_label(*table, index));

        for (const auto& [key, node] : *table) {
            if (!known_keys.contains(key.str()))
                fail("{}: unknown key '{}'", where, key.str());
        }

        Corner corner;
        corner.name = read_text(*table, "name", where);
        corner.c_scale = read_scale(*table, "c_scale", where);
        corner.r_scale = read_scale(*table, "r_scale", where);
        corner.reason = read_text(*table, "reason", where);

        if (!names.insert(corner.name).second)
            fail("{}: duplicate corner", where);
        corners.push_back(std::move(corner));
    }
    return corners;
}

}  // namespace wirco::calib
