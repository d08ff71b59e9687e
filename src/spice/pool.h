#pragma once

#include <cstddef>
#include <filesystem>
#include <functional>
#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace wirco::spice {

// One job, run by one worker process.
struct WorkerJob {
    std::string name;                  // names the job in errors (type III)
    std::vector<std::string> command;  // program path and arguments, for execv
    std::filesystem::path folder;      // the worker's own run folder, emptied before it starts
    std::filesystem::path directory{};  // where the worker starts; empty keeps the caller's
    std::vector<std::filesystem::path> error_logs{};  // ngspice logs searched when the job fails
};

// Starts each job as its own process, at most max_workers at once, in job order, and waits for all.
// The worker's standard output and error go to worker.log in its folder, and it runs with
// OMP_NUM_THREADS=1. Once a job has failed no further job is started. Every failed job (non-zero
// exit, a signal, or a command that could not start) is given to discard, and then an Error names
// each of them with its folder and how it ended. A job that ran and failed also has one line quoted
// with its log's path: the first ngspice error line (see names_error) of its error_logs in order,
// else the last line of its worker.log. When no log holds such a line, the Error says why.
void run_workers(const std::vector<WorkerJob>& jobs, int max_workers,
                 const std::function<void(std::size_t job)>& discard = {});

// Every job pays a deck load of its own, so a job group is never cut into jobs of fewer points than this.
inline constexpr std::size_t min_points_per_job = 2;

// The sizes of the contiguous chunks that each job group's points are cut into, one job per chunk, for
// at most workers at once. Every group with points gets one job. While there are fewer jobs than workers,
// the group with the most points per job gets one more, as long as none of its jobs falls below
// min_points_per_job, and a tie goes to the earlier group. The chunks of a group differ by one point at
// most, the longer ones first. A group without points gets no chunk.
std::vector<std::vector<std::size_t>> split_job_groups(const std::vector<std::size_t>& points, int workers);

// The cores this process may run on.
int online_cores();

// The first executable file of that name in a folder of PATH, as a shell would find it
std::optional<std::filesystem::path> find_on_path(std::string_view program);

}  // namespace wirco::spice
