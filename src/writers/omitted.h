#pragma once

#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

namespace wirco::writers {

// A type left out of the written SPEF and Verilog because its OpenSTA ring path misses
struct OmittedType {
    int type = 0;
    std::string reason;  // the measured error and why
};

// Rows "spef-typeN  reason", with # comments and blank lines. Another key, a type given twice and a key without
// a reason fail.
std::vector<OmittedType> parse_omitted_types(std::string_view text, const std::string& source);
std::vector<OmittedType> read_omitted_types(const std::filesystem::path& path);

const OmittedType* find_omitted(const std::vector<OmittedType>& list, int type);

}  // namespace wirco::writers
