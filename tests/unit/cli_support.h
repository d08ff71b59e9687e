#pragma once

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include <sys/wait.h>

namespace wirco::testing {

inline const std::filesystem::path root = WIRCO_SOURCE_DIR;
inline const std::filesystem::path binary = WIRCO_BINARY;

struct Outcome {
    int status = -1;
    std::string output;
};

inline Outcome run_wirco(const std::string& arguments, const std::filesystem::path& output)
{
    const std::string command = binary.string() + " --root " + root.string() + " " + arguments + " > " +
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

}  // namespace wirco::testing
