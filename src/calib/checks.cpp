#include "calib/checks.h"

#include <cmath>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "calib/periods.h"
#include "common/error.h"
#include "common/text.h"

namespace wirco::calib {

std::map<int, WorstError> worst_unseen_errors(const std::vector<UnseenRun>& runs)
{
    if (runs.empty())
        fail("no unseen run to judge");

    std::map<int, WorstError> worst;
    for (const UnseenRun& run : runs) {
        if (!(run.direct_ps > 0) || !std::isfinite(run.direct_ps) || !std::isfinite(run.surface_ps))
            fail("type {} at {}: direct {} ps and surface {} ps must be finite and the direct run positive",
                 type_numeral(run.type), run.point, run.direct_ps, run.surface_ps);
        const double error = std::abs(run.error_pct());
        const auto found = worst.find(run.type);
        if (found == worst.end() || error > found->second.abs_error_pct)
            worst[run.type] = {error, run.point};
    }
    return worst;
}

std::string unseen_runs_csv(const std::vector<UnseenRun>& runs)
{
    std::string text = "type,point,c_scale,r_scale,direct_ps,surface_ps,error_pct\n";
    for (const UnseenRun& run : runs)
        text += fmt::format("{},{},{:.3f},{:.3f},{:.4f},{:.4f},{:.5f}\n", type_numeral(run.type), run.point,
                            run.c_scale, run.r_scale, run.direct_ps, run.surface_ps, run.error_pct());
    return text;
}

double read_printed_value(const std::filesystem::path& log, std::string_view name)
{
    const std::regex pattern("^\\s*" + std::string(name) + "\\s*=\\s*(\\S+)\\s*$");
    std::istringstream stream(read_text(log));
    std::vector<std::string> values;
    for (std::string line; std::getline(stream, line);) {
        std::smatch match;
        if (std::regex_match(line, match, pattern))
            values.push_back(match[1]);
    }
    if (values.size() != 1)
        fail("{}: expected one '{} = number' line, found {}", log.string(), name, values.size());

    return parse_number(values.front(), fmt::format("{}: {}", log.string(), name));
}

}  // namespace wirco::calib
