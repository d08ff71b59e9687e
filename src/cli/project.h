#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "calib/calibrated.h"
#include "calib/corners.h"
#include "kit/descriptor.h"
#include "spice/engine.h"
#include "spice/oscillator.h"
#include "tech/lef.h"

namespace wirco::cli {

// A project root holds this file, and wirco finds the root by looking for it.
inline constexpr const char* root_marker = "decks/engine.sp";

// The root given (relative to the current folder), else the nearest folder at or above current that holds the
// marker. Fails when the given folder holds no marker or when no folder does.
std::filesystem::path project_root(const std::optional<std::string>& given, const std::filesystem::path& current);

// path relative to folder ("." for the folder itself), compared as written, or nothing when path lies outside
std::optional<std::filesystem::path> path_within(const std::filesystem::path& path,
                                                 const std::filesystem::path& folder);

// Every relative path option is taken relative to the project root, whatever the current folder.
struct Paths {
    std::filesystem::path root;
    std::filesystem::path kit_file = "kits/sky130hd.toml";
    std::filesystem::path lef;     // default: the kit's tech LEF
    std::filesystem::path models;  // default: the kit's model library
    std::filesystem::path corners = "corners/sky130hd.toml";
    std::filesystem::path out_folder;  // default: build/wirco under the root
    std::filesystem::path read_cache;  // a run cache that the engine reads and never writes, when given
    kit::Kit kit;                      // read by fill_defaults

    const std::filesystem::path& out() const { return out_folder; }
    const std::string& layer() const;  // the measured layer, met1
    std::filesystem::path netlist(int type) const;
    std::filesystem::path case_netlist(int type) const;  // tests/cases/<kit>/<layer>/rosc_type<N>.sp
    std::filesystem::path omitted_types() const { return root / "signoff/omitted_types"; }
    std::filesystem::path resolve(const std::filesystem::path& given) const;
    // Reads the kit, fills the defaults from it, and fails on a LEF or model library that is not a file, or an
    // output folder that is one
    void fill_defaults();
};

// Types I to IV, each a case netlist tests/cases/sky130hd/met1/rosc_type<N>.sp. option names the list in messages.
std::vector<int> parse_types(const std::string& list, const std::string& option);

// The kit cells as signoff extract wrote them under build/extracted
std::vector<std::filesystem::path> extracted_cell_files(const Paths& paths);
spice::CellLibrary extracted_cells(const Paths& paths);

// The engine's models, section, supply and temperature, from the kit, and the folders that name its included
// files in the cache key: the output folder, the root and $PDK_ROOT
spice::EngineSettings kit_engine_settings(const Paths& paths);

// An oscillator of the measured layer, read with the kit's pin layer
spice::Oscillator read_oscillator(const Paths& paths, const tech::TechLef& lef, int type);

// A bench's own folder: the one given, else $SIGNOFF_DIR taken relative to the root. It may neither hold nor lie within the folder of
// written models that the bench reads, because its runs empty their folders first.
std::filesystem::path bench_folder(const Paths& paths, const std::filesystem::path& given,
                                   const std::filesystem::path& written);

// The point of the written folder's calibration.json, which must raise no flag, because a flagged calibration
// writes no models.
calib::CalibratedPoint written_point(const std::filesystem::path& written);

// The paths of a bench that runs oscillators in work and reads the run cache of written, the main job's folder,
// unless --read-cache names another (main checks that it is a folder). The bench prints which cache it reads, or
// that written holds none.
Paths bench_paths(const Paths& paths, const std::filesystem::path& written, const std::filesystem::path& work);

// Runs program (openroad or sta) on a Tcl script in folder, which it empties first, with the variables set,
// and returns what the tool printed. A tool missing from PATH or ending non-zero fails, naming its log.
std::string run_tcl_tool(const std::string& program, const std::filesystem::path& script,
                         const std::filesystem::path& folder, const std::map<std::string, std::string>& variables);

// The time now, for a SPEF's *DATE
std::string utc_now();


// Everything a command needs to run oscillators: the LEF, the netlists and the engine.
class Project {
public:
    // The engine runs in out/runs/<run_name>.
    Project(Paths paths, const std::vector<int>& types, std::string run_name = "main");

    const Paths& paths() const { return paths_; }
    const std::vector<int>& types() const { return types_; }
    const tech::TechLef& lef() const { return lef_; }
    const spice::CellLibrary& library() const { return library_; }
    const spice::StageModels& stage_models() const { return stage_models_; }
    const spice::Oscillator& oscillator(int type) const;
    spice::Engine& engine();
    spice::Engine& select(int type);

private:
    Paths paths_;
    std::vector<int> types_;
    std::string run_name_;
    tech::TechLef lef_;
    spice::CellLibrary library_;
    spice::StageModels stage_models_;
    std::vector<spice::Oscillator> oscillators_;
    std::unique_ptr<spice::Engine> engine_;
};

// SUBCOMMANDS
// A bench's written is the main job's folder (main gives the output folder when --written is absent), and its
// work is the folder given by --work, empty for $SIGNOFF_DIR (bench_folder).
int run_kit(const Paths& paths, bool cells_only);
int run_netlists(const Paths& paths, const std::vector<int>& types);
int run_sweep(const Paths& paths, const std::vector<int>& types, int workers);
int run_surface(const Paths& paths, const std::filesystem::path& written, const std::filesystem::path& work,
                const std::vector<int>& types, int workers);
int run_period_check(const Paths& paths, int type, const std::filesystem::path& log);

// Removes a calibration and everything written from it (models, findings, histograms), so that an output
// folder never holds the results of two runs
void remove_calibration(const Paths& paths);

// --scribe-c and --scribe-r as given, each absent when not given
struct ScribeOptions {
    std::optional<std::string> c_text;
    std::optional<std::string> r_text;
};

int run_calibrate(const Paths& paths, const std::filesystem::path& measured,
                  const std::optional<std::filesystem::path>& samples, const std::optional<std::string>& point,
                  const ScribeOptions& scribe, int workers);
int run_standin_nominal(const Paths& paths, int workers);
int run_standin(const Paths& paths, int workers);
int run_study(const Paths& paths, const std::filesystem::path& standins, const std::filesystem::path& output,
              int workers);
int run_standin_replay(const Paths& paths, const std::filesystem::path& standins, int workers);
int run_recovery(const Paths& paths, const std::filesystem::path& standins, const std::filesystem::path& written,
                 const std::filesystem::path& work, int workers);
int run_layer_rc_check(const Paths& paths, const std::filesystem::path& written, const std::filesystem::path& work);
int run_spef_check(const Paths& paths, const std::filesystem::path& written, const std::filesystem::path& work);
int run_direct_check(const Paths& paths, const std::filesystem::path& written, const std::filesystem::path& work,
                     const std::vector<int>& types, int workers);
int run_sta_check(const Paths& paths, const std::filesystem::path& written, const std::filesystem::path& work,
                  const std::vector<int>& types, int workers);

}  // namespace wirco::cli
