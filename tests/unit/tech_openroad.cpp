#include <sys/wait.h>

#include <algorithm>
#include <array>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <initializer_list>
#include <limits>
#include <optional>
#include <sstream>
#include <string>
#include <string_view>
#include <vector>

#include <fmt/format.h>
#include <fmt/ranges.h>
#include <gtest/gtest.h>

#include "support.h"

#include "common/error.h"
#include "tech/lef.h"

namespace {

using wirco::testing::error_of;
using wirco::testing::expect_error;

using wirco::tech::LayerRc;
using wirco::tech::TechLef;
using wirco::tech::compare_layer_rc;

constexpr double layer_rc_limit = 0.001;   // D2, 0.1% on every routing layer
constexpr double per_kilo = 1000.0;        // kohm to ohm, pF to fF

const std::filesystem::path source_dir{WIRCO_SOURCE_DIR};

std::filesystem::path pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') {
        wirco::fail("PDK_ROOT is not set, so the kit's tech LEF and Liberty cannot be found");
    }
    return root;
}

std::filesystem::path kit_tech_lef()
{
    return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef";
}

std::filesystem::path kit_tt_liberty()
{
    return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

// OPENROAD OUTPUT
struct TableRow {
    std::string layer;
    std::string resistance;    // as printed, kohm/um
    std::string capacitance;   // as printed, pF/um
};

struct FullRow {
    std::string layer;
    double resistance;    // kohm/um
    double capacitance;   // pF/um
};

std::vector<std::string> words(std::string_view line)
{
    std::vector<std::string> result;
    std::istringstream stream{std::string(line)};
    for (std::string word; stream >> word;) {
        result.push_back(word);
    }
    return result;
}

std::optional<double> to_number(std::string_view text)
{
    double value = 0.0;
    const char* end = text.data() + text.size();
    auto [stop, status] = std::from_chars(text.data(), end, value);
    if (text.empty() || status != std::errc() || stop != end || !std::isfinite(value)) {
        return std::nullopt;
    }
    return value;
}

// Reads everything sta/layer_rc_lef.tcl prints, fails on any line it does not know, and returns
// the full-precision values in ohm/um and fF/um after holding them to the three-digit table.
std::vector<LayerRc> parse_layer_rc_output(std::string_view output)
{
    enum class Section { outside, wire, via, done };
    Section section = Section::outside;
    bool in_report = false;
    std::optional<std::string> wire_units;
    std::optional<std::array<std::string, 3>> units;
    std::optional<int> routing_layers;
    std::vector<TableRow> table;
    std::vector<FullRow> full;

    std::istringstream stream{std::string(output)};
    int number = 0;
    for (std::string line; std::getline(stream, line);) {
        ++number;
        const auto unparsed = [&] { wirco::fail("OpenROAD output line {} is not understood: {}", number, line); };
        const std::vector<std::string> fields = words(line);

        if (line.starts_with("[INFO ")) {
            continue;
        }
        if (line == "begin report_layer_rc" && section == Section::outside && !in_report) {
            in_report = true;
            continue;
        }
        if (line == "end report_layer_rc" && in_report) {
            in_report = false;
            section = Section::done;
            continue;
        }

        if (in_report) {
            // Separators, blank lines, column headers and unit rows of report_layer_rc.
            if (fields.empty() || line.find_first_not_of('-') == std::string::npos) {
                continue;
            }
            const std::string joined = fmt::format("{}", fmt::join(fields, " "));
            if (joined == "Layer | Unit Resistance | Unit Capacitance") {
                section = Section::wire;
            } else if (joined == "Layer | Via Resistance") {
                section = Section::via;
            } else if (section == Section::wire && fields.size() == 4 && fields[0] == "|" &&
                       fields[2] == "|" && fields[1].starts_with("(") && !wire_units) {
                wire_units = fields[1] + " " + fields[3];
            } else if (section == Section::via && fields.size() == 2 && fields[0] == "|" &&
                       fields[1].starts_with("(")) {
                continue;
            } else if (section == Section::wire && fields.size() == 5 && fields[1] == "|" &&
                       fields[3] == "|" && to_number(fields[2]) && to_number(fields[4])) {
                table.push_back({fields[0], fields[2], fields[4]});
            } else if (section == Section::via && fields.size() == 3 && fields[1] == "|" &&
                       to_number(fields[2])) {
                continue;
            } else {
                unparsed();
            }
            continue;
        }

        if (fields.size() == 4 && fields[0] == "units" && !units) {
            units = std::array<std::string, 3>{fields[1], fields[2], fields[3]};
        } else if (fields.size() == 2 && fields[0] == "routing_layers" && !routing_layers) {
            const auto count = to_number(fields[1]);
            if (!count || *count < 1 || *count != std::floor(*count)) {
                unparsed();
            }
            routing_layers = static_cast<int>(*count);
        } else if (fields.size() == 4 && fields[0] == "layer_rc" && to_number(fields[2]) &&
                   to_number(fields[3])) {
            full.push_back({fields[1], *to_number(fields[2]), *to_number(fields[3])});
        } else {
            unparsed();
        }
    }

    if (section != Section::done || !units || !routing_layers || !wire_units) {
        wirco::fail("OpenROAD output is incomplete (report, units or layer count missing)");
    }
    const auto& [resistance_unit, capacitance_unit, distance_unit] = *units;
    if (resistance_unit != "kohm" || capacitance_unit != "pF" || distance_unit != "um") {
        wirco::fail("OpenROAD units are {} {} {}, not kohm pF um", resistance_unit, capacitance_unit,
                    distance_unit);
    }
    const std::string expected_units = fmt::format("({0}/{2}) ({1}/{2})", resistance_unit,
                                                   capacitance_unit, distance_unit);
    if (*wire_units != expected_units) {
        wirco::fail("report_layer_rc prints {} where {} was expected", *wire_units, expected_units);
    }
    if (static_cast<int>(full.size()) != *routing_layers || table.size() != full.size()) {
        wirco::fail("OpenROAD has {} routing layers, {} full-precision rows and {} table rows",
                    *routing_layers, full.size(), table.size());
    }

    std::vector<LayerRc> result;
    for (std::size_t i = 0; i < full.size(); ++i) {
        const FullRow& row = full[i];
        const TableRow& printed = table[i];
        if (row.layer != printed.layer) {
            wirco::fail("row {} is layer {} at full precision and {} in report_layer_rc", i + 1, row.layer,
                        printed.layer);
        }
        const std::string resistance = fmt::format("{:.2e}", row.resistance);
        const std::string capacitance = fmt::format("{:.2e}", row.capacitance);
        if (resistance != printed.resistance || capacitance != printed.capacitance) {
            wirco::fail("layer {}: full precision rounds to {} and {}, report_layer_rc prints {} and {}",
                        row.layer, resistance, capacitance, printed.resistance, printed.capacitance);
        }
        result.push_back({row.layer, row.resistance * per_kilo, row.capacitance * per_kilo});
    }
    return result;
}

std::string shell_quoted(const std::string& text)
{
    std::string quoted = "'";
    for (const char c : text) {
        quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    }
    return quoted + "'";
}

std::vector<LayerRc> openroad_layer_rc(const std::filesystem::path& lef,
                                       const std::filesystem::path& liberty)
{
    const std::string command = fmt::format(
        "WIRCO_TECH_LEF={} WIRCO_LIBERTY={} timeout 600 openroad -no_init -no_splash -exit {} 2>&1",
        shell_quoted(lef.string()), shell_quoted(liberty.string()),
        shell_quoted((source_dir / "sta/layer_rc_lef.tcl").string()));
    FILE* pipe = popen(command.c_str(), "r");
    if (pipe == nullptr) {
        wirco::fail("cannot start: {}", command);
    }
    std::string output;
    std::array<char, 4096> buffer{};
    for (std::size_t count; (count = std::fread(buffer.data(), 1, buffer.size(), pipe)) > 0;) {
        output.append(buffer.data(), count);
    }
    const int status = pclose(pipe);
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        wirco::fail("openroad ended with status {} on {}:\n{}", status, lef.string(), output);
    }
    return parse_layer_rc_output(output);
}

