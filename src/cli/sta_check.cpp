#include <algorithm>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "calib/periods.h"
#include "calib/units.h"
#include "cli/jobs.h"
#include "cli/project.h"
#include "common/error.h"
#include "common/text.h"
#include "readback/cut_verilog.h"
#include "readback/liberty_arcs.h"
#include "readback/ring_report.h"
#include "readback/ring_spef.h"
#include "writers/cut.h"
#include "writers/omitted.h"
#include "writers/spef.h"
#include "writers/verilog.h"

namespace wirco::cli {

namespace fs = std::filesystem;

namespace {

// One stage of the cut ring: the arc from the pin on the ring to the cell's output
struct StageArc {
    std::string instance;
    std::string cell;
    std::string from_pin;
    std::string to_pin;
};

std::vector<StageArc> stage_arcs(const writers::CutRing& ring)
{
    const auto cell_of = [&](const std::string& instance) -> const writers::CutInstance& {
        const auto found =
            std::ranges::find_if(ring.instances, [&](const auto& entry) { return entry.name == instance; });
        if (found == ring.instances.end())
            fail("{} has no instance {}", ring.module, instance);
        return *found;
    };

    std::string input_pin;
    for (const writers::CutInstance& instance : ring.instances)
        for (const auto& [pin, net] : instance.pins)
            if (net == writers::ring_in_port)
                input_pin = instance.name + "/" + pin;

    std::vector<StageArc> arcs;
    for (const writers::CutNet& net : ring.nets) {
        const std::string& instance = net.driver.instance;
        const auto slash = input_pin.find('/');
        if (input_pin.empty() || input_pin.substr(0, slash) != instance)
            fail("{}: the ring does not reach {} through its input", ring.module, instance);
        arcs.push_back({instance, cell_of(instance).cell, input_pin.substr(slash + 1), net.driver.pin});
        if (!net.to_port)
            input_pin = net.load.instance + "/" + net.load.pin;
    }
    return arcs;
}

std::string verdict_text(readback::AxisVerdict verdict)
{
    if (verdict == readback::AxisVerdict::inside)
        return "inside";
    return std::string(readback::verdict_name(verdict)) + " the table's index range, extrapolated";
}

// Every lookup of every stage arc, printed beside the index range of the table it read. Adds the lookups to
// looked_up and returns how many lie outside their table. tables_of keeps the tables read so far.
int print_stage_arcs(const std::string& module, const std::vector<StageArc>& arcs,
                     const readback::RingReport& report, const std::string& liberty, const fs::path& liberty_path,
                     const fs::path& log, std::map<std::string, std::vector<readback::ArcTable>>& tables_of,
                     int& looked_up)
{
    if (report.arcs.size() != arcs.size())
        fail("{}: OpenSTA reports {} stage arcs of {}, and the ring has {}", log.string(), report.arcs.size(), module,
             arcs.size());

    int extrapolated = 0;
    for (std::size_t index = 0; index < arcs.size(); ++index) {
        const StageArc& arc = arcs[index];
        const readback::StageArcReport& printed = report.arcs[index];
        if (printed.from_pin != arc.instance + "/" + arc.from_pin || printed.to_pin != arc.instance + "/" + arc.to_pin)
            fail("{}:{}: report_dcalc of {} to {}, where {}/{} was expected", log.string(), printed.first_line,
                 printed.from_pin, printed.to_pin, arc.instance, arc.from_pin);

        const std::string where = fmt::format("{} (line {} on)", log.string(), printed.first_line);
        const std::vector<readback::DcalcLookup> lookups = readback::parse_dcalc_report(printed.text, where);
        if (lookups.empty())
            fail("{}:{}: the report_dcalc of {} holds no table lookup", log.string(), printed.first_line,
                 printed.from_pin);

        for (const readback::DcalcLookup& lookup : lookups) {
            if (lookup.cell != arc.cell)
                fail("{}: OpenSTA timed {} as a {}, and the ring has a {} there", where, arc.instance, lookup.cell,
                     arc.cell);

            // The ranges are those of the cell that OpenSTA used. Four stages share one cell, so each arc's tables
            // are read from the 12.8 MB Liberty once.
            const std::string key = lookup.cell + " " + arc.from_pin + " " + arc.to_pin;
            if (!tables_of.contains(key))
                tables_of[key] =
                    readback::liberty_arc_tables(liberty, liberty_path.string(), lookup.cell, arc.from_pin, arc.to_pin);
            const readback::ArcTable& table = readback::table_of(tables_of.at(key), lookup);
            const readback::AxisVerdict slew = readback::axis_verdict(lookup.input_slew, table.slew);
            const readback::AxisVerdict load = readback::axis_verdict(lookup.load, table.load);
            if (slew != readback::AxisVerdict::inside || load != readback::AxisVerdict::inside)
                ++extrapolated;
            ++looked_up;
            fmt::print("{:<11} {:<3} {} {} -> {} {} {:<16} slew {:8.3f} ps in {:.3f} to {:.3f} ({}), load {:7.3f} fF "
                       "in {:.3f} to {:.3f} ({})\n",
                       module, arc.instance, lookup.from_pin, lookup.input_rising ? "^" : "v", lookup.to_pin,
                       lookup.output_rising ? "^" : "v", table.name, lookup.input_slew * 1e3, table.slew.first * 1e3,
                       table.slew.last * 1e3, verdict_text(slew), lookup.load * 1e3, table.load.first * 1e3,
                       table.load.last * 1e3, verdict_text(load));
        }
    }
    return extrapolated;
}

// The written SPEF and Verilog of a type, each read and held to the ring before any tool runs
readback::SpefFile read_written_ring(const Paths& paths, const fs::path& written, const writers::CutRing& ring,
                                     int type)
{
    const fs::path spef = written / "spef" / (ring.module + ".spef");
    const fs::path verilog = written / "sta" / (ring.module + ".v");
    readback::SpefFile file = readback::read_ring_spef(spef, ring);
    if (!fs::is_regular_file(verilog))
        fail("{} is missing, so the ring path of {} cannot be timed", verilog.string(), ring.module);
    readback::require_cut_ring(readback::parse_cut_verilog(read_text(verilog), verilog.string()), ring,
                               paths.case_netlist(type).string());
    return file;
}

// Only the ring's input ports drive nets without parasitics, because every stage net is a wire of the SPEF.
void require_annotated(const readback::RingReport& report, const writers::CutRing& ring, const fs::path& spef,
                       const fs::path& log)
{
    for (const std::string& driver : report.unannotated)
        if (driver != writers::enable_port && driver != writers::ring_in_port)
            fail("{}: OpenSTA finds no parasitics on the net that {} drives, so {} does not annotate every net of {}",
                 log.string(), driver, spef.string(), ring.module);
    for (const std::string& driver : report.partially_annotated)
        fail("{}: OpenSTA finds the net that {} drives only partly annotated by {}", log.string(), driver,
             spef.string());
}

}  // namespace

int run_sta_check(const Paths& paths, const fs::path& written, const fs::path& work_given,
                  const std::vector<int>& types, int workers)
{
    const fs::path work = bench_folder(paths, work_given, written);

    // INPUTS
    const calib::CalibratedPoint point = written_point(written);
    const std::vector<writers::OmittedType> omitted = writers::read_omitted_types(paths.omitted_types());
    const fs::path liberty_path = paths.kit.liberty;
    const std::string liberty = read_text(liberty_path);
    const readback::LibertyUnits units = readback::liberty_units(liberty, liberty_path.string());
    // OpenSTA reports in ns and pF, and the index ranges are compared in the Liberty's own units.
    if (units.time != "1ns" || units.capacitance != "1pf")
        fail("{} is in {} and {}, and the bench compares in 1ns and 1pf", liberty_path.string(), units.time,
             units.capacitance);
    fmt::print("calibrated point C_si {:.6f} R_si {:.6f} x nominal, from {}\n", point.c_si, point.r_si,
               (written / "calibration.json").string());
    fmt::print("Liberty {} in {} and {}\n", liberty_path.string(), units.time, units.capacitance);

    // REFERENCE PERIODS
    // The engine runs in the bench's own folder, and finds the calibrated point in the main job's cache.
    Project project(bench_paths(paths, written, work / "engine"), types, "sta");

    // WRITTEN SPEF AND VERILOG
    // Read before the engine runs, as spef-check reads them. An omitted type's scratch files are read when made.
    std::map<int, writers::CutRing> rings;
    std::map<int, readback::SpefFile> spefs;
    for (int type : types) {
        const writers::CutRing& ring =
            rings.emplace(type, writers::cut_ring(project.oscillator(type), project.library())).first->second;
        if (!writers::find_omitted(omitted, type))
            spefs.emplace(type, read_written_ring(paths, written, ring, type));
    }

    std::vector<JobGroup> groups;
    for (int type : types)
        groups.push_back({type, {{"calibrated", point.c_si, point.r_si}}});
    std::map<int, double> period_ps;
    for (const PointRun& entry : run_job_groups(project, groups, workers)) {
        print_run(entry);
        period_ps[entry.type] = entry.run.period_s * 1e12;
    }

    // RING PATHS
    std::vector<double> errors_pct;
    int extrapolated = 0;
    int looked_up = 0;
    std::map<std::string, std::vector<readback::ArcTable>> tables_of;
    for (int type : types) {
        const spice::Oscillator& oscillator = project.oscillator(type);
        const writers::CutRing& ring = rings.at(type);
        const std::vector<StageArc> arcs = stage_arcs(ring);
        const fs::path folder = work / ring.module;

        // An omitted type is timed from a SPEF of its own, because the written models leave it out.
        fs::path spef = written / "spef" / (ring.module + ".spef");
        fs::path verilog = written / "sta" / (ring.module + ".v");
        if (const writers::OmittedType* entry = writers::find_omitted(omitted, type)) {
            fmt::print("{} is left out of the written models ({}), so it is timed from a scratch SPEF\n", ring.module,
                       entry->reason);
            spef = folder / "scratch" / (ring.module + ".spef");
            verilog = folder / "scratch" / (ring.module + ".v");
            const writers::SpefHeader header{
                utc_now(), "1",
                {fmt::format("Scratch copy for the sta bench at C_si {:.6f} and R_si {:.6f}", point.c_si, point.r_si)}};
            write_text(spef, writers::spef_text(oscillator, project.library(), point.c_si, point.r_si, header));
            write_text(verilog, writers::cut_verilog(oscillator, project.library()));
            spefs.emplace(type, readback::read_ring_spef(spef, ring));
        }

        // The NAND's ring pin closes the ring, so ring_out carries its capacitance.
        const StageArc& first = arcs.front();
        const readback::PinCapacitance load =
            readback::liberty_pin_capacitance(liberty, liberty_path.string(), first.cell, first.from_pin);

        std::string stage_pins;
        for (const StageArc& arc : arcs)
            stage_pins += fmt::format("{0}/{1} {0}/{2} ", arc.instance, arc.from_pin, arc.to_pin);
        const fs::path sta_folder = folder / "sta";
        const std::string output =
            run_tcl_tool("sta", paths.root / "sta/sta_ring.tcl", sta_folder,
                         {{"WIRCO_LIBERTY", liberty_path.string()},
                          {"WIRCO_VERILOG", fs::absolute(verilog).string()},
                          {"WIRCO_TOP", ring.module},
                          {"WIRCO_SPEF", fs::absolute(spef).string()},
                          {"WIRCO_STAGE_ARCS", stage_pins},
                          {"WIRCO_RING_LOAD", fmt::format("{:.10g} {:.10g}", load.rise, load.fall)},
                          {"WIRCO_RING_IN_SLEWS_PS", ""}});
        const fs::path log = sta_folder / "worker.log";
        const readback::RingReport report = readback::parse_ring_report(output, log.string());
        if (report.slew_passes == 0)
            fail("{}: the ring_in slews were fixed and not iterated to those at ring_out", log.string());
        if (report.delay_calculator != "dmp_ceff_elmore")
            fail("{}: OpenSTA used delay calculator {}, not dmp_ceff_elmore", log.string(), report.delay_calculator);
        require_annotated(report, ring, spef, log);

        // FIGURES OF THE TYPE
        fmt::print("{} ring_out load rise {:.4f} fF fall {:.4f} fF; ring_in slew rise {:.3f} ps fall {:.3f} ps after "
                   "{} passes\n",
                   ring.module, report.load_rise_ff, report.load_fall_ff, report.slew_rise_ps, report.slew_fall_ps,
                   report.slew_passes);
        fmt::print("{} traversal rise {:.3f} ps fall {:.3f} ps, ring path {:.3f} ps against half the engine's period "
                   "{:.3f} ps: {:+.3f} %\n",
                   ring.module, report.traversal_rise_ps, report.traversal_fall_ps, report.ring_path_ps(),
                   period_ps.at(type) / 2, (report.ring_path_ps() / (period_ps.at(type) / 2) - 1) * 100);
        const double ratio = report.ring_path_ps() / (period_ps.at(type) / 2);
        if (readback::beyond_unit_factor(ratio))
            fail("{}: the ring path is {:.4g} times half the engine's period, so the SPEF's unit lines disagree with "
                 "its values or with the ring ({})",
                 ring.module, ratio, readback::unit_lines(spefs.at(type)));
        extrapolated += print_stage_arcs(ring.module, arcs, report, liberty, liberty_path, log, tables_of, looked_up);
        errors_pct.push_back(readback::ring_path_error_pct(report.ring_path_ps(), period_ps.at(type)));
    }

    fmt::print("{} of the {} stage-arc lookups lie outside their Liberty table's index range{}\n", extrapolated,
               looked_up, extrapolated == 0 ? "" : ", so OpenSTA extrapolated them");
    for (std::size_t index = 0; index < types.size(); ++index)
        fmt::print("type{}_pct = {:.6f}\n", types[index], errors_pct[index]);
    return 0;
}

}  // namespace wirco::cli
