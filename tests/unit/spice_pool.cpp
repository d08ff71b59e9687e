#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>

#include "support.h"

#include "common/error.h"
#include "spice/pool.h"
#include "common/text.h"

namespace wirco::spice {
namespace {

namespace fs = std::filesystem;
using wirco::testing::expect_error;
using wirco::testing::TemporaryFolder;

// Sets a variable for one test and puts the old value back afterwards.
class ScopedVariable {
public:
    ScopedVariable(const char* name, const char* value) : name_(name)
    {
        if (const char* old = std::getenv(name))
            old_ = old;
        if (value != nullptr)
            ::setenv(name, value, 1);
        else
            ::unsetenv(name);
    }
    ~ScopedVariable()
    {
        if (old_)
            ::setenv(name_.c_str(), old_->c_str(), 1);
        else
            ::unsetenv(name_.c_str());
    }
    ScopedVariable(const ScopedVariable&) = delete;
    ScopedVariable& operator=(const ScopedVariable&) = delete;

private:
    std::string name_;
    std::optional<std::string> old_;
};

// The script sees the job's folder as $1 and the extra words as $2 and on.
WorkerJob shell_job(const std::string& name, const fs::path& folder, const std::string& script,
                    const std::vector<std::string>& extra = {})
{
    WorkerJob job{name, {"/bin/sh", "-c", script, "sh", folder.string()}, folder};
    job.command.insert(job.command.end(), extra.begin(), extra.end());
    return job;
}

std::vector<WorkerJob> shell_jobs(const fs::path& parent, int count, const std::string& script,
                                  const std::vector<std::string>& extra = {})
{
    std::vector<WorkerJob> jobs;
    for (int index = 0; index < count; ++index) {
        const std::string name = "job" + std::to_string(index);
        std::vector<std::string> words = extra;
        words.push_back(name);
        jobs.push_back(shell_job(name, parent / name, script, words));
    }
    return jobs;
}

// Runs jobs of which some must fail, and keeps the jobs that the pool discarded.
std::vector<std::size_t> discarded_by(const std::vector<WorkerJob>& jobs, int max_workers,
                                      std::initializer_list<std::string_view> parts)
{
    std::vector<std::size_t> discarded;
    expect_error([&] { run_workers(jobs, max_workers, [&](std::size_t job) { discarded.push_back(job); }); }, parts);
    return discarded;
}

struct Overlap {
    int greatest = 0;
    std::string order;
};

// Every job holds a marker in a shared folder while it runs and counts the markers it sees.
Overlap measure_overlap(int job_count, int max_workers)
{
    TemporaryFolder temporary{"wirco_pool"};
    const fs::path markers = temporary.path() / "markers";
    fs::create_directories(markers);
    const std::string script = ": > \"$2/$3\"; echo $3 >> \"$2/../order\"; sleep 0.3; "
                               "ls \"$2\" | wc -l > \"$1/overlap\"; rm \"$2/$3\"";

    const auto jobs = shell_jobs(temporary.path() / "runs", job_count, script, {markers.string()});
    run_workers(jobs, max_workers);

    Overlap overlap;
    for (const WorkerJob& job : jobs)
        overlap.greatest = std::max(overlap.greatest, std::stoi(read_text(job.folder / "overlap")));
    overlap.order = read_text(temporary.path() / "order");
    return overlap;
}

// NORMAL RUNS
TEST(WorkerPool, EveryJobRunsInItsOwnFolderWithOneThread)
{
    const ScopedVariable threads("OMP_NUM_THREADS", "4");
    const ScopedVariable probe("WIRCO_POOL_PROBE", "kept");
    TemporaryFolder temporary{"wirco_pool"};
    const std::string script = "echo $OMP_NUM_THREADS > \"$1/threads\"; env | grep -c '^OMP_NUM_THREADS=' > \"$1/count\"; "
                               "echo \"$WIRCO_POOL_PROBE\" > \"$1/probe\"; echo out $2; echo err $2 >&2";

    const auto jobs = shell_jobs(temporary.path(), 3, script);
    run_workers(jobs, 2);

    for (const WorkerJob& job : jobs) {
        EXPECT_EQ(read_text(job.folder / "threads"), "1\n") << job.name;
        EXPECT_EQ(read_text(job.folder / "count"), "1\n") << job.name;
        EXPECT_EQ(read_text(job.folder / "probe"), "kept\n") << job.name;
        EXPECT_EQ(read_text(job.folder / "worker.log"), "out " + job.name + "\nerr " + job.name + "\n");
    }
    EXPECT_STREQ(std::getenv("OMP_NUM_THREADS"), "4");
}

TEST(WorkerPool, ThreadSettingIsAddedWhenUnset)
{
    const ScopedVariable threads("OMP_NUM_THREADS", nullptr);
    TemporaryFolder temporary{"wirco_pool"};

    const auto jobs = shell_jobs(temporary.path(), 1, "echo $OMP_NUM_THREADS > \"$1/threads\"");
    run_workers(jobs, 1);

    EXPECT_EQ(read_text(jobs[0].folder / "threads"), "1\n");
    EXPECT_EQ(std::getenv("OMP_NUM_THREADS"), nullptr);
}

TEST(WorkerPool, StaleFolderIsEmptied)
{
    TemporaryFolder temporary{"wirco_pool"};
    temporary.write("job0/stale.raw", "old run");
    temporary.write("job0/deeper/stale.log", "old run");

    const auto jobs = shell_jobs(temporary.path(), 1, "ls -A \"$1\"");
    run_workers(jobs, 1);

    EXPECT_EQ(read_text(jobs[0].folder / "worker.log"), "worker.log\n");
}

TEST(WorkerPool, EmptyListReturnsAtOnce)
{
    int discarded = 0;
    run_workers({}, 1, [&](std::size_t) { ++discarded; });
    EXPECT_EQ(discarded, 0);
}

// WORKER LIMIT
TEST(WorkerPool, AtMostTwoRunAtOnce)
{
    EXPECT_EQ(measure_overlap(6, 2).greatest, 2);
}

TEST(WorkerPool, OneAtATimeInJobOrder)
{
    const Overlap overlap = measure_overlap(3, 1);
    EXPECT_EQ(overlap.greatest, 1);
    EXPECT_EQ(overlap.order, "job0\njob1\njob2\n");
}

// FAILED JOBS
TEST(WorkerPool, KilledJobFails)
{
    TemporaryFolder temporary{"wirco_pool"};
    const std::vector<WorkerJob> jobs = {shell_job("type1", temporary.path() / "type1", "true"),
                                         shell_job("type2", temporary.path() / "type2", "kill -KILL $$")};
    const auto discarded = discarded_by(jobs, 2, {"type2", jobs[1].folder.string(), "signal 9", "SIGKILL"});
    EXPECT_EQ(discarded, std::vector<std::size_t>{1});
}

TEST(WorkerPool, FailedJobStopsLaterJobsButRunningOnesFinish)
{
    TemporaryFolder temporary{"wirco_pool"};
    const std::vector<WorkerJob> jobs = {
        shell_job("type1", temporary.path() / "type1", "exit 1"),
        shell_job("type2", temporary.path() / "type2", "sleep 0.2; : > \"$1/done\""),
        shell_job("type3", temporary.path() / "type3", ": > \"$1/done\""),
    };
    std::vector<std::size_t> discarded;

    const std::string message = wirco::testing::error_of(
        [&] { run_workers(jobs, 2, [&](std::size_t job) { discarded.push_back(job); }); });
    EXPECT_NE(message.find("type1"), std::string::npos) << message;
    EXPECT_NE(message.find(jobs[0].folder.string()), std::string::npos) << message;
    EXPECT_NE(message.find("status 1"), std::string::npos) << message;
    EXPECT_NE(message.find("1 job was not started"), std::string::npos) << message;
    EXPECT_EQ(message.find("type2"), std::string::npos) << message;

    EXPECT_EQ(discarded, std::vector<std::size_t>{0});
    EXPECT_TRUE(fs::exists(jobs[1].folder / "done"));
    EXPECT_FALSE(fs::exists(jobs[2].folder));
}

TEST(WorkerPool, OneWorkerStartsNothingAfterAFailure)
{
    TemporaryFolder temporary{"wirco_pool"};
    const std::vector<WorkerJob> jobs = {
        shell_job("type1", temporary.path() / "type1", ": > \"$1/done\""),
        shell_job("type2", temporary.path() / "type2", ": > \"$1/done\"; exit 1"),
        shell_job("type3", temporary.path() / "type3", ": > \"$1/done\""),
        shell_job("type4", temporary.path() / "type4", ": > \"$1/done\""),
    };
    const auto discarded =
        discarded_by(jobs, 1, {"type2", jobs[1].folder.string(), "status 1", "2 jobs were not started"});
    EXPECT_EQ(discarded, std::vector<std::size_t>{1});
    EXPECT_TRUE(fs::exists(jobs[0].folder / "done"));
    EXPECT_TRUE(fs::exists(jobs[1].folder / "done"));
    EXPECT_FALSE(fs::exists(jobs[2].folder / "done"));
    EXPECT_FALSE(fs::exists(jobs[3].folder / "done"));
}

TEST(WorkerPool, EveryFailedJobIsNamed)
{
    TemporaryFolder temporary{"wirco_pool"};
    const std::vector<WorkerJob> jobs = {shell_job("type1", temporary.path() / "type1", "exit 1"),
                                         shell_job("type2", temporary.path() / "type2", "exit 3")};
    const auto discarded = discarded_by(
        jobs, 2, {"type1", jobs[0].folder.string(), "status 1", "type2", jobs[1].folder.string(), "status 3"});
    EXPECT_EQ(discarded, (std::vector<std::size_t>{0, 1}));

    // Without a discard callback the failure is still reported.
    expect_error([&] { run_workers(jobs, 2); }, {"type1", "type2"});
}

TEST(WorkerPool, ExitStatus127OfAStartedProgramIsItsOwn)
{
    TemporaryFolder temporary{"wirco_pool"};
    const auto jobs = shell_jobs(temporary.path(), 1, "exit 127");

    const std::string message = wirco::testing::error_of([&] { run_workers(jobs, 1); });
    EXPECT_NE(message.find("exited with status 127"), std::string::npos) << message;
    EXPECT_EQ(message.find("could not start"), std::string::npos) << message;
}

// QUOTED LOG LINES
WorkerJob logged_job(const std::string& name, const fs::path& folder, const std::string& script)
{
    WorkerJob job = shell_job(name, folder, script);
    job.error_logs = {folder / "run.log"};
    return job;
}

TEST(WorkerPool, FirstErrorLineOfTheRunLogIsQuoted)
{
    TemporaryFolder temporary{"wirco_pool"};
    const std::string script = "printf 'Note: Warning: Error-free deck\\nError: unknown subckt x1\\n"
                               "Error: later\\n' > \"$1/run.log\"; echo 'wirco: deck failed' >&2; exit 1";
    const WorkerJob job = logged_job("type1", temporary.path() / "type1", script);

    const std::string message = wirco::testing::error_of([&] { run_workers({job}, 1); });
    const std::string expected = fmt::format("worker job type1 (folder {}) exited with status 1, first error in {}: "
                                             "\"Error: unknown subckt x1\"",
                                             job.folder.string(), (job.folder / "run.log").string());
    EXPECT_NE(message.find(expected), std::string::npos) << message;
    EXPECT_EQ(message.find("later"), std::string::npos) << message;
    EXPECT_EQ(message.find("deck failed"), std::string::npos) << message;
}

TEST(WorkerPool, NoSuchLineCountsAsAnError)
{
    TemporaryFolder temporary{"wirco_pool"};
    const WorkerJob job = logged_job("type1", temporary.path() / "type1",
                                     "echo 'source: no such file deck.sp' > \"$1/run.log\"; exit 2");
    expect_error([&] { run_workers({job}, 1); },
                 {"status 2, first error in " + (job.folder / "run.log").string(), "\"source: no such file deck.sp\""});
}

// ngspice prints no Error line when a transient stops without converging.
TEST(WorkerPool, TimestepTooSmallCountsAsAnError)
{
    TemporaryFolder temporary{"wirco_pool"};
    const WorkerJob job = logged_job(
        "type1", temporary.path() / "type1",
        "printf 'doAnalyses: TRAN:  Timestep too small; time = 7.6e+19, timestep = 7\\nrun simulation(s) aborted\\n"
        "Library pages = 42.629 MB.\\n' > \"$1/run.log\"; exit 1");
    expect_error([&] { run_workers({job}, 1); },
                 {"status 1, first error in " + (job.folder / "run.log").string(),
                  "\"doAnalyses: TRAN:  Timestep too small; time = 7.6e+19, timestep = 7\""});
}

TEST(WorkerPool, RunLogWithoutErrorLineQuotesTheWorkerLog)
{
    TemporaryFolder temporary{"wirco_pool"};
    const std::string script = "printf 'Note: Error-free\\nCircuit: ring\\n' > \"$1/run.log\"; "
                               "echo 'wirco: first' >&2; echo 'wirco: could not load the deck' >&2; echo; exit 1";
    const WorkerJob job = logged_job("type1", temporary.path() / "type1", script);

    const std::string worker_log = (job.folder / "worker.log").string();
    expect_error([&] { run_workers({job}, 1); },
                 {"status 1, last line of " + worker_log + ": \"wirco: could not load the deck\""});
}

TEST(WorkerPool, MissingRunLogQuotesTheWorkerLog)
{
    TemporaryFolder temporary{"wirco_pool"};
    const WorkerJob job = logged_job("type1", temporary.path() / "type1", "echo 'wirco: no deck' >&2; exit 1");
    expect_error([&] { run_workers({job}, 1); },
                 {"last line of " + (job.folder / "worker.log").string() + ": \"wirco: no deck\""});
}

TEST(WorkerPool, LogsWithoutALineAreNamed)
{
    TemporaryFolder temporary{"wirco_pool"};
    const WorkerJob silent = logged_job("type1", temporary.path() / "type1", "exit 1");
    expect_error([&] { run_workers({silent}, 1); },
                 {"status 1, and no log line can be quoted", (silent.folder / "run.log").string() + " is missing",
                  (silent.folder / "worker.log").string() + " is empty"});

    const WorkerJob removed = logged_job("type1", temporary.path() / "type1",
                                         ": > \"$1/run.log\"; rm \"$1/worker.log\"; exit 1");
    expect_error([&] { run_workers({removed}, 1); },
                 {(removed.folder / "run.log").string() + " holds no error line",
                  (removed.folder / "worker.log").string() + " is missing"});

    const WorkerJob folder_as_log = logged_job("type1", temporary.path() / "type1", "mkdir \"$1/run.log\"; exit 1");
    expect_error([&] { run_workers({folder_as_log}, 1); },
                 {(folder_as_log.folder / "run.log").string() + " cannot be read"});
}

TEST(WorkerPool, JobWithoutErrorLogsQuotesItsWorkerLog)
{
    TemporaryFolder temporary{"wirco_pool"};
    const auto jobs =
        shell_jobs(temporary.path(), 1, "echo 'Error: only here' > \"$1/run.log\"; echo done; kill -KILL $$");
    expect_error([&] { run_workers(jobs, 1); },
                 {"SIGKILL", "last line of " + (jobs[0].folder / "worker.log").string() + ": \"done\""});
}

TEST(WorkerPool, EveryFailedJobQuotesItsOwnLine)
{
    TemporaryFolder temporary{"wirco_pool"};
    const std::string script = "echo \"Error: from $(basename \"$1\")\" > \"$1/run.log\"; exit 1";
    const std::vector<WorkerJob> jobs = {logged_job("type1", temporary.path() / "type1", "sleep 0.2; " + script),
                                         logged_job("type2", temporary.path() / "type2", script)};

    const std::string message = wirco::testing::error_of([&] { run_workers(jobs, 2); });
    std::vector<std::size_t> places;
    for (const WorkerJob& job : jobs) {
        const std::string quoted = fmt::format("worker job {} (folder {}) exited with status 1, first error in {}: "
                                               "\"Error: from {}\"",
                                               job.name, job.folder.string(), (job.folder / "run.log").string(),
                                               job.name);
        places.push_back(message.find(quoted));
        EXPECT_NE(places.back(), std::string::npos) << message;
    }
    EXPECT_LT(places[0], places[1]) << message;
}

TEST(WorkerPool, JobThatCannotStartQuotesNoLog)
{
    TemporaryFolder temporary{"wirco_pool"};
    WorkerJob job{"type1", {(temporary.path() / "no_such_worker").string()}, temporary.path() / "type1"};
    job.error_logs = {job.folder / "run.log"};

    const std::string message = wirco::testing::error_of([&] { run_workers({job}, 1); });
    EXPECT_NE(message.find("could not start"), std::string::npos) << message;
    EXPECT_EQ(message.find("quoted"), std::string::npos) << message;
    EXPECT_EQ(message.find("last line"), std::string::npos) << message;
}

// PROGRAMS THAT CANNOT START
TEST(WorkerPool, MissingProgramCannotStart)
{
    TemporaryFolder temporary{"wirco_pool"};
    const fs::path program = temporary.path() / "no_such_worker";
    const std::vector<WorkerJob> jobs = {
        {"type1", {program.string(), "--job", "type1"}, temporary.path() / "type1"},
        shell_job("type2", temporary.path() / "type2", ": > \"$1/done\""),
    };
    const auto discarded = discarded_by(
        jobs, 2, {"type1", jobs[0].folder.string(), "could not start", program.string(), "1 job was not started"});
    EXPECT_EQ(discarded, std::vector<std::size_t>{0});
    EXPECT_FALSE(fs::exists(jobs[1].folder));
}

TEST(WorkerPool, ProgramIsNotSearchedOnPath)
{
    TemporaryFolder temporary{"wirco_pool"};
    const std::vector<WorkerJob> jobs = {{"type1", {"sh", "-c", "true"}, temporary.path() / "type1"}};
    expect_error([&] { run_workers(jobs, 1); }, {"could not start sh"});
}

TEST(WorkerPool, FileWithoutExecutePermissionCannotStart)
{
    TemporaryFolder temporary{"wirco_pool"};
    const fs::path program = temporary.write("worker.sh", "#!/bin/sh\nexit 0\n");
    fs::permissions(program, fs::perms::owner_read | fs::perms::owner_write);
    const std::vector<WorkerJob> jobs = {{"type1", {program.string()}, temporary.path() / "type1"}};

    expect_error([&] { run_workers(jobs, 1); }, {"type1", "could not start", program.string()});
}

// STARTING FOLDER
TEST(WorkerPool, JobStartsInItsDirectory)
{
    TemporaryFolder temporary{"wirco_pool"};
    const fs::path directory = temporary.path() / "deck";
    fs::create_directories(directory);
    WorkerJob job = shell_job("sample 3", temporary.path() / "run", "pwd > \"$1/started\"");
    job.directory = directory;

    run_workers({job}, 1);
    EXPECT_EQ(read_text(job.folder / "started"), directory.string() + "\n");
}

TEST(WorkerPool, MissingDirectoryCannotStart)
{
    TemporaryFolder temporary{"wirco_pool"};
    WorkerJob job = shell_job("sample 3", temporary.path() / "run", ": > \"$1/done\"");
    job.directory = temporary.path() / "no_such_deck";

    expect_error([&] { run_workers({job}, 1); }, {"sample 3", "could not start", job.directory.string()});
    EXPECT_FALSE(fs::exists(job.folder / "done"));
}

// BAD ARGUMENTS
TEST(WorkerPool, BadArgumentsFailBeforeAnyJobStarts)
{
    TemporaryFolder temporary{"wirco_pool"};
    const WorkerJob good = shell_job("type1", temporary.path() / "type1", ": > \"$1/done\"");
    const fs::path other = temporary.path() / "type2";

    expect_error([&] { run_workers({good}, 0); }, {"at least one worker", "0"});
    expect_error([&] { run_workers({good}, -1); }, {"at least one worker", "-1"});
    expect_error([&] { run_workers({good, {"type2", {}, other}}, 2); }, {"type2", "no program"});
    expect_error([&] { run_workers({good, {"type2", {""}, other}}, 2); }, {"type2", "no program"});
    expect_error([&] { run_workers({good, {"type2", {"/bin/true"}, ""}}, 2); }, {"type2", "no run folder"});

    EXPECT_FALSE(fs::exists(good.folder));
    EXPECT_FALSE(fs::exists(other));
}

// CORES
TEST(WorkerPool, OnlineCoresLieWithinTheMachine)
{
    const int cores = online_cores();
    EXPECT_GE(cores, 1);
    EXPECT_LE(cores, ::sysconf(_SC_NPROCESSORS_ONLN));
}

// PROGRAM ON PATH
// Sets PATH for one test and puts the old value back.
class PathSetting {
public:
    explicit PathSetting(const std::string& value)
    {
        if (const char* old = std::getenv("PATH"))
            old_ = old;
        ::setenv("PATH", value.c_str(), 1);
    }
    ~PathSetting()
    {
        if (old_)
            ::setenv("PATH", old_->c_str(), 1);
        else
            ::unsetenv("PATH");
    }
    PathSetting(const PathSetting&) = delete;
    PathSetting& operator=(const PathSetting&) = delete;

private:
    std::optional<std::string> old_;
};

TEST(ProgramOnPath, FirstExecutableFileInPathOrderIsTaken)
{
    TemporaryFolder temporary{"wirco_path"};
    const fs::path plain = temporary.write("plain/tool", "#!/bin/sh\n");
    const fs::path first = temporary.write("first/tool", "#!/bin/sh\n");
    const fs::path second = temporary.write("second/tool", "#!/bin/sh\n");
    fs::create_directories(temporary.path() / "folder/tool");
    fs::permissions(first, fs::perms::owner_exec, fs::perm_options::add);
    fs::permissions(second, fs::perms::owner_exec, fs::perm_options::add);

    // A file that is not executable and a folder of that name are passed over.
    const std::string folders = (temporary.path() / "plain").string() + ":" + (temporary.path() / "folder").string();
    {
        const PathSetting path(folders + ":" + (temporary.path() / "first").string() + ":" +
                               (temporary.path() / "second").string());
        EXPECT_EQ(find_on_path("tool"), first);
    }
    {
        const PathSetting path(folders + ":" + (temporary.path() / "second").string() + ":" +
                               (temporary.path() / "first").string());
        EXPECT_EQ(find_on_path("tool"), second);
    }
}

TEST(ProgramOnPath, MissingProgramOrPathGivesNothing)
{
    TemporaryFolder temporary{"wirco_path"};
    const fs::path plain = temporary.write("plain/tool", "#!/bin/sh\n");
    {
        const PathSetting path((temporary.path() / "plain").string());
        EXPECT_FALSE(find_on_path("tool").has_value());
        EXPECT_FALSE(find_on_path("absent_tool").has_value());
    }
    {
        const PathSetting path("");
        ::unsetenv("PATH");
        EXPECT_FALSE(find_on_path("tool").has_value());
    }
}

}  // namespace
}  // namespace wirco::spice
