#pragma once

#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

#include "spice/oscillator.h"

namespace wirco::kit {

struct MeasuredLayer {
    std::string name;
    std::string nand;
    std::string inverter;
};

struct LibertyNominal {
    double voltage;
    double temperature;
};

// The library group's own nom_voltage and nom_temperature. A Liberty without either, with either given twice at
// library level, or with a value that is not a number fails naming the file, line and attribute.
LibertyNominal read_liberty_nominal(const std::filesystem::path& liberty);

struct Kit {
    std::filesystem::path source;  // the descriptor file
    std::string name;              // signoff kit name
    std::filesystem::path models;
    std::string typical;
    std::string mismatch;
    std::filesystem::path tech_lef;
    std::filesystem::path liberty;
    std::string pin_layer;
    std::vector<std::string> supply_pins;
    std::vector<std::string> ground_pins;
    std::vector<MeasuredLayer> layers;
    double supply_v = 0.0;       // from the Liberty
    double temperature_c = 0.0;  // from the Liberty

    std::vector<std::string> cells() const;                  // every layer's nand and inverter, each once, in order
    const MeasuredLayer& layer(std::string_view name) const;  // fails for a layer the kit does not measure

    static Kit read(const std::filesystem::path& descriptor);
};

// Every cell's supply and ground pins, as the kit names them, on the oscillator's supply and ground ports
void require_supply_pins(const spice::Oscillator& oscillator, const spice::CellLibrary& library, const Kit& kit);

}  // namespace wirco::kit
