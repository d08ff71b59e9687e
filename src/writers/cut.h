#pragma once

#include <string>
#include <utility>
#include <vector>

#include "spice/oscillator.h"

namespace wirco::writers {

// The oscillator cut open at the enable cell's ring input, for static timing. The stage wires keep the
// engine's five pi sections, and the last one runs from the ring's last driver to port ring_out.
inline constexpr const char* enable_port = "en";
inline constexpr const char* ring_in_port = "ring_in";
inline constexpr const char* ring_out_port = "ring_out";

struct CutPin {
    std::string instance;
    std::string pin;
    std::string cell;
};

struct CutInstance {
    std::string name;
    std::string cell;
    std::vector<std::pair<std::string, std::string>> pins;  // pin, net
};

struct CutNet {
    std::string name;
    spice::StageWire wire;
    std::vector<std::size_t> resistors;   // section 1 to 5, as indices of the oscillator's elements
    std::vector<std::size_t> capacitors;  // node 0 to 5
    std::vector<std::size_t> vias;        // the driver's and the load's stack as indices of the oscillator's vias, or none
    CutPin driver;
    bool to_port = false;  // the last wire, which ends at ring_out
    CutPin load;           // unset when to_port
};

struct CutRing {
    std::string module;
    std::vector<CutInstance> instances;
    std::vector<CutNet> nets;  // stage order
};

// The subcircuit's ports are the enable, the probe, the supply and the ground, as the engine's deck connects
// them. Every other node of a cell must be a stage wire's end or the enable.
CutRing cut_ring(const spice::Oscillator& oscillator, const spice::CellLibrary& library);

}  // namespace wirco::writers
