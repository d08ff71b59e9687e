#include "tech/openroad_report.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstddef>
#include <optional>
#include <sstream>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "common/error.h"
#include "common/text.h"
#include "common/tool_log.h"

namespace wirco::tech {
namespace {

constexpr double per_kilo = 1000.0;  // kohm to ohm, pF to fF

struct TableRow {
    std::string layer;
    std::string resistance;    // as printed, kohm/um
    std::string capacitance;   // as printed, pF/um
};

struct FullRow {
    std::string layer;
    double resistance;    // kohm/um
    double capacitance;   // pF/um
};

// OpenROAD goes on after most warnings and some errors, so a value printed after one is not trusted.
bool is_warning_or_error(std::string_view line)
{
    const std::size_t start = line.find_first_not_of(" \t");
    if (start == std::string_view::npos) {
        return false;
    }
    line.remove_prefix(start);
    return line.starts_with("[WARNING") || line.starts_with("[ERROR") || line.starts_with("Warning:") ||
           line.starts_with("Error:");
}

}  // namespace

// OPENROAD REPORT
std::vector<LayerRc> parse_layer_rc_report(std::string_view output, std::string_view source)
{
    enum class Section { outside, wire, via, done };
    Section section = Section::outside;
    bool in_report = false;
    std::optional<std::string> wire_units;
    std::optional<std::array<std::string, 3>> units;
    std::optional<int> routing_layers;
    std::vector<TableRow> table;
    std::vector<FullRow> full;
    std::string step;

    std::istringstream stream{std::string(output)};
    int number = 0;
    for (std::string line; std::getline(stream, line);) {
        ++number;
        const auto unparsed = [&] {
            fail("{}: OpenROAD output line {} is not understood: {}", source, number, line);
        };
        const std::vector<std::string> fields = words_of(line);

        if (is_warning_or_error(line)) {
            fail("{}: OpenROAD output line {} is a warning or an error{}, so no value of the run is trusted: {}",
                 source, number, step.empty() ? "" : " while " + step, line);
        }
        if (line.starts_with("[INFO ")) {
            continue;
        }
        if (const std::optional<std::string> activity = step_of(line); activity && !in_report) {
            step = *activity;
            continue;
        }
        if (line == "begin report_layer_rc" && section == Section::outside && !in_report) {
            in_report = true;
            continue;
        }
        if (line == "end report_layer_rc" && in_report) {
            in_report = false;
            section = Section::done;
            continue;
        }

        if (in_report) {
            // Separators, blank lines, column headers and unit rows of report_layer_rc.
            if (fields.empty() || line.find_first_not_of('-') == std::string::npos) {
                continue;
            }
            const std::string joined = fmt::format("{}", fmt::join(fields, " "));
            if (joined == "Layer | Unit Resistance | Unit Capacitance") {
                section = Section::wire;
            } else if (joined == "Layer | Via Resistance") {
                section = Section::via;
            } else if (section == Section::wire && fields.size() == 4 && fields[0] == "|" &&
                       fields[2] == "|" && fields[1].starts_with("(") && !wire_units) {
                wire_units = fields[1] + " " + fields[3];
            } else if (section == Section::via && fields.size() == 2 && fields[0] == "|" &&
                       fields[1].starts_with("(")) {
                continue;
            } else if (section == Section::wire && fields.size() == 5 && fields[1] == "|" &&
                       fields[3] == "|" && finite_number(fields[2]) && finite_number(fields[4])) {
                table.push_back({fields[0], fields[2], fields[4]});
            } else if (section == Section::via && fields.size() == 3 && fields[1] == "|" &&
                       finite_number(fields[2])) {
                continue;
            } else {
                unparsed();
            }
            continue;
        }

        if (fields.size() == 4 && fields[0] == "units" && !units) {
            units = std::array<std::string, 3>{fields[1], fields[2], fields[3]};
        } else if (fields.size() == 2 && fields[0] == "routing_layers" && !routing_layers) {
            const auto count = finite_number(fields[1]);
            if (!count || *count < 1 || *count != std::floor(*count)) {
                unparsed();
            }
            routing_layers = static_cast<int>(*count);
        } else if (fields.size() == 4 && fields[0] == "layer_rc" && finite_number(fields[2]) &&
                   finite_number(fields[3])) {
            full.push_back({fields[1], *finite_number(fields[2]), *finite_number(fields[3])});
        } else {
            unparsed();
        }
    }

    if (section != Section::done || !units || !routing_layers || !wire_units) {
        fail("{}: OpenROAD output is incomplete (report, units or layer count missing)", source);
    }
    const auto& [resistance_unit, capacitance_unit, distance_unit] = *units;
    if (resistance_unit != "kohm" || capacitance_unit != "pF" || distance_unit != "um") {
        fail("{}: OpenROAD units are {} {} {}, not kohm pF um", source, resistance_unit, capacitance_unit,
             distance_unit);
    }
    const std::string expected_units = fmt::format("({0}/{2}) ({1}/{2})", resistance_unit,
                                                   capacitance_unit, distance_unit);
    if (*wire_units != expected_units) {
        fail("{}: report_layer_rc prints {} where {} was expected", source, *wire_units, expected_units);
    }
    if (static_cast<int>(full.size()) != *routing_layers || table.size() != full.size()) {
        fail("{}: OpenROAD has {} routing layers, {} full-precision rows and {} table rows", source,
             *routing_layers, full.size(), table.size());
    }

    std::vector<LayerRc> result;
    for (std::size_t i = 0; i < full.size(); ++i) {
        const FullRow& row = full[i];
        const TableRow& printed = table[i];
        if (row.layer != printed.layer) {
            fail("{}: row {} is layer {} at full precision and {} in report_layer_rc", source, i + 1, row.layer,
                 printed.layer);
        }
        const std::string resistance = fmt::format("{:.2e}", row.resistance);
        const std::string capacitance = fmt::format("{:.2e}", row.capacitance);
        if (resistance != printed.resistance || capacitance != printed.capacitance) {
            fail("{}: layer {}: full precision rounds to {} and {}, report_layer_rc prints {} and {}", source,
                 row.layer, resistance, capacitance, printed.resistance, printed.capacitance);
        }
        result.push_back({row.layer, row.resistance * per_kilo, row.capacitance * per_kilo});
    }
    return result;
}

// WRITTEN LAYER RC
std::vector<LayerRc> parse_layer_rc_script(std::string_view text, std::string_view source)
{
    std::vector<LayerRc> result;
    std::istringstream stream{std::string(text)};
    int number = 0;
    for (std::string line; std::getline(stream, line);) {
        ++number;
        const std::vector<std::string> fields = words_of(line);
        if (fields.empty() || fields.front().starts_with("#")) {
            continue;
        }
        if (fields.size() != 7 || fields[0] != "set_layer_rc" || fields[1] != "-layer" ||
            fields[3] != "-resistance" || fields[5] != "-capacitance") {
            fail("{}: line {} is not a comment nor set_layer_rc -layer NAME -resistance VALUE -capacitance VALUE: {}",
                 source, number, line);
        }
        const auto resistance = finite_number(fields[4]);
        const auto capacitance = finite_number(fields[6]);
        if (!resistance || !(*resistance > 0.0) || !capacitance || !(*capacitance > 0.0)) {
            fail("{}: line {}: layer {} needs a finite positive resistance and capacitance: {}", source, number,
                 fields[2], line);
        }
        result.push_back({fields[2], *resistance * per_kilo, *capacitance * per_kilo});
    }
    return result;
}

std::vector<LayerRc> read_layer_rc_file(const std::filesystem::path& path, const TechLef& lef)
{
    if (!std::filesystem::is_regular_file(path)) {
        fail("{} is missing; calibrate writes it beside calibration.json", path.string());
    }
    std::vector<std::string> layers;
    for (const RoutingLayer& layer : lef.routing_layers()) {
        layers.push_back(layer.name);
    }
    std::vector<LayerRc> set = parse_layer_rc_script(read_text(path), path.string());
    require_layers(set, layers, path.string());
    return set;
}

// LAYER SET
void require_layers(const std::vector<LayerRc>& set, const std::vector<std::string>& layers, std::string_view what)
{
    for (const LayerRc& entry : set) {
        if (std::ranges::find(layers, entry.layer) == layers.end()) {
            fail("{}: layer {} is not a routing layer of the tech LEF ({})", what, entry.layer,
                 fmt::join(layers, " "));
        }
        if (std::ranges::count(set, entry.layer, &LayerRc::layer) != 1) {
            fail("{}: layer {} is given more than once", what, entry.layer);
        }
    }
    for (const std::string& layer : layers) {
        if (std::ranges::find(set, layer, &LayerRc::layer) == set.end()) {
            fail("{}: routing layer {} of the tech LEF is missing", what, layer);
        }
    }
}

}  // namespace wirco::tech