std::vector<LayerRc> reader_layer_rc(const TechLef& lef)
{
    std::vector<LayerRc> result;
    for (const auto& layer : lef.routing_layers()) {
        const auto wire = lef.wire_at_min_width(layer.name);
        result.push_back({layer.name, wire.ohm_per_um, wire.ff_per_um});
    }
    return result;
}

// AGAINST OPENROAD
TEST(TechOpenroad, KitTechLefMatchesOpenroad)
{
    const TechLef lef = TechLef::read(kit_tech_lef());
    const auto reference = openroad_layer_rc(kit_tech_lef(), kit_tt_liberty());
    ASSERT_EQ(reference.size(), lef.routing_layers().size());

    const auto worst = compare_layer_rc(reader_layer_rc(lef), reference, layer_rc_limit);
    RecordProperty("worst_layer", worst.layer);
    RecordProperty("worst_error_pct", fmt::format("{:.3e}", worst.relative_error * 100));
    EXPECT_TRUE(worst.passed) << "worst layer " << worst.layer << " " << worst.quantity << " off by "
                              << worst.relative_error * 100 << "%";
}

TEST(TechOpenroad, ScaledUnitsFixtureMatchesOpenroad)
{
    const auto fixture = source_dir / "tests/cases/lef/scaled_units.lef";
    const TechLef lef = TechLef::read(fixture);
    const auto reference = openroad_layer_rc(fixture, kit_tt_liberty());

    const auto worst = compare_layer_rc(reader_layer_rc(lef), reference, layer_rc_limit);
    EXPECT_TRUE(worst.passed) << "worst layer " << worst.layer << " " << worst.quantity << " off by "
                              << worst.relative_error * 100 << "%";
}

