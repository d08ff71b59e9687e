#include <algorithm>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "cli/project.h"
#include "common/error.h"
#include "common/text.h"
#include "readback/cut_verilog.h"
#include "readback/net_check.h"
#include "readback/ring_spef.h"
#include "readback/spef_reader.h"
#include "readback/sta_report.h"
#include "writers/cut.h"
#include "writers/omitted.h"

namespace wirco::cli {

namespace fs = std::filesystem;

namespace {

constexpr double net_limit = 0.001;  // 0.1 % on every net
const std::vector<int> all_types = {1, 2, 3, 4};

fs::path existing(const fs::path& path, const char* what)
{
    if (!fs::is_regular_file(path))
        fail("{} is missing, so the {} cannot be read back", path.string(), what);
    return path;
}

}  // namespace

int run_spef_check(const Paths& paths, const fs::path& written, const fs::path& work_given)
{
    const fs::path work = bench_folder(paths, work_given, written);

    // INPUTS
    const calib::CalibratedPoint point = written_point(written);
    const tech::TechLef lef = tech::TechLef::read(paths.lef);
    const spice::CellLibrary library = extracted_cells(paths);
    fmt::print("calibrated point C_si {:.6f} R_si {:.6f} x nominal, from {}\n", point.c_si, point.r_si,
               (written / "calibration.json").string());

    const std::vector<writers::OmittedType> omitted = writers::read_omitted_types(paths.omitted_types());

    std::vector<readback::WrittenNet> written_nets;
    std::vector<readback::ExpectedNet> expected_nets;
    for (int type : all_types) {
        const spice::Oscillator oscillator = read_oscillator(paths, lef, type);
        const writers::CutRing ring = writers::cut_ring(oscillator, library);

        // OMITTED TYPES
        if (const writers::OmittedType* entry = writers::find_omitted(omitted, type)) {
            const fs::path omitted_spef = written / "spef" / (ring.module + ".spef");
            for (const fs::path& path : {omitted_spef, written / "sta" / (ring.module + ".v")})
                if (fs::exists(path))
                    fail("{} is written, though {} leaves {} out", path.string(), paths.omitted_types().string(),
                         ring.module);
            fmt::print("{} is left out of the written models: {}\n", ring.module, entry->reason);
            continue;
        }

        // EXPECTED
        // Both via stacks of a net stay at the LEF's cut resistance, whatever R_si.
        for (const writers::CutNet& net : ring.nets) {
            const tech::WireRc rc = lef.wire(net.wire.layer, net.wire.width_um);
            const double stacks_ohm = 2 * lef.via_stack(paths.kit.pin_layer, net.wire.layer).ohm;
            expected_nets.push_back({ring.module, net.name, rc.ohm_per_um * net.wire.length_um * point.r_si + stacks_ohm,
                                     rc.ff_per_um * net.wire.length_um * point.c_si});
        }

        // SPEF AND VERILOG
        const fs::path spef_path = written / "spef" / (ring.module + ".spef");
        const readback::SpefFile spef = readback::read_ring_spef(spef_path, ring);
        const fs::path verilog_path = existing(written / "sta" / (ring.module + ".v"), "cut Verilog");
        readback::require_cut_ring(readback::parse_cut_verilog(read_text(verilog_path), verilog_path.string()), ring,
                                   paths.case_netlist(type).string());
        // read_ring_spef holds the SPEF to the ring's nets, so every net has its expected values.
        const auto expected_of = [&](const readback::SpefNet& net) -> const readback::ExpectedNet& {
            return *std::ranges::find_if(
                expected_nets, [&](const auto& entry) { return entry.design == ring.module && entry.net == net.name; });
        };
        for (const readback::SpefNet& net : spef.nets) {
            const readback::ExpectedNet& expected = expected_of(net);
            readback::require_units_agree(spef, net, expected.ohm, expected.ff);
        }

        // OPENSTA
        const fs::path folder = work / ring.module;
        const std::string output = run_tcl_tool("sta", paths.root / "sta/spef_nets.tcl", folder,
                                                {{"WIRCO_LIBERTY", paths.kit.liberty.string()},
                                                 {"WIRCO_VERILOG", verilog_path.string()},
                                                 {"WIRCO_TOP", ring.module},
                                                 {"WIRCO_SPEF", spef_path.string()}});
        const std::map<std::string, readback::CapacitanceRange> wire_ff =
            readback::parse_net_report(output, (folder / "worker.log").string());

        // Each net is judged at the end of OpenSTA's range that lies farther from the expected value.
        for (const readback::SpefNet& net : spef.nets) {
            const auto reported = wire_ff.find(net.name);
            if (reported == wire_ff.end())
                fail("{}: OpenSTA reports no net {} of {}", (folder / "worker.log").string(), net.name,
                     spef_path.string());
            written_nets.push_back({ring.module, net.name, net.res_sum_ohm,
                                    readback::farther_end(reported->second, expected_of(net).ff), net.declared_ff,
                                    net.cap_sum_ff});
        }
        for (const auto& [name, range] : wire_ff) {
            const bool in_spef = std::ranges::any_of(spef.nets, [&](const auto& net) { return net.name == name; });
            if (!in_spef && (range.min_ff != 0.0 || range.max_ff != 0.0))
                fail("{}: OpenSTA gives net {} of {} a wire capacitance of {} to {} fF, and the SPEF has no such net",
                     (folder / "worker.log").string(), name, ring.module, range.min_ff, range.max_ff);
        }
    }

    // FIGURES
    const readback::NetComparison worst = readback::compare_nets(written_nets, expected_nets, net_limit);
    fmt::print("{:<11} {:<9} {:>14} {:>14} {:>9} {:>14} {:>14} {:>9} {:>14} {:>9}\n", "design", "net", "R ohm",
               "expected ohm", "R error", "C fF (sta)", "expected fF", "C error", "*D_NET fF", "vs *CAP");
    for (const readback::WrittenNet& net : written_nets) {
        const auto& expected = *std::ranges::find_if(
            expected_nets, [&](const auto& entry) { return entry.design == net.design && entry.net == net.net; });
        fmt::print("{:<11} {:<9} {:>14.6f} {:>14.6f} {:>8.5f}% {:>14.6f} {:>14.6f} {:>8.5f}% {:>14.6f} {:>8.5f}%\n",
                   net.design, net.net, net.ohm, expected.ohm, (net.ohm / expected.ohm - 1) * 100, net.ff, expected.ff,
                   (net.ff / expected.ff - 1) * 100, net.declared_ff, (net.declared_ff / net.cap_sum_ff - 1) * 100);
    }
    fmt::print("worst net {} of {}, {} off by {:.3e} % (limit {} %)\n", worst.net, worst.design, worst.quantity,
               worst.relative_error * 100, net_limit * 100);
    fmt::print("worst_pct = {:.6f}\n", worst.relative_error * 100);
    return 0;
}

}  // namespace wirco::cli
