#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace wirco::calib {

struct InputFile {
    std::string role;    // corner spec, tech LEF, ...
    std::string path;    // relative to the project root, $PDK_ROOT/..., or absolute outside both
    std::string sha256;  // hex digest of the content
};

// The layer's nominal values at one oscillator width, which the scale factors multiply
struct WidthValues {
    double width_um = 0.0;
    double ohm_per_um = 0.0;
    double ff_per_um = 0.0;
    std::vector<int> types;
};

struct Provenance {
    std::vector<InputFile> files;
    std::string models_section;
    std::string ngspice;
    double supply_v = 0.0;
    double temperature_c = 0.0;
    std::string layer;
    std::vector<WidthValues> widths;
    std::string pin_layer;              // the cells' pin layer, where each via stack starts
    std::vector<std::string> via_cuts;  // the stack at each end of a stage wire, none on the pin layer
    double via_ohm = 0.0;               // one stack at the LEF's cut resistance, never scaled
};

nlohmann::json provenance_json(const Provenance& provenance);

// A "## Inputs" section
std::string provenance_markdown(const Provenance& provenance);

// Comment lines for the header of a written model, without the comment mark
std::vector<std::string> provenance_lines(const Provenance& provenance);

}  // namespace wirco::calib
