#include "cli/project.h"

#include <algorithm>
#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <ctime>
#include <limits>

#include <unistd.h>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "calib/periods.h"
#include "calib/table.h"
#include "common/error.h"
#include "common/text.h"
#include "common/tool_log.h"
#include "spice/pool.h"

namespace wirco::cli {

namespace {

// Without the trailing separator that lexically_normal leaves on "dir/."
std::filesystem::path normal(const std::filesystem::path& path)
{
    std::filesystem::path result = path.lexically_normal();
    if (!result.has_filename() && result != result.root_path())
        result = result.parent_path();
    return result;
}

}  // namespace

std::filesystem::path project_root(const std::optional<std::string>& given, const std::filesystem::path& current)
{
    if (given) {
        if (given->empty())
            fail("--root is given an empty path");
        const std::filesystem::path root = normal(std::filesystem::absolute(*given));
        if (!std::filesystem::is_directory(root))
            fail("--root {} is not a folder", root.string());
        if (!std::filesystem::is_regular_file(root / root_marker))
            fail("--root {} holds no {}, so it is not a project root", root.string(), root_marker);
        return root;
    }

    const std::filesystem::path start = normal(std::filesystem::absolute(current));
    for (std::filesystem::path folder = start;; folder = folder.parent_path()) {
        if (std::filesystem::is_regular_file(folder / root_marker))
            return folder;
        if (folder == folder.parent_path())
            break;
    }
    fail("no folder at or above {} holds {}, so --root must name the project root", start.string(), root_marker);
}

std::optional<std::filesystem::path> path_within(const std::filesystem::path& path,
                                                 const std::filesystem::path& folder)
{
    if (folder.empty())
        return std::nullopt;
    const std::filesystem::path relative = path.lexically_relative(folder);
    if (relative.empty() || *relative.begin() == "..")
        return std::nullopt;
    return relative;
}

std::filesystem::path Paths::resolve(const std::filesystem::path& given) const
{
    return normal(given.is_relative() ? root / given : given);
}

const std::string& Paths::layer() const
{
    if (kit.layers.empty())
        fail("the kit is not read yet, so it names no measured layer");
    return kit.layers.front().name;
}

std::filesystem::path Paths::netlist(int type) const
{
    return out() / "netlists" / fmt::format("rosc_type{}.sp", type);
}

std::filesystem::path Paths::case_netlist(int type) const
{
    return root / "tests/cases" / kit.name / layer() / fmt::format("rosc_type{}.sp", type);
}

void Paths::fill_defaults()
{
    // Absolute paths, so that a worker started with them builds the very same deck.
    if (root.empty() || root.is_relative())
        fail("the project root must be found before the defaults are filled");
    kit_file = resolve(kit_file);
    kit = kit::Kit::read(kit_file);
    if (kit.layers.size() != 1)
        fail("{} names {} measured layers, and this release calibrates one", kit_file.string(), kit.layers.size());
    if (lef.empty())
        lef = kit.tech_lef;
    if (models.empty())
        models = kit.models;
    if (out_folder.empty())
        out_folder = "build/wirco";
    lef = resolve(lef);
    models = resolve(models);
    corners = resolve(corners);
    out_folder = resolve(out_folder);

    if (!std::filesystem::is_regular_file(lef))
        fail("--lef {} is not a file", lef.string());
    if (!std::filesystem::is_regular_file(models))
        fail("--models {} is not a file", models.string());
    if (std::filesystem::exists(out_folder) && !std::filesystem::is_directory(out_folder))
        fail("--out {} is a file, and it must name a folder", out_folder.string());
}

std::vector<int> parse_types(const std::string& list, const std::string& option)
{
    if (list.empty())
        fail("{} names no oscillator type", option);

    std::vector<int> types;
    const std::vector<std::string_view> items = calib::split_fields(list, false);
    for (std::size_t position = 0; position < items.size(); ++position) {
        const std::string item(items[position]);
        if (item.empty())
            fail("{} '{}': item {} is empty, and types are given as I,II,III,IV", option, list, position + 1);
        const auto type = calib::parse_type_numeral(item);
        if (!type)
            fail("{} '{}': '{}' is not an oscillator type (I to IV)", option, list, item);
        if (std::find(types.begin(), types.end(), *type) != types.end())
            fail("{} '{}': oscillator type {} is named twice", option, list, item);
        types.push_back(*type);
    }
    return types;
}

std::vector<std::filesystem::path> extracted_cell_files(const Paths& paths)
{
    std::vector<std::filesystem::path> files;
    for (const std::string& cell : paths.kit.cells())
        files.push_back(paths.root / "build/extracted" / (cell + ".spice"));
    return files;
}

spice::EngineSettings kit_engine_settings(const Paths& paths)
{
    spice::EngineSettings settings;
    settings.models = paths.models;
    settings.section = paths.kit.typical;
    settings.supply_v = paths.kit.supply_v;
    settings.temperature_c = paths.kit.temperature_c;
    settings.meter.threshold_v = paths.kit.supply_v / 2;

    settings.key_folders = {{"out", paths.out()}, {"root", paths.root}};
    if (const char* kit_root = std::getenv("PDK_ROOT"); kit_root != nullptr && *kit_root != '\0')
        settings.key_folders.push_back({"$PDK_ROOT", kit_root});
    return settings;
}

spice::Oscillator read_oscillator(const Paths& paths, const tech::TechLef& lef, int type)
{
    return spice::Oscillator::read(paths.case_netlist(type), lef, paths.kit.pin_layer);
}

spice::CellLibrary extracted_cells(const Paths& paths)
{
    return spice::CellLibrary::read(extracted_cell_files(paths));
}

std::filesystem::path bench_folder(const Paths& paths, const std::filesystem::path& given,
                                   const std::filesystem::path& written)
{
    std::filesystem::path folder = given;
    if (folder.empty()) {
        const char* variable = std::getenv("SIGNOFF_DIR");
        if (variable == nullptr || *variable == '\0')
            fail("the bench needs --work or SIGNOFF_DIR for a folder of its own");
        folder = variable;
    }
    folder = paths.resolve(folder);

    const auto lies_within = [](const std::filesystem::path& path, const std::filesystem::path& outer) {
        return path_within(std::filesystem::weakly_canonical(path), std::filesystem::weakly_canonical(outer))
            .has_value();
    };
    if (lies_within(folder, written) || lies_within(written, folder))
        fail("the bench's folder {} and the written folder {} overlap, and the bench only reads the written one",
             folder.string(), written.string());

    // Made here, so that a folder that cannot be made is named before any tool runs
    std::error_code error;
    std::filesystem::create_directories(folder, error);
    if (error)
        fail("the bench's folder {} cannot be made ({})", folder.string(), error.message());
    if (::access(folder.c_str(), W_OK | X_OK) != 0)
        fail("the bench's folder {} cannot be written ({})", folder.string(), std::strerror(errno));
    return folder;
}

calib::CalibratedPoint written_point(const std::filesystem::path& written)
{
    const std::filesystem::path json_path = written / "calibration.json";
    const calib::CalibratedPoint point = calib::read_calibrated_point(json_path);
    if (!point.flags.empty())
        fail("{} raised flags ({}), and a flagged calibration writes no models, so there are none to read back",
             json_path.string(), fmt::join(point.flags, ", "));
    return point;
}

Paths bench_paths(const Paths& paths, const std::filesystem::path& written, const std::filesystem::path& work)
{
    Paths bench = paths;
    bench.out_folder = work;
    if (bench.read_cache.empty()) {
        if (!std::filesystem::is_directory(written / "cache")) {
            // A folder of models written by hand has no cache, and the bench then makes every run itself.
            fmt::print("{} holds no run cache, so every run is made in the bench's own folder\n", written.string());
            return bench;
        }
        bench.read_cache = written / "cache";
    }
    fmt::print("the bench reads the run cache {} and never writes it\n", bench.read_cache.string());
    return bench;
}

std::string run_tcl_tool(const std::string& program, const std::filesystem::path& script,
                         const std::filesystem::path& folder, const std::map<std::string, std::string>& variables)
{
    const std::optional<std::filesystem::path> tool = spice::find_on_path(program);
    if (!tool)
        fail("{} is not on PATH, and the bench reads the written models back with it", program);
    if (!std::filesystem::is_regular_file(script))
        fail("the {} script {} is missing", program, script.string());
    for (const auto& [name, value] : variables)
        if (::setenv(name.c_str(), value.c_str(), 1) != 0)
            fail("cannot set {} for {}", name, program);

    const std::filesystem::path log = folder / "worker.log";
    std::fflush(stdout);
    try {
        spice::run_workers({{fmt::format("{} {}", program, script.filename().string()),
                             {tool->string(), "-no_init", "-no_splash", "-exit", script.string()},
                             folder,
                             folder}},
                           1);
    } catch (const Error& error) {
        // The step line before the tool's first Error line names the input that it was reading.
        const std::string output = std::filesystem::is_regular_file(log) ? read_text(log) : std::string{};
        const std::optional<ToolLine> first = first_error_line(output);
        if (!first)
            fail("{} failed{} on {} and printed no Error line ({}); its output is in {}", program,
                 while_step(output, std::numeric_limits<int>::max()), script.string(), error.what(), log.string());
        fail("{} failed{}: {} (line {} of {}, from {}; {})", program, while_step(output, first->number), first->text,
             first->number, log.string(), script.string(), error.what());
    }
    return read_text(log);
}

std::string utc_now()
{
    const std::time_t now = std::time(nullptr);
    std::tm parts{};
    gmtime_r(&now, &parts);
    char text[32];
    std::strftime(text, sizeof text, "%Y-%m-%d %H:%M:%S UTC", &parts);
    return text;
}

// PROJECT

Project::Project(Paths paths, const std::vector<int>& types, std::string run_name)
    : paths_(std::move(paths)), types_(types), run_name_(std::move(run_name)), lef_(tech::TechLef::read(paths_.lef))
{
    library_ = extracted_cells(paths_);
    stage_models_ = spice::StageModels::read(paths_.root / "decks/stage_estimate.toml");

    std::filesystem::create_directories(paths_.out() / "netlists");
    for (int type : types_) {
        oscillators_.push_back(read_oscillator(paths_, lef_, type));
        kit::require_supply_pins(oscillators_.back(), library_, paths_.kit);
        const std::string text = oscillators_.back().netlist(library_);
        const auto path = paths_.netlist(type);
        if (!std::filesystem::exists(path) || read_text(path) != text)
            write_text(path, text);
    }
}

const spice::Oscillator& Project::oscillator(int type) const
{
    const auto at = std::find(types_.begin(), types_.end(), type);
    if (at == types_.end())
        fail("oscillator type {} is not loaded", calib::type_numeral(type));
    return oscillators_[static_cast<std::size_t>(at - types_.begin())];
}

spice::Engine& Project::engine()
{
    if (!engine_) {
        spice::EngineSettings settings = kit_engine_settings(paths_);
        settings.deck_template = paths_.root / "decks/engine.sp";
        settings.run_folder = paths_.out() / "runs" / run_name_;
        settings.cache_folder = paths_.out() / "cache";
        settings.read_cache = paths_.read_cache;
        engine_ = std::make_unique<spice::Engine>(settings, library_, stage_models_);
    }
    return *engine_;
}

spice::Engine& Project::select(int type)
{
    engine().select(oscillator(type), paths_.netlist(type));
    return engine();
}

}  // namespace wirco::cli
