#pragma once

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>

#include <sys/wait.h>

namespace wirco::testing {

inline const std::filesystem::path root = WIRCO_SOURCE_DIR;
inline const std::filesystem::path binary = WIRCO_BINARY;

// The main job's output folder, written once by the ctest fixture main_job
inline const std::filesystem::path main_job = WIRCO_MAIN_JOB;

// For a case that calibrates inputs of its own and needs no run of its own: its engine finds the corners in
// the main job's cache.
inline std::string main_job_cache()
{
    return " --read-cache " + (main_job / "cache").string();
}

struct Outcome {
    int status = -1;
    std::string output;
};

// Runs wirco on the project at project_root, this one unless given.
inline Outcome run_wirco(const std::string& arguments, const std::filesystem::path& output,
                         const std::filesystem::path& project_root = root)
{
    const std::string command = binary.string() + " --root " + project_root.string() + " " + arguments + " > " +
                                output.string() + " 2>&1";
    const int raw = std::system(command.c_str());
    Outcome outcome;
    outcome.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    std::ifstream stream(output);
    std::stringstream text;
    text << stream.rdbuf();
    outcome.output = text.str();
    return outcome;
}

// The second opinion on a hash is the system's own sha256sum.
inline std::string sha256sum(const std::filesystem::path& file)
{
    const std::string command = "sha256sum '" + file.string() + "'";
    FILE* pipe = ::popen(command.c_str(), "r");
    if (pipe == nullptr)
        return {};
    char digest[65] = {};
    const std::size_t read = std::fread(digest, 1, 64, pipe);
    ::pclose(pipe);
    return read == 64 ? std::string(digest, 64) : std::string{};
}

// The number in the first match group of the first line that pattern matches, NaN when none does
inline double printed_number(const std::string& output, const std::string& pattern)
{
    const std::regex line{pattern, std::regex::multiline};
    std::smatch match;
    if (!std::regex_search(output, match, line))
        return NAN;
    return std::stod(match[1]);
}

}  // namespace wirco::testing
