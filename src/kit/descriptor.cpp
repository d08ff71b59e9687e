#include "kit/descriptor.h"

#include <algorithm>
#include <array>
#include <cstdlib>
#include <initializer_list>
#include <optional>
#include <set>
#include <tuple>
#include <utility>

#include <fmt/format.h>
#include <fmt/ranges.h>
#include <toml++/toml.hpp>

#include "common/error.h"
#include "common/text.h"
#include "common/toml_file.h"
#include "spice/library.h"
#include "tech/lef.h"

namespace wirco::kit {

namespace fs = std::filesystem;

namespace {

constexpr std::array<std::string_view, 2> known_kits = {"sky130hd", "ihp-sg13g2"};
constexpr std::string_view root_prefix = "$PDK_ROOT/";

bool blank(char letter)
{
    return letter == ' ' || letter == '\t' || letter == '\r';
}

// A loop rather than find_first_not_of, which calls memchr for every letter and dominates the Liberty scan.
std::string_view trimmed(std::string_view text)
{
    while (!text.empty() && blank(text.front()))
        text.remove_prefix(1);
    while (!text.empty() && blank(text.back()))
        text.remove_suffix(1);
    return text;
}

std::string_view unquoted(std::string_view text)
{
    if (text.size() >= 2 && text.front() == '"' && text.back() == '"')
        return text.substr(1, text.size() - 2);
    return text;
}

// The name of a cell group opened on this line, if any
std::optional<std::string_view> cell_group(std::string_view line)
{
    line = trimmed(line);
    if (!line.starts_with("cell"))
        return std::nullopt;
    line = trimmed(line.substr(4));
    if (!line.starts_with('('))
        return std::nullopt;
    const auto close = line.find(')');
    if (close == std::string_view::npos)
        return std::nullopt;
    return unquoted(trimmed(line.substr(1, close - 1)));
}

// Each line in turn, numbered from 1
template <typename Visit>
void for_each_line(std::string_view text, Visit&& visit)
{
    int number = 0;
    for (std::size_t start = 0; start < text.size();) {
        auto end = text.find('\n', start);
        if (end == std::string_view::npos)
            end = text.size();
        if (!visit(text.substr(start, end - start), ++number))
            return;
        start = end + 1;
    }
}

// LIBERTY

struct Attribute {
    std::optional<double> value;
    int line = 0;
};

// The line without its comments. A quoted "/*" opens no comment.
std::string code_of(std::string_view line, bool& in_comment)
{
    std::string code;
    bool in_quote = false;
    for (std::size_t index = 0; index < line.size(); ++index) {
        const char letter = line[index];
        const bool pair_follows = index + 1 < line.size();
        if (in_comment) {
            if (letter == '*' && pair_follows && line[index + 1] == '/') {
                in_comment = false;
                ++index;
            }
            continue;
        }
        if (!in_quote && letter == '/' && pair_follows && line[index + 1] == '*') {
            in_comment = true;
            ++index;
            continue;
        }
        if (letter == '"')
            in_quote = !in_quote;
        code += letter;
    }
    return code;
}

LibertyNominal nominal_of(std::string_view text, const std::string& source)
{
    Attribute voltage;
    Attribute temperature;
    int library_line = 0;
    int depth = 0;
    bool in_comment = false;

    for_each_line(text, [&](std::string_view raw, int number) {
        const std::string code = code_of(raw, in_comment);
        if (depth == 1 && cell_group(code))
            return false;

        if (depth == 1) {
            const std::string_view statement = trimmed(code);
            const auto colon = statement.find(':');
            if (colon != std::string_view::npos) {
                const std::string_view attribute = trimmed(statement.substr(0, colon));
                Attribute* target = attribute == "nom_voltage"       ? &voltage
                                    : attribute == "nom_temperature" ? &temperature
                                                                     : nullptr;
                if (target != nullptr) {
                    if (target->line != 0)
                        fail("{}:{}: {} is given twice in the library group (first on line {})", source, number,
                             attribute, target->line);
                    std::string_view value = trimmed(statement.substr(colon + 1));
                    if (value.ends_with(';'))
                        value = trimmed(value.substr(0, value.size() - 1));
                    target->value = finite_number(unquoted(value));
                    if (!target->value)
                        fail("{}:{}: {} is not a number: {}", source, number, attribute, trimmed(raw));
                    target->line = number;
                }
            }
        }

        bool in_quote = false;
        for (const char letter : code) {
            if (letter == '"')
                in_quote = !in_quote;
            if (in_quote)
                continue;
            if (letter == '{') {
                if (depth == 0 && library_line == 0)
                    library_line = number;
                ++depth;
            } else if (letter == '}') {
                --depth;
            }
        }
        return true;
    });

    if (library_line == 0)
        fail("{}: no library group", source);
    if (voltage.line == 0)
        fail("{}:{}: the library group has no nom_voltage", source, library_line);
    if (temperature.line == 0)
        fail("{}:{}: the library group has no nom_temperature", source, library_line);
    return {*voltage.value, *temperature.value};
}

std::set<std::string, std::less<>> cells_of(std::string_view text)
{
    std::set<std::string, std::less<>> cells;
    for_each_line(text, [&](std::string_view line, int) {
        if (const auto name = cell_group(line))
            cells.emplace(*name);
        return true;
    });
    return cells;
}

// DESCRIPTOR KEYS

std::string text_of(const toml::table& table, std::string_view key, const std::string& where)
{
    const toml::node* node = table.get(key);
    if (node == nullptr)
        fail("{}: missing key '{}'", where, key);
    const auto text = node->value_exact<std::string>();
    if (!text)
        fail("{}: '{}' must be a string", where, key);
    if (text->empty())
        fail("{}: '{}' must not be empty", where, key);
    return *text;
}

std::vector<std::string> list_of(const toml::table& table, std::string_view key, const std::string& where)
{
    const toml::node* node = table.get(key);
    if (node == nullptr)
        fail("{}: missing key '{}'", where, key);
    const toml::array* array = node->as_array();
    if (array == nullptr)
        fail("{}: '{}' must be a list of strings", where, key);
    if (array->empty())
        fail("{}: '{}' must not be empty", where, key);

    std::vector<std::string> items;
    for (const toml::node& item : *array) {
        const auto text = item.value_exact<std::string>();
        if (!text)
            fail("{}: '{}' must be a list of strings", where, key);
        if (text->empty())
            fail("{}: '{}' holds an empty string", where, key);
        items.push_back(*text);
    }
    return items;
}

void only_known_keys(const toml::table& table, std::initializer_list<std::string_view> known, const std::string& where)
{
    for (const auto& [key, node] : table)
        if (std::ranges::find(known, key.str()) == known.end())
            fail("{}: unknown key '{}'", where, key.str());
}

fs::path kit_path(const toml::table& table, std::string_view key, const std::string& where)
{
    const std::string written = text_of(table, key, where);
    if (!written.starts_with(root_prefix))
        fail("{}: '{}' must start with {}, got {}", where, key, root_prefix, written);

    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0')
        fail("{}: '{}' cannot be expanded because PDK_ROOT is not set", where, key);

    const fs::path path = fs::path(root) / written.substr(root_prefix.size());
    if (!fs::is_regular_file(path))
        fail("{}: '{}' names {}, which is not a file", where, key, path.string());
    return path;
}

// Failures of the kit's own files are reported against the key that named them.
template <typename Call>
auto for_key(const std::string& where, std::string_view key, Call&& call)
{
    try {
        return call();
    } catch (const Error& error) {
        fail("{}: {}: {}", where, key, error.what());
    }
}

}  // namespace

LibertyNominal read_liberty_nominal(const fs::path& liberty)
{
    return nominal_of(read_text(liberty), liberty.string());
}

std::vector<std::string> Kit::cells() const
{
    std::vector<std::string> names;
    for (const MeasuredLayer& measured : layers)
        for (const std::string& cell : {measured.nand, measured.inverter})
            if (std::ranges::find(names, cell) == names.end())
                names.push_back(cell);
    return names;
}

const MeasuredLayer& Kit::layer(std::string_view layer_name) const
{
    const auto found = std::ranges::find(layers, layer_name, &MeasuredLayer::name);
    if (found == layers.end()) {
        std::vector<std::string> measured;
        for (const MeasuredLayer& entry : layers)
            measured.push_back(entry.name);
        fail("{}: kit {} does not measure layer {} (it measures {})", source.string(), name, layer_name,
             fmt::join(measured, ", "));
    }
    return *found;
}

Kit Kit::read(const fs::path& descriptor)
{
    const std::string file = descriptor.string();
    if (!fs::is_regular_file(descriptor))
        fail("{}: no such kit descriptor", file);

    const toml::table root = read_toml_file(descriptor);

    // KEYS AND TYPES
    only_known_keys(root,
                    {"kit", "models", "typical", "mismatch", "tech_lef", "liberty", "pin_layer", "supply_pins",
                     "ground_pins", "layer"},
                    file);

    Kit kit{};
    kit.source = descriptor;
    kit.name = text_of(root, "kit", file);
    if (std::ranges::find(known_kits, kit.name) == known_kits.end())
        fail("{}: 'kit' is {}, which is not a kit that wirco runs (known kits: {})", file, kit.name,
             fmt::join(known_kits, ", "));

    kit.models = kit_path(root, "models", file);
    kit.typical = text_of(root, "typical", file);
    kit.mismatch = text_of(root, "mismatch", file);
    kit.tech_lef = kit_path(root, "tech_lef", file);
    kit.liberty = kit_path(root, "liberty", file);
    kit.pin_layer = text_of(root, "pin_layer", file);
    kit.supply_pins = list_of(root, "supply_pins", file);
    kit.ground_pins = list_of(root, "ground_pins", file);

    const toml::node* layer_node = root.get("layer");
    if (layer_node == nullptr)
        fail("{}: missing key 'layer'", file);
    const toml::array* layer_tables = layer_node->as_array();
    if (layer_tables == nullptr || !layer_tables->is_array_of_tables())
        fail("{}: 'layer' must be a list of [[layer]] tables", file);
    if (layer_tables->empty())
        fail("{}: 'layer' must not be empty", file);
    for (std::size_t index = 0; index < layer_tables->size(); ++index) {
        const toml::table& table = *(*layer_tables)[index].as_table();
        const std::string where = fmt::format("{}: layer {}", file, index + 1);
        only_known_keys(table, {"name", "nand", "inverter"}, where);
        kit.layers.push_back({text_of(table, "name", where), text_of(table, "nand", where),
                              text_of(table, "inverter", where)});
    }

    // MODEL LIBRARY
    for (const auto& [key, section] : {std::pair{"typical", kit.typical}, std::pair{"mismatch", kit.mismatch}})
        for_key(file, fmt::format("'{}'", key), [&] { return spice::library_section(kit.models, section); });

    // LIBERTY
    const std::string text = for_key(file, "'liberty'", [&] { return read_text(kit.liberty); });
    const LibertyNominal nominal = for_key(file, "'liberty'", [&] { return nominal_of(text, kit.liberty.string()); });
    kit.supply_v = nominal.voltage;
    kit.temperature_c = nominal.temperature;

    const auto liberty_cells = cells_of(text);
    for (std::size_t index = 0; index < kit.layers.size(); ++index) {
        const MeasuredLayer& measured = kit.layers[index];
        for (const auto& [key, cell] : {std::pair{"nand", measured.nand}, std::pair{"inverter", measured.inverter}})
            if (!liberty_cells.contains(cell))
                fail("{}: layer {} '{}': {} is not a cell of {}", file, index + 1, key, cell, kit.liberty.string());
    }

    // TECH LEF LAYERS
    const tech::TechLef lef = for_key(file, "'tech_lef'", [&] { return tech::TechLef::read(kit.tech_lef); });
    for_key(file, "'pin_layer'", [&] { return lef.layer(kit.pin_layer); });

    std::set<std::string> names;
    for (std::size_t index = 0; index < kit.layers.size(); ++index) {
        const std::string& layer_name = kit.layers[index].name;
        for_key(file, fmt::format("layer {} 'name'", index + 1), [&] { return lef.via_stack(kit.pin_layer, layer_name); });
        if (!names.insert(layer_name).second)
            fail("{}: layer {} 'name': {} is measured twice", file, index + 1, layer_name);
    }

    // SUPPLY AND GROUND PINS
    for (const std::string& pin : kit.supply_pins)
        if (std::ranges::find(kit.ground_pins, pin) != kit.ground_pins.end())
            fail("{}: pin {} is in both 'supply_pins' and 'ground_pins'", file, pin);

    return kit;
}

void require_supply_pins(const spice::Oscillator& oscillator, const spice::CellLibrary& library, const Kit& kit)
{
    // The decks connect the subcircuit's third port to the supply and its fourth to ground.
    if (oscillator.ports.size() != 4)
        fail("{}: {} has {} ports, and an oscillator has en, its probe, the supply and the ground",
             oscillator.source.string(), oscillator.name, oscillator.ports.size());
    const std::string& supply = oscillator.ports[2];
    const std::string& ground = oscillator.ports[3];

    for (const spice::CellInstance& cell : oscillator.cells) {
        const auto ports = library.ports.find(cell.cell);
        if (ports == library.ports.end())
            fail("{}: cell {} of {} is not among the extracted cells", oscillator.source.string(), cell.cell,
                 cell.name);
        if (ports->second.size() != cell.nodes.size())
            fail("{}: {} connects {} nodes to {}, which has {} ports", oscillator.source.string(), cell.name,
                 cell.nodes.size(), cell.cell, ports->second.size());
        for (const auto& [pins, net, role] : {std::tuple{&kit.supply_pins, &supply, "supply"},
                                              std::tuple{&kit.ground_pins, &ground, "ground"}}) {
            for (const std::string& pin : *pins) {
                const auto at = std::ranges::find(ports->second, pin);
                if (at == ports->second.end())
                    fail("{}: {} names {} as a {} pin, and {} has no such pin", kit.source.string(), kit.name, pin,
                         role, cell.cell);
                const std::string& node = cell.nodes.at(static_cast<std::size_t>(at - ports->second.begin()));
                if (node != *net)
                    fail("{}: {} pin {} sits on {}, and the kit's {} pins belong on port {}",
                         oscillator.source.string(), cell.name, pin, node, role, *net);
            }
        }
    }
}

}  // namespace wirco::kit
