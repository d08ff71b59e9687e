#pragma once

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <initializer_list>
#include <stdexcept>
#include <string>
#include <string_view>

#include <gtest/gtest.h>
#include <unistd.h>

#include "common/error.h"

namespace wirco::testing {

// A folder of its own under the system's temporary folder, removed with its content.
class TemporaryFolder {
public:
    explicit TemporaryFolder(const std::string& stem = "wirco")
    {
        std::string pattern = (std::filesystem::temp_directory_path() / (stem + "_XXXXXX")).string();
        if (::mkdtemp(pattern.data()) == nullptr)
            throw std::runtime_error("mkdtemp failed");
        path_ = std::filesystem::canonical(pattern);
    }
    ~TemporaryFolder()
    {
        std::error_code ignored;
        std::filesystem::remove_all(path_, ignored);
    }
    TemporaryFolder(const TemporaryFolder&) = delete;
    TemporaryFolder& operator=(const TemporaryFolder&) = delete;

    const std::filesystem::path& path() const { return path_; }

    std::filesystem::path write(const std::string& name, std::string_view text) const
    {
        const auto file = path_ / name;
        std::filesystem::create_directories(file.parent_path());
        std::ofstream stream(file, std::ios::binary | std::ios::trunc);
        stream << text;
        return file;
    }

private:
    std::filesystem::path path_;
};

inline std::filesystem::path kit_file(std::string_view relative)
{
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0')
        throw std::runtime_error("PDK_ROOT is not set, so the kit's files cannot be found");
    return std::filesystem::path(root) / relative;
}

inline std::string error_of(const std::function<void()>& call)
{
    try {
        call();
    } catch (const wirco::Error& error) {
        return error.what();
    }
    return {};
}

inline void expect_error(const std::function<void()>& call, std::initializer_list<std::string_view> parts)
{
    const std::string message = error_of(call);
    ASSERT_FALSE(message.empty()) << "no wirco::Error was thrown";
    for (const std::string_view part : parts)
        EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' missing from: " << message;
}

}  // namespace wirco::testing
