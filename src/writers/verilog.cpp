#include "writers/verilog.h"

#include <fmt/format.h>

#include "writers/cut.h"

namespace wirco::writers {

std::string cut_verilog(const spice::Oscillator& oscillator, const spice::CellLibrary& library)
{
    const CutRing ring = cut_ring(oscillator, library);

    std::string text = fmt::format("// {} cut open at the enable cell's ring input, written by wirco calibrate.\n",
                                   ring.module);
    text += fmt::format("module {} ({}, {}, {});\n", ring.module, enable_port, ring_in_port, ring_out_port);
    text += fmt::format("  input {};\n  input {};\n  output {};\n\n", enable_port, ring_in_port, ring_out_port);
    for (const CutNet& net : ring.nets)
        if (!net.to_port)
            text += fmt::format("  wire {};\n", net.name);
    text += "\n";

    for (const CutInstance& instance : ring.instances) {
        text += fmt::format("  {} {} (", instance.cell, instance.name);
        for (std::size_t index = 0; index < instance.pins.size(); ++index)
            text += fmt::format("{}.{}({})", index == 0 ? "" : ", ", instance.pins[index].first,
                                instance.pins[index].second);
        text += ");\n";
    }
    text += "endmodule\n";
    return text;
}

}  // namespace wirco::writers
