#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "tech/lef.h"

namespace wirco::spice {

struct CellInstance {
    std::string name;
    std::vector<std::string> nodes;
    std::string cell;
};

struct StageWire {
    int stage;  // 1 to 5, in netlist order
    std::string from;
    std::string to;
    std::string ground;
    std::string layer;
    double length_um;
    double width_x;
    double width_um;
    double total_ohm;
    double total_farad;
    std::vector<std::string> via_cuts;  // the stack at each end, from the pin layer up
    double via_ohm = 0;                 // one stack
};

enum class ElementKind { resistor, capacitor };

// One pi-section element of a stage wire, with its nominal value.
struct WireElement {
    std::string name;  // rwire<stage>_<section> or cwire<stage>_<node>
    ElementKind kind;
    int stage;
    int position;      // section 1 to 5 for a resistor, node 0 to 5 for a capacitor
    std::string node_a;
    std::string node_b;
    double nominal;    // ohm or farad

    std::string parameter() const { return kind == ElementKind::resistor ? "resistance" : "capacitance"; }
    std::string flat_name(const std::string& instance) const;  // r.xosc.rwire1_2
};

// One end's via stack as a single resistor at its nominal value, which no corner scales and the engine never alters
struct ViaElement {
    std::string name;  // rvia<stage>_a at the driver, rvia<stage>_b at the load
    int stage;
    bool at_driver;
    std::string node_a;
    std::string node_b;
    double ohm;

    std::string flat_name(const std::string& instance) const;  // r.xosc.rvia1_a
};

// Port order of the kit cells, read from their extracted subcircuits.
struct CellLibrary {
    std::map<std::string, std::vector<std::string>> ports;
    std::vector<std::filesystem::path> files;

    static CellLibrary read(const std::vector<std::filesystem::path>& files);
};

struct Oscillator {
    std::string name;  // rosc_type1
    std::filesystem::path source;
    std::vector<std::string> ports;
    std::vector<CellInstance> cells;
    std::vector<StageWire> wires;
    std::vector<WireElement> elements;
    std::vector<ViaElement> vias;  // empty for wires on the pin layer

    static constexpr int sections = 5;

    // Reads a case netlist and expands each wirco_wire line with the tech LEF's values. A wire above the
    // cells' pin layer takes the LEF's via stack from the pin layer at each end.
    static Oscillator read(const std::filesystem::path& case_netlist, const tech::TechLef& lef,
                           const std::string& pin_layer);

    std::string netlist(const CellLibrary& cells) const;  // the subcircuit, then the cells
    // The subcircuit alone, under another name, with every wire element at its nominal value times the scale.
    std::string subcircuit(const std::string& subcircuit_name, const CellLibrary& cells, double r_scale,
                           double c_scale) const;
    std::vector<double> element_values(double r_scale, double c_scale) const;

    // A copy whose stage wires take these per-um values, one for each wire in stage order, as their nominal ones.
    // The via stacks are kept.
    Oscillator with_wire_rc(const std::vector<tech::WireRc>& per_wire) const;
};

// Effective drive, self load and pin capacitance per cell, from decks/stage_estimate.toml.
struct StageModel {
    std::string output;
    double drive_ohm;
    double self_farad;
    std::map<std::string, double> input_farad;
};

struct StageModels {
    std::map<std::string, StageModel> cells;

    static StageModels read(const std::filesystem::path& path);
};

// Period from the element values that the deck will run with: the Elmore delay of every stage,
// driver and pin capacitance included, times ln 2, over both edges.
double estimate_period_s(const Oscillator& oscillator, const CellLibrary& library, const StageModels& models,
                         const std::vector<double>& element_values);

}  // namespace wirco::spice
