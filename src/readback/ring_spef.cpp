#include "readback/ring_spef.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "common/error.h"
#include "common/text.h"

namespace wirco::readback {

SpefFile read_ring_spef(const std::filesystem::path& path, const writers::CutRing& ring)
{
    if (!std::filesystem::is_regular_file(path))
        fail("{} is missing, so the SPEF of {} cannot be read back", path.string(), ring.module);
    SpefFile spef = parse_spef(read_text(path), path.string());
    if (spef.design != ring.module)
        fail("{} describes design {}, not {}", path.string(), spef.design, ring.module);

    // NETS
    for (const SpefNet& net : spef.nets)
        if (std::ranges::none_of(ring.nets, [&](const writers::CutNet& stage) { return stage.name == net.name; }))
            fail("{}:{}: net {} is not a stage net of {}", path.string(), net.line, net.name, ring.module);
    for (const writers::CutNet& stage : ring.nets)
        if (std::ranges::none_of(spef.nets, [&](const SpefNet& net) { return net.name == stage.name; }))
            fail("{} holds no *D_NET for stage net {} of {}, which would be timed without its wire", path.string(),
                 stage.name, ring.module);
    return spef;
}

// UNIT LINES
bool beyond_unit_factor(double ratio)
{
    return !std::isfinite(ratio) || !(ratio <= unit_suspect_factor) || !(ratio >= 1 / unit_suspect_factor);
}

void require_units_agree(const SpefFile& spef, const SpefNet& net, double expected_ohm, double expected_ff)
{
    const auto check = [&](const char* quantity, double value, double expected, const char* unit,
                           const SpefLine& line) {
        const double ratio = value / expected;
        if (beyond_unit_factor(ratio))
            fail("{}:{}: net {} holds {:.6g} {} of {}, {:.4g} times the {:.6g} {} expected, so the unit line '{}' "
                 "disagrees with the values",
                 spef.source, line.number, net.name, value, unit, quantity, ratio, expected, unit, line.text);
    };
    check("resistance", net.res_sum_ohm, expected_ohm, "ohm", spef.r_unit);
    check("capacitance", net.cap_sum_ff, expected_ff, "fF", spef.c_unit);
}

std::string unit_lines(const SpefFile& spef)
{
    return fmt::format("{0}:{1} {2} and {0}:{3} {4}", spef.source, spef.c_unit.number, spef.c_unit.text,
                       spef.r_unit.number, spef.r_unit.text);
}

}  // namespace wirco::readback
