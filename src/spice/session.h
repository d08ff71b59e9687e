#pragma once

#include <array>
#include <condition_variable>
#include <filesystem>
#include <fstream>
#include <functional>
#include <mutex>
#include <string>
#include <vector>

namespace wirco::spice {

// Sent before any deck is loaded, and written into the .spiceinit of every batch deck. num_threads comes first,
// because libngspice otherwise runs two OpenMP threads per session.
inline constexpr std::array<const char*, 5> session_settings = {"set num_threads=1", "set ng_nomodcheck",
                                                                "set ngbehavior=hsa", "set norefvalue",
                                                                "set numdgt=10"};

// A line in which ngspice reports a failed command, or a transient that stopped without converging
bool names_error(const std::string& line);

// One libngspice session. The library keeps global state, so a process holds one session at most.
class Session {
public:
    using DataSink = std::function<bool(double time_s, double value_v)>;  // true stops the run

    explicit Session(const std::filesystem::path& log_path);
    ~Session();
    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    // Fails on any "Error" or "no such" line that the command printed, because ngspice
    // reports a failed command only as text.
    void command(const std::string& line);
    void note(const std::string& line);  // into the run log only
    void load_circuit(const std::vector<std::string>& lines);
    double read_parameter(const std::string& device, const std::string& parameter);

    // Runs a transient in ngspice's background thread and feeds every accepted time point of
    // the probe vector to sink. The run is halted once sink returns true or the analysis ends.
    void transient(const std::string& tran_arguments, const std::string& probe, const DataSink& sink);

    const std::string& version() const { return version_; }
    int simulated_points() const { return points_; }

    // CALLBACK ENTRIES
    void on_text(const char* text);
    void on_exit(int status, bool unload, bool quit);
    void on_init_data(void* info);
    void on_data(void* values);
    void on_background(bool stopped);

private:
    void check_alive() const;
    void throw_on_error(const std::string& what);

    std::mutex text_mutex_;  // SendChar also arrives from the background thread
    std::ofstream log_;
    std::string version_;
    std::vector<std::string> errors_;
    bool capture_ = false;
    std::vector<std::string> captured_;

    std::mutex mutex_;
    std::condition_variable changed_;
    bool dead_ = false;
    int exit_status_ = 0;
    bool running_ = false;
    bool stop_requested_ = false;
    std::string probe_;
    int probe_index_ = -1;
    int scale_index_ = -1;
    const DataSink* sink_ = nullptr;
    std::string sink_error_;
    int points_ = 0;
};

}  // namespace wirco::spice
