#include "writers/cut.h"

#include <algorithm>
#include <map>

#include "common/error.h"

namespace wirco::writers {

namespace {

struct NodePin {
    const spice::CellInstance* cell;
    std::string pin;
};

}  // namespace

CutRing cut_ring(const spice::Oscillator& oscillator, const spice::CellLibrary& library)
{
    const std::string source = oscillator.source.string();
    if (oscillator.ports.size() != 4)
        fail("{}: {} has {} ports, and the cut needs the enable, the probe, the supply and the ground", source,
             oscillator.name, oscillator.ports.size());
    const std::string& enable = oscillator.ports[0];
    const std::string& supply = oscillator.ports[2];
    const std::string& ground = oscillator.ports[3];

    // SIGNAL PINS BY NODE
    std::map<std::string, std::vector<NodePin>> pins_on;
    for (const spice::CellInstance& cell : oscillator.cells) {
        const auto ports = library.ports.find(cell.cell);
        if (ports == library.ports.end())
            fail("{}: cell {} of {} is not among the extracted cells", source, cell.cell, cell.name);
        if (ports->second.size() != cell.nodes.size())
            fail("{}: {} connects {} nodes to {}, which has {} ports", source, cell.name, cell.nodes.size(),
                 cell.cell, ports->second.size());
        for (std::size_t index = 0; index < cell.nodes.size(); ++index)
            if (cell.nodes[index] != supply && cell.nodes[index] != ground)
                pins_on[cell.nodes[index]].push_back({&cell, ports->second[index]});
    }
    const auto single_pin = [&](const std::string& node, const char* role) -> const NodePin& {
        const auto found = pins_on.find(node);
        const std::size_t count = found == pins_on.end() ? 0 : found->second.size();
        if (count != 1)
            fail("{}: node {} ({}) reaches {} cell pins, not one", source, node, role, count);
        return found->second.front();
    };

    // RING CUT
    // The cut lies at the input of the enable cell that a stage wire drives.
    const NodePin& enable_pin = single_pin(enable, "the enable");
    const spice::StageWire* closing = nullptr;
    for (const spice::StageWire& wire : oscillator.wires)
        if (single_pin(wire.to, "a stage wire's load").cell == enable_pin.cell) {
            if (closing != nullptr)
                fail("{}: two stage wires end at {}", source, enable_pin.cell->name);
            closing = &wire;
        }
    if (closing == nullptr)
        fail("{}: no stage wire ends at the enable cell {}, so the ring cannot be cut there", source,
             enable_pin.cell->name);

    // NETS
    CutRing ring;
    ring.module = oscillator.name;
    std::map<std::string, std::string> net_of{{enable, enable_port}};
    for (const spice::StageWire& wire : oscillator.wires) {
        CutNet net;
        net.wire = wire;
        net.to_port = &wire == closing;
        net.name = net.to_port ? ring_out_port : wire.from;
        const NodePin& driver = single_pin(wire.from, "a stage wire's driver");
        const NodePin& load = single_pin(wire.to, "a stage wire's load");
        net.driver = {driver.cell->name, driver.pin, driver.cell->cell};
        if (!net.to_port)
            net.load = {load.cell->name, load.pin, load.cell->cell};

        for (std::size_t index = 0; index < oscillator.elements.size(); ++index) {
            const spice::WireElement& element = oscillator.elements[index];
            if (element.stage != wire.stage)
                continue;
            (element.kind == spice::ElementKind::resistor ? net.resistors : net.capacitors).push_back(index);
        }
        const auto by_position = [&](std::size_t first, std::size_t second) {
            return oscillator.elements[first].position < oscillator.elements[second].position;
        };
        std::ranges::sort(net.resistors, by_position);
        std::ranges::sort(net.capacitors, by_position);
        for (bool at_driver : {true, false})
            for (std::size_t index = 0; index < oscillator.vias.size(); ++index)
                if (oscillator.vias[index].stage == wire.stage && oscillator.vias[index].at_driver == at_driver)
                    net.vias.push_back(index);
        if (net.vias.size() != (wire.via_cuts.empty() ? 0u : 2u))
            fail("{}: stage wire {} has {} via resistors", source, wire.stage, net.vias.size());
        if (net.resistors.size() != spice::Oscillator::sections ||
            net.capacitors.size() != spice::Oscillator::sections + 1)
            fail("{}: stage wire {} has {} resistors and {} capacitors", source, wire.stage, net.resistors.size(),
                 net.capacitors.size());

        if (!net_of.emplace(wire.from, net.name).second)
            fail("{}: node {} is the end of two nets", source, wire.from);
        if (!net_of.emplace(wire.to, net.to_port ? ring_in_port : net.name).second)
            fail("{}: node {} is the end of two nets", source, wire.to);
        ring.nets.push_back(std::move(net));
    }

    // INSTANCES
    for (const spice::CellInstance& cell : oscillator.cells) {
        CutInstance instance{cell.name, cell.cell, {}};
        const auto& ports = library.ports.at(cell.cell);
        for (std::size_t index = 0; index < cell.nodes.size(); ++index) {
            const std::string& node = cell.nodes[index];
            if (node == supply || node == ground)
                continue;
            const auto net = net_of.find(node);
            if (net == net_of.end())
                fail("{}: pin {} of {} sits on node {}, which is neither the enable nor a stage wire's end", source,
                     ports[index], cell.name, node);
            instance.pins.emplace_back(ports[index], net->second);
        }
        ring.instances.push_back(std::move(instance));
    }
    return ring;
}

}  // namespace wirco::writers