TEST(TechOpenroad, MissingLefFails)
{
    expect_error([&] { openroad_layer_rc(source_dir / "tests/cases/lef/missing.lef", kit_tt_liberty()); },
                 {"openroad ended with status", "missing.lef"});
}

// OUTPUT PARSER
constexpr std::string_view good_output = R"([INFO ODB-0227] LEF file: case.lef, created 4 layers
begin report_layer_rc
   Layer   | Unit Resistance | Unit Capacitance 
           |       (kohm/um) |          (pF/um)
------------------------------------------------
        m1 |        4.00e-04 |         7.00e-05
        m2 |        1.25e-04 |         8.80e-05
------------------------------------------------

   Layer   | Via Resistance 
           |         (kohm) 
----------------------------
        v1 |       2.50e-03 
----------------------------
end report_layer_rc
units kohm pF um
routing_layers 2
layer_rc m1 0.00039999999899009708 7.0000000102973193e-05
layer_rc m2 0.00012499999968440534 8.8000000129452016e-05
)";

std::string replaced(std::string_view text, std::string_view from, std::string_view to)
{
    std::string result(text);
    const std::size_t at = result.find(from);
    if (at == std::string::npos || result.find(from, at + 1) != std::string::npos) {
        wirco::fail("test text must hold '{}' exactly once", from);
    }
    return result.replace(at, from.size(), to);
}

TEST(TechOpenroad, OutputParserReadsEveryLayer)
{
    const auto rows = parse_layer_rc_output(good_output);
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].layer, "m1");
    EXPECT_NEAR(rows[0].ohm_per_um, 0.4, 1e-8);
    EXPECT_NEAR(rows[0].ff_per_um, 0.07, 1e-8);
    EXPECT_EQ(rows[1].layer, "m2");
    EXPECT_NEAR(rows[1].ohm_per_um, 0.125, 1e-8);
    EXPECT_NEAR(rows[1].ff_per_um, 0.088, 1e-8);
}

TEST(TechOpenroad, OutputParserFailsOnBadOutput)
{
    const std::string last_row = "layer_rc m2 0.00012499999968440534 8.8000000129452016e-05\n";
    expect_error([&] { parse_layer_rc_output(std::string(good_output) + "something else\n"); },
                 {"line 20 is not understood"});
    expect_error([&] { parse_layer_rc_output(replaced(good_output, last_row, "")); },
                 {"2 routing layers, 1 full-precision rows and 2 table rows"});
    expect_error([&] { parse_layer_rc_output(replaced(good_output, "0.00012499999968440534", "0.0001249x")); },
                 {"line 19 is not understood"});
    expect_error([&] { parse_layer_rc_output(replaced(good_output, "1.25e-04 |", "1.26e-04 |")); },
                 {"layer m2", "report_layer_rc prints 1.26e-04"});
    expect_error([&] { parse_layer_rc_output(replaced(good_output, "layer_rc m2", "layer_rc m3")); },
                 {"layer m3 at full precision and m2"});
    expect_error([&] { parse_layer_rc_output(replaced(good_output, "units kohm pF um", "units ohm pF um")); },
                 {"not kohm pF um"});
    expect_error([&] { parse_layer_rc_output(replaced(good_output, "(kohm/um)", "(ohm/um)")); },
                 {"report_layer_rc prints (ohm/um) (pF/um)"});
    expect_error([&] { parse_layer_rc_output(replaced(good_output, "[INFO ODB-0227]", "[WARNING ODB-0227]")); },
                 {"line 1 is not understood"});
    expect_error([&] { parse_layer_rc_output(replaced(good_output, "end report_layer_rc\n", "")); },
                 {"not understood"});
    expect_error([&] { parse_layer_rc_output(""); }, {"incomplete"});
}

