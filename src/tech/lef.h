#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace wirco::tech {

struct RoutingLayer {
    std::string name;
    double min_width_um;
    double sheet_ohm;              // RESISTANCE RPERSQ
    double area_cap_pf_per_um2;    // CAPACITANCE CPERSQDIST
    double edge_cap_pf_per_um;     // EDGECAPACITANCE, per edge
    int line;                      // line of the LAYER statement
};

struct CutLayer {
    std::string name;
    std::optional<double> ohm_per_cut;    // RESISTANCE, absent on licon
    int line;                             // line of the LAYER statement
};

struct ViaStack {
    std::vector<std::string> cuts;    // bottom to top
    double ohm;                       // sum of one cut per cut layer
};

struct WireRc {
    double ohm_per_um;
    double ff_per_um;
};

// Factors of the UNITS block as written. Values are still read in pF and ohm, because the
// factors only set the database precision.
struct LefUnits {
    double picofarads;
    double ohms;
};

class TechLef {
public:
    static TechLef read(const std::filesystem::path& path);
    static TechLef parse(std::string_view text, std::string_view source);

    const std::string& source() const { return source_; }
    const LefUnits& units() const { return units_; }
    const std::vector<RoutingLayer>& routing_layers() const { return routing_layers_; }
    const RoutingLayer& layer(std::string_view name) const;
    const std::vector<CutLayer>& cut_layers() const { return cut_layers_; }
    WireRc wire(std::string_view layer, double width_um) const;
    WireRc wire_at_min_width(std::string_view layer) const;

    // The cuts from the cells' pin layer up to a wire on wire_layer, one per cut layer
    // between them in file order.
    ViaStack via_stack(std::string_view pin_layer, std::string_view wire_layer) const;

private:
    std::string source_;
    LefUnits units_{};
    std::vector<RoutingLayer> routing_layers_;
    std::vector<CutLayer> cut_layers_;
    std::vector<std::string> layer_order_;    // every layer, as in the file
};

// REFERENCE COMPARISON
struct LayerRc {
    std::string layer;
    double ohm_per_um;
    double ff_per_um;
};

struct LayerRcComparison {
    std::string layer;       // worst layer
    std::string quantity;    // "R" or "C"
    double relative_error;   // abs(ours / reference - 1)
    bool passed;             // relative_error <= limit
};

// Every layer must appear exactly once in both sets. The first layer in `ours` order wins a tie.
LayerRcComparison compare_layer_rc(const std::vector<LayerRc>& ours,
                                   const std::vector<LayerRc>& reference, double limit);

}  // namespace wirco::tech
