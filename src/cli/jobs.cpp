#include "cli/jobs.h"

#include <algorithm>
#include <cstdio>
#include <optional>
#include <utility>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "calib/periods.h"
#include "calib/units.h"
#include "common/error.h"
#include "common/text.h"
#include "spice/engine.h"
#include "spice/pool.h"

namespace wirco::cli {

namespace {

namespace fs = std::filesystem;

fs::path worker_folder(const Paths& paths, std::size_t slot)
{
    return paths.out() / "runs" / std::to_string(slot);
}

std::vector<std::string> worker_command(const Paths& paths, const JobGroup& job, std::size_t slot)
{
    std::vector<std::string> command{fs::read_symlink("/proc/self/exe").string(),
                                     "--root", paths.root.string(),
                                     "--kit", paths.kit_file.string(),
                                     "--lef", paths.lef.string(),
                                     "--models", paths.models.string(),
                                     "--corners", paths.corners.string(),
                                     "--out", paths.out().string(),
                                     "worker",
                                     "--type", calib::type_numeral(job.type),
                                     "--slot", std::to_string(slot)};
    for (const calib::ScalePoint& point : job.points) {
        command.push_back("--point");
        command.push_back(point_argument(point));
    }
    return command;
}

// RESULT FILE
nlohmann::json result_json(const PointRun& entry)
{
    const spice::RunResult& run = entry.run;
    return {{"point", entry.point.name},
            {"c_scale", entry.point.c_scale},
            {"r_scale", entry.point.r_scale},
            {"period_s", run.period_s},
            {"spread_ppm", run.spread_ppm},
            {"cycles", run.cycles},
            {"estimate_s", run.estimate_s},
            {"step_s", run.step_s},
            {"cached", run.cached},
            {"load_seconds", run.load_seconds},
            {"run_seconds", run.run_seconds}};
}

// The runs must be exactly the job's points, in its order.
std::vector<PointRun> read_result(const fs::path& path, const JobGroup& job)
{
    const std::string where = path.string();
    nlohmann::json result;
    try {
        result = nlohmann::json::parse(read_text(path));
    } catch (const nlohmann::json::exception& error) {
        fail("{}: {}", where, error.what());
    }

    std::vector<PointRun> runs;
    try {
        if (result.at("type").get<std::string>() != calib::type_numeral(job.type))
            fail("{}: the result is of type {}, not {}", where, result.at("type").get<std::string>(),
                 calib::type_numeral(job.type));
        const auto& entries = result.at("runs");
        if (!entries.is_array() || entries.size() != job.points.size())
            fail("{}: the job has {} runs, the result holds {}", where, job.points.size(),
                 entries.is_array() ? entries.size() : 0);
        for (std::size_t index = 0; index < job.points.size(); ++index) {
            const auto& entry = entries[index];
            const calib::ScalePoint& point = job.points[index];
            if (entry.at("point").get<std::string>() != point.name || entry.at("c_scale").get<double>() != point.c_scale
                || entry.at("r_scale").get<double>() != point.r_scale)
                fail("{}: run {} is not point {}", where, index + 1, point.name);
            spice::RunResult run{};
            run.period_s = entry.at("period_s").get<double>();
            run.spread_ppm = entry.at("spread_ppm").get<double>();
            run.cycles = entry.at("cycles").get<int>();
            run.estimate_s = entry.at("estimate_s").get<double>();
            run.step_s = entry.at("step_s").get<double>();
            run.cached = entry.at("cached").get<bool>();
            run.load_seconds = entry.at("load_seconds").get<double>();
            run.run_seconds = entry.at("run_seconds").get<double>();
            if (!(run.period_s > 0) || run.cycles <= 0)
                fail("{}: run {} holds no period", where, point.name);
            runs.push_back({job.type, point, run});
        }
    } catch (const nlohmann::json::exception& error) {
        fail("{}: {}", where, error.what());
    }
    return runs;
}

}  // namespace

std::string point_argument(const calib::ScalePoint& point)
{
    if (point.name.empty() || point.name.find_first_of("=,") != std::string::npos)
        fail("point name '{}' is empty or holds '=' or ','", point.name);
    return fmt::format("{}={:.17g},{:.17g}", point.name, point.c_scale, point.r_scale);
}

calib::ScalePoint parse_point_argument(const std::string& text)
{
    const auto equals = text.find('=');
    const auto comma = text.find(',', equals == std::string::npos ? 0 : equals);
    if (equals == std::string::npos || equals == 0 || comma == std::string::npos)
        fail("'{}' is not a point NAME=C,R", text);
    calib::ScalePoint point;
    point.name = text.substr(0, equals);
    point.c_scale = parse_number(text.substr(equals + 1, comma - equals - 1), "point " + point.name);
    point.r_scale = parse_number(text.substr(comma + 1), "point " + point.name);
    if (!(point.c_scale > 0) || !(point.r_scale > 0))
        fail("point {}: scales must be positive", point.name);
    return point;
}

calib::CornerPeriod corner_period(const PointRun& entry)
{
    return {entry.type, entry.point.name, entry.point.c_scale, entry.point.r_scale, entry.run.period_s * 1e12,
            entry.run.cycles, entry.run.spread_ppm};
}

void print_run(const PointRun& entry)
{
    const spice::RunResult& run = entry.run;
    std::string timing = run.from_read_cache ? "cached, read only" : "cached";
    if (!run.cached)
        timing = run.load_seconds > 0 ? fmt::format("deck load {:.2f} s, run {:.2f} s", run.load_seconds, run.run_seconds)
                                      : fmt::format("run {:.2f} s", run.run_seconds);
    fmt::print("type {:<3} {:<12} C {}  R {}  {:>11}  {:>2} cycles  spread {:>10}  step {:.3f} ps  {}\n",
               calib::type_numeral(entry.type), entry.point.name, calib::format_scale(entry.point.c_scale),
               calib::format_scale(entry.point.r_scale), calib::format_ps(run.period_s * 1e12), run.cycles,
               calib::format_ppm(run.spread_ppm), run.step_s * 1e12, timing);
}

// MAIN PROCESS
namespace {

// A worker's share of one job group
struct GroupPart {
    std::size_t group = 0;
    JobGroup job;
    std::vector<fs::path> new_entries;  // the cache entries that its runs will add
};

std::string counted(std::size_t count, const char* noun)
{
    return fmt::format("{} {}{}", count, noun, count == 1 ? "" : "s");
}

}  // namespace

std::vector<PointRun> run_job_groups(Project& project, const std::vector<JobGroup>& groups, int workers)
{
    if (workers < 1)
        fail("the number of workers must be at least 1, got {}", workers);
    const Paths& paths = project.paths();

    // CACHE LOOK-UP
    std::vector<std::vector<std::optional<spice::RunResult>>> cached(groups.size());
    std::vector<std::vector<std::size_t>> uncached(groups.size());
    std::vector<std::vector<fs::path>> new_entries(groups.size());
    std::size_t total = 0;
    std::size_t found = 0;
    std::size_t found_read_only = 0;
    for (std::size_t index = 0; index < groups.size(); ++index) {
        const JobGroup& group = groups[index];
        spice::Engine& engine = project.select(group.type);
        for (std::size_t point = 0; point < group.points.size(); ++point) {
            const calib::ScalePoint& scales = group.points[point];
            fs::path entry;
            cached[index].push_back(engine.cached(scales.r_scale, scales.c_scale, &entry));
            ++total;
            if (const auto& run = cached[index].back()) {
                ++found;
                found_read_only += run->from_read_cache ? 1 : 0;
                continue;
            }
            uncached[index].push_back(point);
            new_entries[index].push_back(entry);
        }
    }

    // The benches count on the main job's cache, so their logs say how much of it served them.
    const spice::EngineSettings& settings = project.engine().settings();
    if (settings.read_cache.empty())
        fmt::print("run cache: {} of {} found in {}\n", found, counted(total, "run"), settings.cache_folder.string());
    else
        fmt::print("run cache: {} of {} found, {} in the read-only {} and {} in {}\n", found, counted(total, "run"),
                   found_read_only, settings.read_cache.string(), found - found_read_only,
                   settings.cache_folder.string());

    // SPLIT INTO JOBS
    std::vector<std::size_t> counts;
    for (const auto& points : uncached)
        counts.push_back(points.size());
    const std::vector<std::vector<std::size_t>> chunks = spice::split_job_groups(counts, workers);

    std::vector<GroupPart> parts;
    std::vector<spice::WorkerJob> jobs;
    std::size_t groups_with_runs = 0;
    for (std::size_t index = 0; index < groups.size(); ++index) {
        const JobGroup& group = groups[index];
        groups_with_runs += chunks[index].empty() ? 0 : 1;
        std::size_t first = 0;
        for (std::size_t chunk = 0; chunk < chunks[index].size(); ++chunk) {
            GroupPart part{index, {group.type, {}}, {}};
            for (std::size_t at = first; at < first + chunks[index][chunk]; ++at) {
                part.job.points.push_back(group.points[uncached[index][at]]);
                part.new_entries.push_back(new_entries[index][at]);
            }
            first += chunks[index][chunk];

            const std::size_t slot = jobs.size();
            std::string name = "type " + calib::type_numeral(group.type);
            if (chunks[index].size() > 1)
                name += fmt::format(", part {} of {}", chunk + 1, chunks[index].size());
            const fs::path folder = worker_folder(paths, slot);
            // A result left by an earlier sweep in this slot must never stand for this job.
            std::error_code ignored;
            fs::remove(folder / "result.json", ignored);
            spice::WorkerJob job{name, worker_command(paths, part.job, slot), folder};
            job.error_logs = {folder / spice::run_log_name};
            jobs.push_back(std::move(job));
            parts.push_back(std::move(part));
        }
    }

    // WORKERS
    if (jobs.empty()) {
        fmt::print("every run was found in the cache, so no worker was started\n");
    } else {
        std::size_t run_count = 0;
        for (std::size_t count : counts)
            run_count += count;
        fmt::print("starting {} for {} of {}, at most {} at once\n", counted(jobs.size(), "worker"),
                   counted(run_count, "run"), counted(groups_with_runs, "type"),
                   std::min<std::size_t>(jobs.size(), static_cast<std::size_t>(workers)));
        std::fflush(stdout);
    }
    // A failed job keeps its logs, but neither its result file nor the cache entries it added.
    spice::run_workers(jobs, workers, [&](std::size_t job) {
        std::error_code ignored;
        fs::remove(worker_folder(paths, job) / "result.json", ignored);
        for (const fs::path& entry : parts[job].new_entries)
            fs::remove(entry, ignored);
    });

    // MERGE IN GROUP AND POINT ORDER
    std::vector<std::vector<PointRun>> fresh(groups.size());
    for (std::size_t job = 0; job < parts.size(); ++job) {
        const auto result = read_result(worker_folder(paths, job) / "result.json", parts[job].job);
        auto& group_runs = fresh[parts[job].group];
        group_runs.insert(group_runs.end(), result.begin(), result.end());
    }
    std::vector<PointRun> runs;
    for (std::size_t index = 0; index < groups.size(); ++index) {
        const JobGroup& group = groups[index];
        std::size_t next = 0;
        for (std::size_t point = 0; point < group.points.size(); ++point) {
            if (cached[index][point])
                runs.push_back({group.type, group.points[point], *cached[index][point]});
            else
                runs.push_back(fresh[index][next++]);
        }
    }
    return runs;
}

// WORKER
int run_worker(const Paths& paths, const JobGroup& group, int slot)
{
    if (slot < 0)
        fail("worker slot {} is negative", slot);
    if (group.points.empty())
        fail("the worker has no point to run");
    Project project(paths, {group.type}, std::to_string(slot));
    spice::Engine& engine = project.select(group.type);

    nlohmann::json runs = nlohmann::json::array();
    for (const calib::ScalePoint& point : group.points) {
        const PointRun entry{group.type, point, engine.run(point.r_scale, point.c_scale)};
        print_run(entry);
        runs.push_back(result_json(entry));
    }
    const nlohmann::json result = {{"type", calib::type_numeral(group.type)}, {"runs", runs}};
    write_text(worker_folder(paths, static_cast<std::size_t>(slot)) / "result.json", result.dump(2) + "\n");
    return 0;
}

}  // namespace wirco::cli
