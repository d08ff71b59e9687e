#include "writers/spef.h"

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "common/error.h"
#include "writers/cut.h"

namespace wirco::writers {

namespace {

std::string quoted(const std::string& text, const char* field)
{
    if (text.find_first_of("\"\n") != std::string::npos)
        fail("SPEF {} '{}' holds a quote or a line break", field, text);
    return "\"" + text + "\"";
}

std::string pin_name(const CutPin& pin) { return pin.instance + ":" + pin.pin; }

}  // namespace

std::string spef_text(const spice::Oscillator& oscillator, const spice::CellLibrary& library, double c_scale,
                      double r_scale, const SpefHeader& header)
{
    const CutRing ring = cut_ring(oscillator, library);
    const std::vector<double> values = oscillator.element_values(r_scale, c_scale);

    // HEADER
    std::string text = "*SPEF \"IEEE 1481-1998\"\n";
    text += "*DESIGN " + quoted(ring.module, "design") + "\n";
    text += "*DATE " + quoted(header.date, "date") + "\n";
    text += "*VENDOR \"Wirco\"\n";
    text += "*PROGRAM \"wirco calibrate\"\n";
    text += "*VERSION " + quoted(header.version, "version") + "\n";
    text += "*DESIGN_FLOW \"PIN_CAP NONE\" \"NAME_SCOPE LOCAL\"\n";
    text += "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n";
    text += "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n";
    for (const std::string& comment : header.comments) {
        if (comment.find('\n') != std::string::npos)
            fail("SPEF comment '{}' holds a line break", comment);
        text += "// " + comment + "\n";
    }
    if (!header.comments.empty())
        text += "\n";

    // PORTS
    text += fmt::format("*PORTS\n{} I\n{} I\n{} O\n", enable_port, ring_in_port, ring_out_port);

    // NETS
    for (const CutNet& net : ring.nets) {
        const spice::StageWire& wire = net.wire;
        // With via stacks the wire's own ends are internal nodes, and each stack is one resistor to its pin.
        const std::string driver = pin_name(net.driver);
        const std::string load = net.to_port ? std::string(ring_out_port) : pin_name(net.load);
        const bool stacked = !net.vias.empty();
        std::vector<std::string> nodes{stacked ? fmt::format("{}:1", net.name) : driver};
        for (int node = 1; node < spice::Oscillator::sections; ++node)
            nodes.push_back(fmt::format("{}:{}", net.name, stacked ? node + 1 : node));
        nodes.push_back(stacked ? fmt::format("{}:{}", net.name, spice::Oscillator::sections + 1) : load);

        double total_ff = 0;
        for (std::size_t index : net.capacitors)
            total_ff += values[index] * 1e15;

        text += fmt::format("\n// stage wire {}: {} {} um at {} um\n", wire.stage, wire.layer, wire.length_um,
                            wire.width_um);
        if (stacked)
            text += fmt::format("// via stack at each end: {}, {:.4f} ohm at nominal\n", fmt::join(wire.via_cuts, ", "),
                                wire.via_ohm);
        text += fmt::format("*D_NET {} {:.10g}\n", net.name, total_ff);
        text += "*CONN\n";
        text += fmt::format("*I {} O *D {}\n", pin_name(net.driver), net.driver.cell);
        if (net.to_port)
            text += fmt::format("*P {} O\n", ring_out_port);
        else
            text += fmt::format("*I {} I *D {}\n", pin_name(net.load), net.load.cell);

        text += "*CAP\n";
        int number = 0;
        for (std::size_t node = 0; node < net.capacitors.size(); ++node)
            text += fmt::format("{} {} {:.10g}\n", ++number, nodes[node], values[net.capacitors[node]] * 1e15);
        text += "*RES\n";
        number = 0;
        if (stacked)
            text += fmt::format("{} {} {} {:.10g}\n", ++number, driver, nodes.front(),
                                oscillator.vias[net.vias.front()].ohm);
        for (std::size_t section = 0; section < net.resistors.size(); ++section)
            text += fmt::format("{} {} {} {:.10g}\n", ++number, nodes[section], nodes[section + 1],
                                values[net.resistors[section]]);
        if (stacked)
            text += fmt::format("{} {} {} {:.10g}\n", ++number, nodes.back(), load,
                                oscillator.vias[net.vias.back()].ohm);
        text += "*END\n";
    }
    return text;
}

}  // namespace wirco::writers
