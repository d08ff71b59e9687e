#pragma once

#include <stdexcept>
#include <string>

#include <fmt/format.h>

namespace wirco {

// Every input, run or fit failure is reported through this type and ends the command non-zero.
class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

template <typename... Args>
[[noreturn]] void fail(fmt::format_string<Args...> format, Args&&... args)
{
    throw Error(fmt::format(format, std::forward<Args>(args)...));
}

}  // namespace wirco