// COMPARISON LIMIT
std::vector<LayerRc> reference_set()
{
    return {{"m1", 0.9, 0.085}, {"m2", 0.45, 0.078}, {"m3", 0.16, 0.086}};
}

std::vector<LayerRc> off_by(std::vector<LayerRc> set, std::string_view layer, double r_factor, double c_factor)
{
    for (auto& entry : set) {
        if (entry.layer == layer) {
            entry.ohm_per_um *= r_factor;
            entry.ff_per_um *= c_factor;
        }
    }
    return set;
}

TEST(TechOpenroad, CompareFailsJustPastLimit)
{
    const auto over_r = compare_layer_rc(off_by(reference_set(), "m2", 1.0011, 1.0), reference_set(), layer_rc_limit);
    EXPECT_FALSE(over_r.passed);
    EXPECT_EQ(over_r.layer, "m2");
    EXPECT_EQ(over_r.quantity, "R");
    EXPECT_NEAR(over_r.relative_error, 0.0011, 1e-12);

    const auto over_c = compare_layer_rc(off_by(reference_set(), "m2", 1.0, 0.9989), reference_set(), layer_rc_limit);
    EXPECT_FALSE(over_c.passed);
    EXPECT_EQ(over_c.quantity, "C");

    const auto under_r = compare_layer_rc(off_by(reference_set(), "m2", 1.0009, 1.0), reference_set(), layer_rc_limit);
    EXPECT_TRUE(under_r.passed);
    EXPECT_NEAR(under_r.relative_error, 0.0009, 1e-12);

    const auto under_c = compare_layer_rc(off_by(reference_set(), "m2", 1.0, 0.9991), reference_set(), layer_rc_limit);
    EXPECT_TRUE(under_c.passed);
}

TEST(TechOpenroad, CompareNamesWorstLayerFirstOrLast)
{
    auto ours = off_by(off_by(off_by(reference_set(), "m1", 1.0012, 1.0), "m2", 1.0, 1.0002), "m3", 1.0005, 1.0);
    const auto first = compare_layer_rc(ours, reference_set(), layer_rc_limit);
    EXPECT_EQ(first.layer, "m1");
    EXPECT_FALSE(first.passed);

    ours = off_by(off_by(off_by(reference_set(), "m1", 1.0005, 1.0), "m2", 1.0, 1.0002), "m3", 1.0, 0.9988);
    const auto last = compare_layer_rc(ours, reference_set(), layer_rc_limit);
    EXPECT_EQ(last.layer, "m3");
    EXPECT_EQ(last.quantity, "C");
    EXPECT_FALSE(last.passed);

    std::vector<LayerRc> reversed = reference_set();
    std::ranges::reverse(reversed);
    const auto shuffled = compare_layer_rc(off_by(reference_set(), "m3", 1.0012, 1.0), reversed, layer_rc_limit);
    EXPECT_EQ(shuffled.layer, "m3");
}

TEST(TechOpenroad, CompareFailsOnMissingOrBadLayers)
{
    auto short_set = reference_set();
    short_set.pop_back();
    expect_error([&] { compare_layer_rc(short_set, reference_set(), layer_rc_limit); },
                 {"reference layer m3 is missing from ours"});
    expect_error([&] { compare_layer_rc(reference_set(), short_set, layer_rc_limit); },
                 {"layer m3 is missing from the reference"});
    expect_error([&] { compare_layer_rc({}, reference_set(), layer_rc_limit); }, {"0 of our layers"});

    auto doubled = reference_set();
    doubled.push_back(doubled.front());
    expect_error([&] { compare_layer_rc(doubled, reference_set(), layer_rc_limit); }, {"m1 more than once"});
    expect_error([&] { compare_layer_rc(reference_set(), doubled, layer_rc_limit); }, {"m1 more than once"});

    expect_error([&] { compare_layer_rc(reference_set(), off_by(reference_set(), "m2", 0.0, 1.0), layer_rc_limit); },
                 {"layer m2 R"});
    expect_error([&] { compare_layer_rc(off_by(reference_set(), "m2", 1.0, std::numeric_limits<double>::quiet_NaN()), reference_set(), layer_rc_limit); },
                 {"layer m2 C"});
    expect_error([&] { compare_layer_rc(reference_set(), reference_set(), -0.001); }, {"limit"});
}

}  // namespace
