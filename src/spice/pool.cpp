#include "spice/pool.h"

#include <algorithm>
#include <cerrno>
#include <csignal>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <optional>
#include <string_view>
#include <system_error>

#include <fcntl.h>
#include <sched.h>
#include <sys/wait.h>
#include <unistd.h>

#include <fmt/ranges.h>

#include "common/error.h"
#include "spice/session.h"

extern char** environ;

namespace wirco::spice {

namespace {

namespace fs = std::filesystem;

constexpr std::string_view thread_setting = "OMP_NUM_THREADS=";
constexpr const char* worker_log = "worker.log";

struct Running {
    pid_t pid;
    std::size_t job;
    std::string start_error;  // set when exec failed, so exit 127 is not reported as the program's own
};

struct Failure {
    std::size_t job;
    std::string ending;
    bool ran = false;  // the program ended badly, rather than failing to start or to be waited for
};

// Owns a descriptor until it goes out of scope.
class Descriptor {
public:
    explicit Descriptor(int number = -1) : number_(number) {}
    ~Descriptor() { reset(); }
    Descriptor(const Descriptor&) = delete;
    Descriptor& operator=(const Descriptor&) = delete;

    int get() const { return number_; }
    void reset(int number = -1)
    {
        if (number_ >= 0)
            ::close(number_);
        number_ = number;
    }

private:
    int number_;
};

std::string error_text(int number) { return std::error_code(number, std::generic_category()).message(); }

std::string signal_name(int number)
{
    switch (number) {
    case SIGHUP: return "SIGHUP";
    case SIGINT: return "SIGINT";
    case SIGQUIT: return "SIGQUIT";
    case SIGILL: return "SIGILL";
    case SIGTRAP: return "SIGTRAP";
    case SIGABRT: return "SIGABRT";
    case SIGBUS: return "SIGBUS";
    case SIGFPE: return "SIGFPE";
    case SIGKILL: return "SIGKILL";
    case SIGUSR1: return "SIGUSR1";
    case SIGSEGV: return "SIGSEGV";
    case SIGUSR2: return "SIGUSR2";
    case SIGPIPE: return "SIGPIPE";
    case SIGALRM: return "SIGALRM";
    case SIGTERM: return "SIGTERM";
    case SIGXCPU: return "SIGXCPU";
    case SIGXFSZ: return "SIGXFSZ";
    default: {
        const char* description = ::strsignal(number);
        return description != nullptr ? description : "unknown signal";
    }
    }
}

std::string ending_of(int status)
{
    if (WIFEXITED(status))
        return fmt::format("exited with status {}", WEXITSTATUS(status));
    if (WIFSIGNALED(status))
        return fmt::format("was killed by signal {} ({}){}", WTERMSIG(status), signal_name(WTERMSIG(status)),
                           WCOREDUMP(status) ? ", core dumped" : "");
    return fmt::format("ended with wait status {:#x}", status);
}

std::vector<std::string> worker_environment()
{
    std::vector<std::string> entries;
    for (char** entry = environ; entry != nullptr && *entry != nullptr; ++entry)
        if (std::string_view(*entry).substr(0, thread_setting.size()) != thread_setting)
            entries.emplace_back(*entry);
    entries.push_back(std::string(thread_setting) + "1");
    return entries;
}

std::vector<char*> pointers_to(std::vector<std::string>& texts)
{
    std::vector<char*> pointers;
    for (std::string& text : texts)
        pointers.push_back(text.data());
    pointers.push_back(nullptr);
    return pointers;
}

// Only async-signal-safe calls from here to exec. A descriptor that already sits on its
// target keeps its close-on-exec flag through dup2, so the flag is cleared by hand.
bool redirect(int from, int to)
{
    if (from == to)
        return ::fcntl(to, F_SETFD, 0) == 0;
    return ::dup2(from, to) == to;
}

[[noreturn]] void become_worker(int input, int log, int report, const char* directory, char* const* arguments,
                               char* const* environment)
{
    if (redirect(input, STDIN_FILENO) && redirect(log, STDOUT_FILENO) && redirect(log, STDERR_FILENO)
        && (directory == nullptr || ::chdir(directory) == 0))
        ::execve(arguments[0], arguments, environment);

    const int error = errno;
    [[maybe_unused]] const ssize_t written = ::write(report, &error, sizeof error);
    ::_exit(127);
}

// PREPARE AND START
// Returns the child, or -1 with the reason in failure when no process was left behind.
pid_t start_worker(const WorkerJob& job, int input, const std::vector<char*>& environment, std::string& start_error,
                   std::string& failure)
{
    std::error_code error;
    fs::remove_all(job.folder, error);
    if (!error)
        fs::create_directories(job.folder, error);
    if (error) {
        failure = fmt::format("could not prepare its folder: {}", error.message());
        return -1;
    }

    std::vector<std::string> argument_texts = job.command;
    const std::vector<char*> arguments = pointers_to(argument_texts);
    const std::string log_path = (job.folder / worker_log).string();

    Descriptor log_file(::open(log_path.c_str(), O_CREAT | O_TRUNC | O_WRONLY | O_CLOEXEC, 0644));
    if (log_file.get() < 0) {
        failure = fmt::format("could not start, {} cannot be written: {}", log_path, error_text(errno));
        return -1;
    }

    // The child writes its errno here when exec fails. A successful exec closes the pipe empty.
    int ends[2];
    if (::pipe2(ends, O_CLOEXEC) != 0) {
        failure = fmt::format("could not start {}: {}", job.command.front(), error_text(errno));
        return -1;
    }
    Descriptor report_reader(ends[0]);
    Descriptor report_writer(ends[1]);

    const pid_t pid = ::fork();
    if (pid == 0)
        become_worker(input, log_file.get(), report_writer.get(),
                      job.directory.empty() ? nullptr : job.directory.c_str(), arguments.data(), environment.data());
    if (pid < 0) {
        failure = fmt::format("could not start {}: fork failed: {}", job.command.front(), error_text(errno));
        return -1;
    }
    report_writer.reset();

    int exec_error = 0;
    ssize_t received;
    do
        received = ::read(report_reader.get(), &exec_error, sizeof exec_error);
    while (received < 0 && errno == EINTR);
    if (received > 0)
        start_error = fmt::format("could not start {}{}: {}", job.command.front(),
                                  job.directory.empty() ? "" : " in " + job.directory.string(), error_text(exec_error));
    return pid;
}

// LOG QUOTES
struct LogSearch {
    std::string state;  // why no line was found, empty when the log was read
    std::string first_error;
    std::string last;
};

LogSearch search_log(const fs::path& path)
{
    LogSearch search;
    std::error_code error;
    const fs::file_status status = fs::status(path, error);
    if (status.type() == fs::file_type::not_found) {
        search.state = "is missing";
        return search;
    }
    std::ifstream stream(path);
    if (error || fs::is_directory(status) || !stream) {
        search.state = "cannot be read";
        return search;
    }

    for (std::string line; std::getline(stream, line);) {
        while (!line.empty() && (line.back() == '\r' || line.back() == ' ' || line.back() == '\t'))
            line.pop_back();
        if (line.empty())
            continue;
        if (search.first_error.empty() && names_error(line))
            search.first_error = line;
        search.last = line;
    }
    return search;
}

std::string quote_from_logs(const WorkerJob& job)
{
    std::vector<std::string> reasons;
    for (const fs::path& log : job.error_logs) {
        const LogSearch search = search_log(log);
        if (!search.first_error.empty())
            return fmt::format(", first error in {}: \"{}\"", log.string(), search.first_error);
        const std::string state = search.state.empty() ? "holds no error line" : search.state;
        reasons.push_back(fmt::format("{} {}", log.string(), state));
    }

    const fs::path own = job.folder / worker_log;
    const LogSearch search = search_log(own);
    if (!search.last.empty())
        return fmt::format(", last line of {}: \"{}\"", own.string(), search.last);
    reasons.push_back(fmt::format("{} {}", own.string(), search.state.empty() ? "is empty" : search.state));
    return fmt::format(", and no log line can be quoted ({})", fmt::join(reasons, ", "));
}

}  // namespace

// POOL
// Children are reaped with waitpid(-1), because waitpid cannot block on a chosen set of pids.
// The caller therefore must have no child of its own running while the pool runs, and a pid the
// pool did not start fails the run.
void run_workers(const std::vector<WorkerJob>& jobs, int max_workers, const std::function<void(std::size_t job)>& discard)
{
    if (max_workers < 1)
        fail("worker pool needs at least one worker, {} given", max_workers);
    for (const WorkerJob& job : jobs) {
        if (job.command.empty() || job.command.front().empty())
            fail("worker job {} has no program to run", job.name);
        if (job.folder.empty())
            fail("worker job {} has no run folder", job.name);
    }
    if (jobs.empty())
        return;

    const Descriptor input(::open("/dev/null", O_RDONLY | O_CLOEXEC));
    if (input.get() < 0)
        fail("worker pool cannot open /dev/null: {}", error_text(errno));
    std::vector<std::string> environment_texts = worker_environment();
    const std::vector<char*> environment = pointers_to(environment_texts);

    std::vector<Running> running;
    std::vector<Failure> failures;
    std::string stray;
    bool stopped = false;  // a failure is known, so no further job starts
    std::size_t next = 0;

    for (;;) {
        // START IN JOB ORDER
        while (!stopped && next < jobs.size() && running.size() < static_cast<std::size_t>(max_workers)) {
            const std::size_t index = next++;
            std::string start_error;
            std::string failure;
            const pid_t pid = start_worker(jobs[index], input.get(), environment, start_error, failure);
            if (pid < 0)
                failures.push_back({index, failure});
            else
                running.push_back({pid, index, start_error});
            stopped = pid < 0 || !start_error.empty();
        }
        if (running.empty())
            break;

        // REAP ONE
        int status = 0;
        const pid_t pid = ::waitpid(-1, &status, 0);
        if (pid < 0 && errno == EINTR)
            continue;
        if (pid < 0) {
            // Their results cannot be trusted, so the running workers are failed and discarded.
            const std::string reason = fmt::format("could not be waited for: {}", error_text(errno));
            for (const Running& worker : running)
                failures.push_back({worker.job, reason});
            running.clear();
            break;
        }

        const auto found =
            std::find_if(running.begin(), running.end(), [pid](const Running& worker) { return worker.pid == pid; });
        if (found == running.end()) {
            stray = fmt::format("reaped process {}, which it did not start", pid);
            stopped = true;
            continue;
        }
        if (!found->start_error.empty())
            failures.push_back({found->job, found->start_error});
        else if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
            failures.push_back({found->job, ending_of(status), true});
        stopped = stopped || !failures.empty();
        running.erase(found);
    }

    if (failures.empty() && stray.empty())
        return;

    // REPORT
    std::sort(failures.begin(), failures.end(),
              [](const Failure& first, const Failure& second) { return first.job < second.job; });
    if (discard)
        for (const Failure& failure : failures)
            discard(failure.job);

    std::string message;
    for (const Failure& failure : failures) {
        const WorkerJob& job = jobs[failure.job];
        message += fmt::format("{}worker job {} (folder {}) {}{}", message.empty() ? "" : "; ", job.name,
                               job.folder.string(), failure.ending, failure.ran ? quote_from_logs(job) : "");
    }
    if (!stray.empty())
        message += fmt::format("{}worker pool {}", message.empty() ? "" : "; ", stray);
    const std::size_t unstarted = jobs.size() - next;
    if (unstarted > 0)
        message += fmt::format("; {} {} not started", unstarted, unstarted == 1 ? "job was" : "jobs were");
    fail("{}", message);
}

// JOB SPLIT
std::vector<std::vector<std::size_t>> split_job_groups(const std::vector<std::size_t>& points, int workers)
{
    if (workers < 1)
        fail("the job split needs at least one worker, {} given", workers);

    std::vector<std::size_t> jobs(points.size());
    std::size_t total = 0;
    for (std::size_t group = 0; group < points.size(); ++group) {
        jobs[group] = points[group] > 0 ? 1 : 0;
        total += jobs[group];
    }

    // Points per job are compared as cross products, so that no rounding can break a tie.
    while (total < static_cast<std::size_t>(workers)) {
        std::optional<std::size_t> chosen;
        for (std::size_t group = 0; group < points.size(); ++group) {
            if (points[group] < min_points_per_job * (jobs[group] + 1))
                continue;
            if (!chosen || points[group] * jobs[*chosen] > points[*chosen] * jobs[group])
                chosen = group;
        }
        if (!chosen)
            break;
        ++jobs[*chosen];
        ++total;
    }

    std::vector<std::vector<std::size_t>> sizes(points.size());
    for (std::size_t group = 0; group < points.size(); ++group)
        for (std::size_t chunk = 0; chunk < jobs[group]; ++chunk)
            sizes[group].push_back(points[group] / jobs[group] + (chunk < points[group] % jobs[group] ? 1 : 0));
    return sizes;
}

int online_cores()
{
    cpu_set_t cores;
    CPU_ZERO(&cores);
    if (::sched_getaffinity(0, sizeof cores, &cores) == 0 && CPU_COUNT(&cores) > 0)
        return CPU_COUNT(&cores);

    const long online = ::sysconf(_SC_NPROCESSORS_ONLN);
    return online > 0 ? static_cast<int>(online) : 1;
}

std::optional<fs::path> find_on_path(std::string_view program)
{
    const char* variable = std::getenv("PATH");
    if (variable == nullptr)
        return std::nullopt;

    std::string_view list = variable;
    for (;;) {
        const std::size_t colon = list.find(':');
        const std::string_view folder = list.substr(0, colon);
        const fs::path candidate = fs::absolute(fs::path(folder.empty() ? "." : std::string(folder)) / program);
        std::error_code error;
        if (fs::is_regular_file(candidate, error) && ::access(candidate.c_str(), X_OK) == 0)
            return candidate;
        if (colon == std::string_view::npos)
            return std::nullopt;
        list.remove_prefix(colon + 1);
    }
}

}  // namespace wirco::spice
