#pragma once

#include <filesystem>
#include <memory>
#include <string>
#include <string_view>

namespace wirco::spice {

class Sha256 {
public:
    Sha256();
    ~Sha256();
    Sha256(const Sha256&) = delete;
    Sha256& operator=(const Sha256&) = delete;

    void update(std::string_view data);
    std::string hex_digest();  // ends the hash; a later update fails

private:
    struct Context;
    std::unique_ptr<Context> context_;
    bool finished_ = false;
};

std::string sha256_hex(std::string_view data);
std::string sha256_file_hex(const std::filesystem::path& file);

}  // namespace wirco::spice
