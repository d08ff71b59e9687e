#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "calib/calibrated.h"
#include "cli/project.h"
#include "common/error.h"
#include "common/text.h"
#include "tech/lef.h"
#include "tech/openroad_report.h"

namespace wirco::cli {

namespace fs = std::filesystem;

namespace {

constexpr double layer_rc_limit = 0.001;  // 0.1 % on every routing layer and quantity
constexpr double per_kilo = 1000.0;       // ohm to kohm, fF to pF

std::vector<tech::LayerRc> scaled_layer_rc(const tech::TechLef& lef, const calib::CalibratedPoint& point)
{
    std::vector<tech::LayerRc> result;
    for (const tech::RoutingLayer& layer : lef.routing_layers()) {
        const tech::WireRc wire = lef.wire_at_min_width(layer.name);
        result.push_back({layer.name, wire.ohm_per_um * point.r_si, wire.ff_per_um * point.c_si});
    }
    return result;
}

const tech::LayerRc& layer_of(const std::vector<tech::LayerRc>& set, const std::string& name)
{
    for (const tech::LayerRc& entry : set)
        if (entry.layer == name)
            return entry;
    fail("layer {} is missing", name);
}

}  // namespace

int run_layer_rc_check(const Paths& paths, const fs::path& written, const fs::path& work)
{
    // WRITTEN FILES
    const fs::path run_folder = bench_folder(paths, work, written) / "layer_rc_check";

    const calib::CalibratedPoint point = written_point(written);

    const fs::path script = written / "layer_rc.tcl";
    const tech::TechLef lef = tech::TechLef::read(paths.lef);
    std::vector<std::string> layers;
    for (const tech::RoutingLayer& layer : lef.routing_layers())
        layers.push_back(layer.name);
    tech::read_layer_rc_file(script, lef);

    // OPENROAD
    fmt::print("reading {} back with OpenROAD in {}\n", script.string(), run_folder.string());
    const std::string output = run_tcl_tool("openroad", paths.root / "sta/layer_rc_written.tcl", run_folder,
                                            {{"WIRCO_TECH_LEF", paths.lef.string()},
                                             {"WIRCO_LIBERTY", paths.kit.liberty.string()},
                                             {"WIRCO_LAYER_RC", fs::absolute(script).string()}});

    // COMPARISON
    const fs::path log = run_folder / "worker.log";
    const std::vector<tech::LayerRc> report = tech::parse_layer_rc_report(output, log.string());
    tech::require_layers(report, layers, "OpenROAD's report in " + log.string());
    const std::vector<tech::LayerRc> expected = scaled_layer_rc(lef, point);
    const tech::LayerRcComparison worst = tech::compare_layer_rc(report, expected, layer_rc_limit);

    // FIGURES
    fmt::print("layer RC at C_si {:.6f} R_si {:.6f} x nominal, OpenROAD against the LEF reader of {}\n", point.c_si,
               point.r_si, paths.lef.string());
    for (const std::string& name : layers) {
        const tech::LayerRc& read_back = layer_of(report, name);
        const tech::LayerRc& scaled = layer_of(expected, name);
        fmt::print("{:<6} R {:.8e} kohm/um, expected {:.8e} kohm/um   C {:.8e} pF/um, expected {:.8e} pF/um\n",
                   name, read_back.ohm_per_um / per_kilo, scaled.ohm_per_um / per_kilo, read_back.ff_per_um / per_kilo,
                   scaled.ff_per_um / per_kilo);
    }
    fmt::print("worst: layer {} {}, {:.3e} % off, {} the {:.1f} % limit\n", worst.layer, worst.quantity,
               worst.relative_error * 100, worst.passed ? "within" : "over", layer_rc_limit * 100);
    fmt::print("worst_pct = {:.6f}\n", worst.relative_error * 100);
    return 0;
}

}  // namespace wirco::cli
