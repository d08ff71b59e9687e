#include "spice/oscillator.h"

#include <cmath>
#include <fstream>
#include <numbers>
#include <sstream>

#include <fmt/format.h>
#include <fmt/ranges.h>
#include <toml++/toml.hpp>

#include "common/error.h"
#include "common/text.h"
#include "common/toml_file.h"

namespace wirco::spice {

namespace {

StageWire read_wire(const std::vector<std::string>& words, const std::string& where, const tech::TechLef& lef,
                    const std::string& pin_layer)
{
    // xwireN from to ground wirco_wire layer=L length_um=X width_x=Y
    if (words.size() != 8)
        fail("{}: a stage wire takes three nodes and layer, length_um and width_x", where);

    std::map<std::string, std::string> parameters;
    for (std::size_t index = 5; index < words.size(); ++index) {
        const auto equals = words[index].find('=');
        if (equals == std::string::npos || equals == 0)
            fail("{}: '{}' is not a parameter", where, words[index]);
        const std::string key = words[index].substr(0, equals);
        if (!parameters.emplace(key, words[index].substr(equals + 1)).second)
            fail("{}: parameter {} is given twice", where, key);
    }
    for (const char* key : {"layer", "length_um", "width_x"})
        if (!parameters.contains(key))
            fail("{}: the stage wire has no {}", where, key);
    if (parameters.size() != 3)
        fail("{}: a stage wire takes only layer, length_um and width_x", where);

    StageWire wire{};
    wire.from = words[1];
    wire.to = words[2];
    wire.ground = words[3];
    wire.layer = parameters["layer"];
    wire.length_um = parse_number(parameters["length_um"], where);
    wire.width_x = parse_number(parameters["width_x"], where);
    if (wire.length_um <= 0 || wire.width_x <= 0)
        fail("{}: length and width must be positive", where);

    const tech::RoutingLayer& layer = lef.layer(wire.layer);
    wire.width_um = wire.width_x * layer.min_width_um;
    const tech::WireRc rc = lef.wire(wire.layer, wire.width_um);
    wire.total_ohm = rc.ohm_per_um * wire.length_um;
    wire.total_farad = rc.ff_per_um * wire.length_um * 1e-15;

    tech::ViaStack stack;
    try {
        stack = lef.via_stack(pin_layer, wire.layer);
    } catch (const Error& error) {
        fail("{}: the via stack from the pin layer {} to {}: {}", where, pin_layer, wire.layer, error.what());
    }
    wire.via_cuts = stack.cuts;
    wire.via_ohm = stack.ohm;
    return wire;
}

bool has_vias(const StageWire& wire) { return !wire.via_cuts.empty(); }

// The ends of the wire itself, inside its via stacks
std::string wire_start(const StageWire& wire)
{
    return has_vias(wire) ? fmt::format("wire{}_0", wire.stage) : wire.from;
}

std::string wire_end(const StageWire& wire)
{
    return has_vias(wire) ? fmt::format("wire{}_{}", wire.stage, Oscillator::sections) : wire.to;
}

void expand_vias(const StageWire& wire, std::vector<ViaElement>& vias)
{
    if (!has_vias(wire))
        return;
    vias.push_back({fmt::format("rvia{}_a", wire.stage), wire.stage, true, wire.from, wire_start(wire), wire.via_ohm});
    vias.push_back({fmt::format("rvia{}_b", wire.stage), wire.stage, false, wire_end(wire), wire.to, wire.via_ohm});
}

// Five pi sections: R/5 in series, C/10 at both wire ends and C/5 at the four inner nodes.
void expand_wire(const StageWire& wire, std::vector<WireElement>& elements)
{
    const int sections = Oscillator::sections;
    std::vector<std::string> nodes{wire_start(wire)};
    for (int node = 1; node < sections; ++node)
        nodes.push_back(fmt::format("wire{}_{}", wire.stage, node));
    nodes.push_back(wire_end(wire));

    for (int section = 1; section <= sections; ++section)
        elements.push_back({fmt::format("rwire{}_{}", wire.stage, section), ElementKind::resistor, wire.stage, section,
                            nodes[section - 1], nodes[section], wire.total_ohm / sections});

    for (int node = 0; node <= sections; ++node) {
        const bool end = node == 0 || node == sections;
        const double share = end ? 0.5 / sections : 1.0 / sections;
        elements.push_back({fmt::format("cwire{}_{}", wire.stage, node), ElementKind::capacitor, wire.stage, node,
                            nodes[node], wire.ground, wire.total_farad * share});
    }
}

}  // namespace

std::string WireElement::flat_name(const std::string& instance) const
{
    return fmt::format("{}.{}.{}", kind == ElementKind::resistor ? 'r' : 'c', instance, name);
}

std::string ViaElement::flat_name(const std::string& instance) const
{
    return fmt::format("r.{}.{}", instance, name);
}

// CELL LIBRARY

CellLibrary CellLibrary::read(const std::vector<std::filesystem::path>& files)
{
    CellLibrary library;
    for (const auto& file : files) {
        std::istringstream text(read_text(file));
        bool found = false;
        for (std::string line; std::getline(text, line);) {
            const auto words = words_of(line);
            if (words.size() < 2 || lower(words[0]) != ".subckt")
                continue;
            library.ports[words[1]] = std::vector<std::string>(words.begin() + 2, words.end());
            found = true;
        }
        if (!found)
            fail("{} holds no subcircuit", file.string());
        library.files.push_back(file);
    }
    return library;
}

// OSCILLATOR

Oscillator Oscillator::read(const std::filesystem::path& case_netlist, const tech::TechLef& lef,
                            const std::string& pin_layer)
{
    Oscillator oscillator;
    oscillator.source = case_netlist;
    std::istringstream text(read_text(case_netlist));

    bool inside = false;
    bool ended = false;
    int number = 0;
    for (std::string line; std::getline(text, line);) {
        ++number;
        const std::string where = fmt::format("{}:{}", case_netlist.string(), number);
        const auto words = words_of(line);
        if (words.empty() || words[0][0] == '*')
            continue;
        const std::string keyword = lower(words[0]);

        if (keyword == ".subckt") {
            if (inside || ended || words.size() < 2)
                fail("{}: the case netlist must hold exactly one subcircuit", where);
            oscillator.name = words[1];
            oscillator.ports.assign(words.begin() + 2, words.end());
            inside = true;
        } else if (keyword == ".ends") {
            if (!inside)
                fail("{}: .ends without .subckt", where);
            inside = false;
            ended = true;
        } else if (!inside) {
            fail("{}: '{}' lies outside the subcircuit", where, line);
        } else if (keyword[0] == 'x' && words.size() >= 5 && words[4] == "wirco_wire") {
            StageWire wire = read_wire(words, where, lef, pin_layer);
            wire.stage = static_cast<int>(oscillator.wires.size()) + 1;
            oscillator.wires.push_back(wire);
        } else if (keyword[0] == 'x' && words.size() >= 3) {
            oscillator.cells.push_back({words[0], std::vector<std::string>(words.begin() + 1, words.end() - 1),
                                        words.back()});
        } else {
            fail("{}: only cell instances and stage wires may stand in the subcircuit", where);
        }
    }
    if (!ended)
        fail("{}: no complete subcircuit", case_netlist.string());
    if (oscillator.wires.empty())
        fail("{}: the oscillator has no stage wire", case_netlist.string());

    for (const StageWire& wire : oscillator.wires) {
        expand_wire(wire, oscillator.elements);
        expand_vias(wire, oscillator.vias);
    }
    return oscillator;
}

std::vector<double> Oscillator::element_values(double r_scale, double c_scale) const
{
    std::vector<double> values;
    values.reserve(elements.size());
    for (const WireElement& element : elements)
        values.push_back(element.nominal * (element.kind == ElementKind::resistor ? r_scale : c_scale));
    return values;
}

Oscillator Oscillator::with_wire_rc(const std::vector<tech::WireRc>& per_wire) const
{
    if (per_wire.size() != wires.size())
        fail("{}: {} stage wires take {} per-um values", source.string(), wires.size(), per_wire.size());

    Oscillator copy = *this;
    copy.elements.clear();
    for (std::size_t index = 0; index < copy.wires.size(); ++index) {
        StageWire& wire = copy.wires[index];
        const tech::WireRc& rc = per_wire[index];
        if (!std::isfinite(rc.ohm_per_um) || !std::isfinite(rc.ff_per_um) || rc.ohm_per_um <= 0 || rc.ff_per_um <= 0)
            fail("{}: stage wire {} needs a finite positive R and C per um, got {} ohm/um and {} fF/um",
                 source.string(), wire.stage, rc.ohm_per_um, rc.ff_per_um);
        wire.total_ohm = rc.ohm_per_um * wire.length_um;
        wire.total_farad = rc.ff_per_um * wire.length_um * 1e-15;
        expand_wire(wire, copy.elements);
    }
    return copy;
}

std::string Oscillator::subcircuit(const std::string& subcircuit_name, const CellLibrary& library, double r_scale,
                                   double c_scale) const
{
    std::string text = fmt::format(".subckt {}", subcircuit_name);
    for (const auto& port : ports)
        text += " " + port;
    text += "\n";

    for (const CellInstance& cell : cells) {
        if (!library.ports.contains(cell.cell))
            fail("{}: cell {} of {} is not among the extracted cells", source.string(), cell.cell, cell.name);
        if (library.ports.at(cell.cell).size() != cell.nodes.size())
            fail("{}: {} connects {} nodes to {}, which has {} ports", source.string(), cell.name, cell.nodes.size(),
                 cell.cell, library.ports.at(cell.cell).size());
        text += cell.name;
        for (const auto& node : cell.nodes)
            text += " " + node;
        text += " " + cell.cell + "\n";
    }

    const std::vector<double> values = element_values(r_scale, c_scale);
    for (const StageWire& wire : wires) {
        text += fmt::format("* stage wire {}: {} {} um at {} um, {:.4f} ohm, {:.4f} fF\n", wire.stage, wire.layer,
                            wire.length_um, wire.width_um, wire.total_ohm * r_scale,
                            wire.total_farad * c_scale * 1e15);
        if (has_vias(wire))
            text += fmt::format("* via stack at each end: {}, {:.4f} ohm\n", fmt::join(wire.via_cuts, ", "),
                                wire.via_ohm);
        const auto via = [&](bool at_driver) {
            for (const ViaElement& element : vias)
                if (element.stage == wire.stage && element.at_driver == at_driver)
                    text += fmt::format("{} {} {} {:.12g}\n", element.name, element.node_a, element.node_b,
                                        element.ohm);
        };
        via(true);
        for (std::size_t index = 0; index < elements.size(); ++index)
            if (elements[index].stage == wire.stage)
                text += fmt::format("{} {} {} {:.12g}\n", elements[index].name, elements[index].node_a,
                                    elements[index].node_b, values[index]);
        via(false);
    }
    text += fmt::format(".ends {}\n", subcircuit_name);
    return text;
}

std::string Oscillator::netlist(const CellLibrary& library) const
{
    std::string text;
    text += fmt::format("* {} with its stage wires at nominal values, written by wirco\n", name);
    text += fmt::format("* from {} and the tech LEF. The kit cells below were extracted by signoff extract.\n",
                        source.filename().string());
    text += subcircuit(name, library, 1.0, 1.0);
    for (const auto& file : library.files)
        text += "\n" + read_text(file);
    return text;
}

// PERIOD ESTIMATE

StageModels StageModels::read(const std::filesystem::path& path)
{
    const toml::table table = read_toml_file(path);

    StageModels models;
    for (const auto& [cell, node] : table) {
        const auto* entry = node.as_table();
        if (entry == nullptr)
            fail("{}: {} is not a table", path.string(), cell.str());
        StageModel model{};
        const auto output = (*entry)["output"].value<std::string>();
        const auto drive = (*entry)["drive_ohm"].value<double>();
        const auto self = (*entry)["self_ff"].value<double>();
        const auto* inputs = (*entry)["input_ff"].as_table();
        if (!output || !drive || !self || inputs == nullptr || *drive <= 0 || *self < 0)
            fail("{}: {} needs output, a positive drive_ohm, self_ff and input_ff", path.string(), cell.str());
        model.output = *output;
        model.drive_ohm = *drive;
        model.self_farad = *self * 1e-15;
        for (const auto& [pin, value] : *inputs) {
            const auto farad = value.value<double>();
            if (!farad || *farad <= 0)
                fail("{}: input_ff of {} pin {} must be positive", path.string(), cell.str(), pin.str());
            model.input_farad[std::string(pin.str())] = *farad * 1e-15;
        }
        models.cells[std::string(cell.str())] = model;
    }
    if (models.cells.empty())
        fail("{} names no cell", path.string());
    return models;
}

double estimate_period_s(const Oscillator& oscillator, const CellLibrary& library, const StageModels& models,
                         const std::vector<double>& element_values)
{
    if (element_values.size() != oscillator.elements.size())
        fail("the period estimate needs {} element values, got {}", oscillator.elements.size(),
             element_values.size());

    // Which cell pin sits on a node
    auto pin_on = [&](const std::string& node, bool want_output) -> std::pair<const StageModel*, std::string> {
        for (const CellInstance& cell : oscillator.cells) {
            const auto model = models.cells.find(cell.cell);
            if (model == models.cells.end())
                continue;
            const auto& ports = library.ports.at(cell.cell);
            for (std::size_t index = 0; index < ports.size(); ++index) {
                if (cell.nodes[index] != node)
                    continue;
                const bool is_output = ports[index] == model->second.output;
                if (is_output == want_output && (is_output || model->second.input_farad.contains(ports[index])))
                    return {&model->second, ports[index]};
            }
        }
        fail("{}: no modelled cell {} node {}", oscillator.source.string(), want_output ? "drives" : "loads", node);
    };

    double total_tau = 0;
    for (const StageWire& wire : oscillator.wires) {
        const StageModel* driver = pin_on(wire.from, true).first;
        const auto [load, pin] = pin_on(wire.to, false);
        const double pin_farad = load->input_farad.at(pin);

        std::vector<double> resistors(Oscillator::sections + 1, 0.0);
        std::vector<double> capacitors(Oscillator::sections + 1, 0.0);
        for (std::size_t index = 0; index < oscillator.elements.size(); ++index) {
            const WireElement& element = oscillator.elements[index];
            if (element.stage != wire.stage)
                continue;
            (element.kind == ElementKind::resistor ? resistors : capacitors)[element.position] = element_values[index];
        }
        capacitors[Oscillator::sections] += pin_farad;

        double wire_farad = 0;
        for (double farad : capacitors)
            wire_farad += farad;
        double tau = driver->drive_ohm * (driver->self_farad + wire_farad);
        for (const ViaElement& via : oscillator.vias)
            if (via.stage == wire.stage)
                tau += via.ohm * (via.at_driver ? wire_farad : pin_farad);
        for (int section = 1; section <= Oscillator::sections; ++section) {
            double downstream = 0;
            for (int node = section; node <= Oscillator::sections; ++node)
                downstream += capacitors[node];
            tau += resistors[section] * downstream;
        }
        total_tau += tau;
    }
    return 2 * std::numbers::ln2 * total_tau;
}

}  // namespace wirco::spice
