#include "spice/session.h"

#include <cstring>
#include <exception>

#include <ngspice/sharedspice.h>

#include "common/error.h"
#include "common/text.h"

namespace wirco::spice {

namespace {

bool session_open = false;

Session* owner(void* user) { return static_cast<Session*>(user); }

int send_char(char* text, int, void* user)
{
    owner(user)->on_text(text);
    return 0;
}

int send_stat(char* text, int, void* user)
{
    owner(user)->on_text(text);
    return 0;
}

int controlled_exit(int status, NG_BOOL unload, NG_BOOL quit, int, void* user)
{
    owner(user)->on_exit(status, unload, quit);
    return 0;
}

int send_data(pvecvaluesall values, int, int, void* user)
{
    owner(user)->on_data(values);
    return 0;
}

int send_init_data(pvecinfoall info, int, void* user)
{
    owner(user)->on_init_data(info);
    return 0;
}

int background_running(NG_BOOL not_running, int, void* user)
{
    owner(user)->on_background(not_running);
    return 0;
}

std::string strip_stream(const char* text)
{
    std::string line(text);
    for (const char* prefix : {"stdout ", "stderr "})
        if (line.rfind(prefix, 0) == 0)
            return line.substr(std::strlen(prefix));
    return line;
}

}  // namespace

bool names_error(const std::string& line)
{
    return line.rfind("Error", 0) == 0 || line.find("no such") != std::string::npos ||
           line.find("Timestep too small") != std::string::npos;
}

Session::Session(const std::filesystem::path& log_path)
{
    if (session_open)
        fail("a process holds one ngspice session, and one is already open");
    session_open = true;

    std::filesystem::create_directories(log_path.parent_path());
    log_.open(log_path, std::ios::out | std::ios::trunc);
    if (!log_)
        fail("cannot write the run log {}", log_path.string());

    ngSpice_Init(send_char, send_stat, controlled_exit, send_data, send_init_data, background_running, this);

    for (const char* setting : session_settings)
        command(setting);

    capture_ = true;
    captured_.clear();
    command("version -s");
    capture_ = false;
    for (const std::string& line : captured_)
        if (line.find("ngspice") != std::string::npos)
            version_ += line;
    if (version_.empty())
        fail("ngspice printed no version line");
}

Session::~Session()
{
    if (!dead_ && running_)
        ngSpice_Command(const_cast<char*>("bg_halt"));
    session_open = false;
}

// CALLBACKS

void Session::on_text(const char* text)
{
    const std::string line = strip_stream(text);
    std::lock_guard lock(text_mutex_);
    if (log_)
        log_ << line << '\n';
    // Flushed at once, so that a worker killed after an error still leaves the line for its failure message
    if (names_error(line)) {
        errors_.push_back(line);
        log_.flush();
    }
    if (capture_)
        captured_.push_back(line);
}

void Session::on_exit(int status, bool unload, bool quit)
{
    std::scoped_lock lock(mutex_, text_mutex_);
    dead_ = true;
    exit_status_ = status;
    if (log_)
        log_ << "ngspice asked to exit with status " << status << (unload ? ", unload" : "")
             << (quit ? ", on quit" : ", on an error") << '\n';
    changed_.notify_all();
}

void Session::on_init_data(void* data)
{
    const auto* info = static_cast<pvecinfoall>(data);
    std::lock_guard lock(mutex_);
    probe_index_ = -1;
    scale_index_ = -1;
    for (int index = 0; index < info->veccount; ++index) {
        const std::string name = lower(info->vecs[index]->vecname);
        if (name == probe_ || name == "v(" + probe_ + ")")
            probe_index_ = index;
        if (name == "time")
            scale_index_ = index;
    }
}

void Session::on_data(void* data)
{
    const auto* values = static_cast<pvecvaluesall>(data);
    std::lock_guard lock(mutex_);
    if (sink_ == nullptr || stop_requested_)
        return;
    if (probe_index_ < 0 || scale_index_ < 0 || probe_index_ >= values->veccount
        || scale_index_ >= values->veccount) {
        sink_error_ = "the probe vector " + probe_ + " or the time scale is not in the plot";
        stop_requested_ = true;
        changed_.notify_all();
        return;
    }

    ++points_;
    try {
        if ((*sink_)(values->vecsa[scale_index_]->creal, values->vecsa[probe_index_]->creal)) {
            stop_requested_ = true;
            changed_.notify_all();
        }
    } catch (const std::exception& error) {
        sink_error_ = error.what();
        stop_requested_ = true;
        changed_.notify_all();
    }
}

void Session::on_background(bool not_running)
{
    std::lock_guard lock(mutex_);
    running_ = !not_running;
    changed_.notify_all();
}

// COMMANDS

void Session::check_alive() const
{
    if (dead_)
        fail("the ngspice session has exited (status {}); see the run log", exit_status_);
}

void Session::throw_on_error(const std::string& what)
{
    std::lock_guard lock(text_mutex_);
    if (errors_.empty())
        return;
    std::string message = what + ": " + errors_.front();
    errors_.clear();
    throw Error(message);
}

void Session::command(const std::string& line)
{
    check_alive();
    {
        std::lock_guard lock(text_mutex_);
        errors_.clear();
        if (log_)
            log_ << "> " << line << '\n';
    }
    std::string text = line;
    const int status = ngSpice_Command(text.data());
    check_alive();
    throw_on_error("ngspice command '" + line + "' failed");
    if (status != 0)
        fail("ngspice command '{}' returned {}", line, status);
}

void Session::note(const std::string& line)
{
    std::lock_guard lock(text_mutex_);
    if (log_)
        log_ << "# " << line << '\n';
}

void Session::load_circuit(const std::vector<std::string>& lines)
{
    check_alive();
    {
        std::lock_guard lock(text_mutex_);
        errors_.clear();
    }
    std::vector<std::string> copy = lines;
    std::vector<char*> pointers;
    pointers.reserve(copy.size() + 1);
    for (std::string& line : copy)
        pointers.push_back(line.data());
    pointers.push_back(nullptr);

    const int status = ngSpice_Circ(pointers.data());
    check_alive();
    throw_on_error("ngspice could not load the deck");
    if (status != 0)
        fail("ngspice could not load the deck (status {})", status);
}

double Session::read_parameter(const std::string& device, const std::string& parameter)
{
    command("let wirco_readback = @" + device + "[" + parameter + "]");
    std::string name = "wirco_readback";
    const pvector_info info = ngGet_Vec_Info(name.data());
    if (info == nullptr || info->v_length != 1 || info->v_realdata == nullptr)
        fail("ngspice gave no value for @{}[{}]", device, parameter);
    return info->v_realdata[0];
}

void Session::transient(const std::string& tran_arguments, const std::string& probe, const DataSink& sink)
{
    check_alive();
    {
        std::lock_guard lock(mutex_);
        probe_ = lower(probe);
        probe_index_ = -1;
        scale_index_ = -1;
        sink_ = &sink;
        sink_error_.clear();
        stop_requested_ = false;
        running_ = true;
        points_ = 0;
    }

    // The sink is a local of the caller, so the thread is stopped before any error leaves here.
    std::exception_ptr start_error;
    try {
        command("bg_tran " + tran_arguments);
    } catch (...) {
        start_error = std::current_exception();
        std::lock_guard lock(mutex_);
        stop_requested_ = true;
        if (!ngSpice_running()) {
            sink_ = nullptr;
            running_ = false;
        }
    }

    // Wait for the sink to be satisfied or for the analysis to end, then stop the thread.
    {
        std::unique_lock lock(mutex_);
        changed_.wait(lock, [this] { return stop_requested_ || !running_ || dead_; });
    }
    if (ngSpice_running()) {
        std::string halt = "bg_halt";
        ngSpice_Command(halt.data());
    }
    {
        std::unique_lock lock(mutex_);
        changed_.wait(lock, [this] { return !running_ || dead_; });
        sink_ = nullptr;
    }

    if (start_error)
        std::rethrow_exception(start_error);
    check_alive();
    throw_on_error("the transient run failed");
    if (!sink_error_.empty())
        throw Error(sink_error_);
}

}  // namespace wirco::spice
