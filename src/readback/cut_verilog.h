#pragma once

#include <map>
#include <string>
#include <string_view>
#include <utility>
#include <vector>

#include "writers/cut.h"

namespace wirco::readback {

struct VerilogInstance {
    std::string cell;
    std::string name;
    std::vector<std::pair<std::string, std::string>> pins;  // pin, net, in written order
    int line = 0;
};

struct CutVerilog {
    std::string source;
    std::string module;
    int module_line = 0;
    std::vector<std::string> ports;                               // the module header's list, in order
    std::vector<std::pair<std::string, std::string>> directions;  // port, "input" or "output", as declared
    std::vector<std::string> wires;
    std::vector<VerilogInstance> instances;
    std::map<std::string, int> declared_at;  // port or wire, line of its input, output or wire statement
};

// Reads the structural Verilog that writers::cut_verilog writes: one module with a header port list, input,
// output and wire declarations, and cell instances with named connections. Comments run from // to the end
// of the line, and a statement may span lines. Escaped identifiers, positional connections, a name declared
// twice, a second module and text after endmodule fail with the line where the statement begins.
CutVerilog parse_cut_verilog(std::string_view text, const std::string& source);

// Fails unless the Verilog is the ring's cut: the module name, ports en and ring_in as inputs and ring_out as
// output, a wire for every stage net that does not end at ring_out, and every instance with the ring's cell
// and pin-to-net connections. The netlist is the oscillator netlist that the ring was cut from.
void require_cut_ring(const CutVerilog& verilog, const writers::CutRing& ring, const std::string& netlist);

}  // namespace wirco::readback
