#include "readback/net_check.h"

#include <algorithm>
#include <cmath>

#include "common/error.h"

namespace wirco::readback {

NetComparison compare_nets(const std::vector<WrittenNet>& written, const std::vector<ExpectedNet>& expected,
                           double limit)
{
    if (!std::isfinite(limit) || !(limit >= 0.0))
        fail("net comparison: limit {} is not a finite non-negative number", limit);
    if (written.empty() || expected.empty())
        fail("net comparison: {} written nets against {} expected nets", written.size(), expected.size());

    const auto same = [](const std::string& design, const std::string& net) {
        return [&design, &net](const auto& entry) { return entry.design == design && entry.net == net; };
    };
    for (const ExpectedNet& entry : expected) {
        if (std::ranges::count_if(expected, same(entry.design, entry.net)) != 1)
            fail("net comparison: {} net {} is expected more than once", entry.design, entry.net);
        if (std::ranges::none_of(written, same(entry.design, entry.net)))
            fail("net comparison: {} net {} is missing from the written nets", entry.design, entry.net);
    }

    NetComparison worst{.design = {}, .net = {}, .quantity = {}, .relative_error = -1.0, .passed = false};
    for (const WrittenNet& entry : written) {
        if (std::ranges::count_if(written, same(entry.design, entry.net)) != 1)
            fail("net comparison: {} net {} is written more than once", entry.design, entry.net);
        const auto match = std::ranges::find_if(expected, same(entry.design, entry.net));
        if (match == expected.end())
            fail("net comparison: {} net {} is written but no stage wire of that name is expected", entry.design,
                 entry.net);

        const std::pair<const char*, std::pair<double, double>> quantities[] = {
            {"R", {entry.ohm, match->ohm}},
            {"C", {entry.ff, match->ff}},
            {"total", {entry.declared_ff, entry.cap_sum_ff}},
        };
        for (const auto& [quantity, values] : quantities) {
            const auto [value, reference] = values;
            if (!std::isfinite(value) || !std::isfinite(reference) || !(reference > 0.0))
                fail("net comparison: {} net {} {} is {} against {}", entry.design, entry.net, quantity, value,
                     reference);
            const double error = std::abs(value / reference - 1.0);
            if (error > worst.relative_error)
                worst = {entry.design, entry.net, quantity, error, false};
        }
    }
    worst.passed = worst.relative_error <= limit;
    return worst;
}

}  // namespace wirco::readback
