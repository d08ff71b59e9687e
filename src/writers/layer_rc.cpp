#include "writers/layer_rc.h"

#include <cmath>

#include <fmt/format.h>

#include "common/error.h"

namespace wirco::writers {

std::string layer_rc_tcl(const tech::TechLef& lef, double c_scale, double r_scale,
                         const std::vector<std::string>& provenance)
{
    if (!std::isfinite(c_scale) || !std::isfinite(r_scale) || !(c_scale > 0) || !(r_scale > 0))
        fail("layer RC: the scale factors C {} and R {} must be finite and positive", c_scale, r_scale);
    if (lef.routing_layers().empty())
        fail("{} holds no routing layer", lef.source());

    std::string text;
    text += "# Minimum-width values of every routing layer, scaled by the one point measured on met1\n";
    text += fmt::format("# (C_si {:.6f}, R_si {:.6f} x nominal). set_layer_rc holds one value a layer, so wider "
                        "wires\n# and the other layers take the met1 factors at minimum width.\n",
                        c_scale, r_scale);
    text += "# Read a Liberty in kohm and pF before this file is sourced, because set_layer_rc takes its\n"
            "# values in the units of the first Liberty read.\n";
    text += "# -resistance in kohm/um, -capacitance in pF/um.\n";
    for (const std::string& line : provenance) {
        if (line.find('\n') != std::string::npos)
            fail("layer RC: the comment line '{}' holds a line break", line);
        text += "# " + line + "\n";
    }

    for (const tech::RoutingLayer& layer : lef.routing_layers()) {
        const tech::WireRc wire = lef.wire_at_min_width(layer.name);
        const double kohm_per_um = wire.ohm_per_um * r_scale / 1000.0;
        const double pf_per_um = wire.ff_per_um * c_scale / 1000.0;
        text += fmt::format("set_layer_rc -layer {} -resistance {:.17g} -capacitance {:.17g}\n", layer.name,
                            kohm_per_um, pf_per_um);
    }
    return text;
}

}  // namespace wirco::writers
