#pragma once

#include <cstddef>
#include <filesystem>
#include <functional>
#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace wirco::spice {

// One job group, run by one worker process.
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

// The cores this process may run on.
int online_cores();

// The first executable file of that name in a folder of PATH, as a shell would find it
std::optional<std::filesystem::path> find_on_path(std::string_view program);

}  // namespace wirco::spice
