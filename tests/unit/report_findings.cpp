#include <array>
#include <cmath>
#include <filesystem>
#include <map>
#include <optional>
#include <regex>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "support.h"

#include "calib/fit.h"
#include "calib/periods.h"
#include "calib/points.h"
#include "common/text.h"
#include "report/findings.h"

namespace wirco::report {
namespace {

using nlohmann::json;
using wirco::testing::error_of;
using wirco::testing::expect_error;
using wirco::testing::TemporaryFolder;

// SKY130 SETUP
const std::array<calib::ScalePoint, 5> sky130_corners = {{
    {"nominal", 1.00, 1.00},
    {"Cmax", 1.17, 0.78},
    {"Cmin", 0.83, 1.22},
    {"RCmax", 0.92, 1.25},
    {"RCmin", 1.08, 0.75},
}};

// met1 at 0.14 um and 0.28 um, from the kit's tech LEF
FindingsSetup met1_setup()
{
    FindingsSetup setup;
    setup.wires = {{1, 100.0, 0.14}, {2, 1000.0, 0.14}, {3, 1000.0, 0.28}, {4, 3000.0, 0.14}};
    setup.layer = "met1";
    setup.minimum_width = {0.14, 0.8929, 0.08474};
    setup.widths = {{0.14, 0.8929, 0.08474}, {0.28, 0.4464, 0.08835}};
    return setup;
}

// Periods in ps per type, corners in the order nominal, Cmax, Cmin, RCmax, RCmin
using PeriodTable = std::map<int, std::array<double, 5>>;

const std::map<int, double> measured_ps = {{1, 640.0}, {2, 9545.448}, {3, 7000.0}, {4, 30000.0}};

// Errors against measured_ps, worked by hand:
//   I    630, 610, 650, 660, 600 ps        -1.5625, -4.6875, +1.5625, +3.125, -6.25 %
//   II   9400, 9000, 9800, 10200, 8800 ps  -1.52374, -5.71422, +2.66674, +6.85722, -7.80946 %
//   III  6900, 6650, 7300, 7100, 6500 ps   -1.42857, -5.0, +4.28571, +1.42857, -7.14286 %
//   IV   29700, 29370, 30600, 31500, 28800 ps  -1.0, -2.1, +2.0, +5.0, -4.0 %
const PeriodTable good_periods = {
    {1, {630.0, 610.0, 650.0, 660.0, 600.0}},
    {2, {9400.0, 9000.0, 9800.0, 10200.0, 8800.0}},
    {3, {6900.0, 6650.0, 7300.0, 7100.0, 6500.0}},
    {4, {29700.0, 29370.0, 30600.0, 31500.0, 28800.0}},
};

std::vector<calib::CornerPeriod> corner_periods(const PeriodTable& table)
{
    std::vector<calib::CornerPeriod> rows;
    for (const auto& [type, periods] : table) {
        for (std::size_t index = 0; index < sky130_corners.size(); ++index) {
            const calib::ScalePoint& corner = sky130_corners[index];
            rows.push_back({type, corner.name, corner.c_scale, corner.r_scale, periods[index], 8, 1.0});
        }
    }
    return rows;
}

// Corner periods placed at the given errors against measured_ps
PeriodTable periods_at_errors(const std::map<int, std::array<double, 5>>& errors_pct)
{
    PeriodTable table;
    for (const auto& [type, errors] : errors_pct) {
        for (std::size_t index = 0; index < errors.size(); ++index)
            table[type][index] = measured_ps.at(type) * (1.0 + errors[index] / 100.0);
    }
    return table;
}

std::vector<std::pair<int, calib::SurfaceFit>> fits_of(const std::vector<calib::CornerPeriod>& rows)
{
    const std::map<int, calib::SurfaceFit> fits = calib::fit_corner_periods(rows, {1, 2, 3, 4});
    return {fits.begin(), fits.end()};
}

// CALIBRATION RESULTS
constexpr std::string_view calibration_unflagged = R"({
  "measured": "measured.csv",
  "measured_sha256": "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855",
  "c_si": 1.2,
  "r_si": 0.6,
  "scale": "x nominal",
  "types": [
    {"type": "I", "line": 2, "measured_ps": 640.0, "surface_ps": 641.2, "residual_ps": 1.2, "residual_pct": 0.1875},
    {"type": "II", "line": 3, "measured_ps": 9545.448, "surface_ps": 9531.0, "residual_ps": -14.448,
     "residual_pct": -0.151360},
    {"type": "III", "line": 4, "measured_ps": 7000.0, "surface_ps": 7010.5, "residual_ps": 10.5, "residual_pct": 0.15},
    {"type": "IV", "line": 5, "measured_ps": 30000.0, "surface_ps": 29970.0, "residual_ps": -30.0,
     "residual_pct": -0.1}
  ],
  "flags": [],
  "spread": null
}
)";

// Type III's surface misses D_si by 210 ps, 210 / 7000 = 3 %, above the 2 % flag limit.
constexpr std::string_view flag_message =
    "measured.csv line 4, type III, median_period_ps: the surface misses D_si by 210.0 ps (3.00 %), more than 2.00 %";

std::string calibration_flagged()
{
    std::string text(calibration_unflagged);
    text = replace_all(text, R"("surface_ps": 7010.5, "residual_ps": 10.5, "residual_pct": 0.15)",
                       R"("surface_ps": 7210.0, "residual_ps": 210.0, "residual_pct": 3.0)");
    return replace_all(text, R"("flags": [])",
                       fmt::format(R"("flags": [{{"kind": "residual", "type": "III", "line": 4, "message": "{}"}}])",
                                   flag_message));
}

CalibrationResult unflagged_result()
{
    return calibration_result_from_json(std::string(calibration_unflagged), "calibration.json");
}

// INPUT FOLDER
void write_inputs(const TemporaryFolder& folder, std::string_view calibration)
{
    const std::vector<calib::CornerPeriod> rows = corner_periods(good_periods);
    folder.write("calibration.json", calibration);
    calib::write_corner_periods(folder.path() / "corner_periods.csv", rows);
    calib::write_fit_report(calib::fit_corner_periods(rows, {1, 2, 3, 4}), folder.path() / "fits.txt",
                            folder.path() / "fits.json");
}

json findings_json_of(const TemporaryFolder& folder)
{
    return json::parse(read_text(folder.path() / "findings.json"));
}

std::string findings_markdown_of(const TemporaryFolder& folder)
{
    return read_text(folder.path() / "findings.md");
}

const CornerError& error_at(const Findings& findings, int type, const std::string& corner)
{
    for (const CornerError& error : findings.errors) {
        if (error.type == type && error.corner == corner)
            return error;
    }
    throw std::logic_error("no error of type " + std::to_string(type) + " at " + corner);
}

CornerError corner_error(int type, const std::string& corner, double error_pct)
{
    return {type, corner, corner_role(corner), 0.0, 0.0, error_pct};
}

// The one verdict sentence that holds the phrase, or empty
std::string sentence_on(const std::vector<std::string>& verdict, const std::string& phrase)
{
    std::string found;
    int count = 0;
    for (const std::string& sentence : verdict) {
        if (sentence.find(phrase) != std::string::npos) {
            found = sentence;
            ++count;
        }
    }
    EXPECT_EQ(count, 1) << "sentences on '" << phrase << "'";
    return found;
}

// Whole words only, so that type I is not found in type III, nor Cmax in RCmax.
bool names(const std::string& text, const std::string& words)
{
    return std::regex_search(text, std::regex("(^|[^A-Za-z])" + words + "($|[^A-Za-z])"));
}

// PERIOD ERROR
// Type II at Cmax: (9000 - 9545.448) / 9545.448 x 100 = -545.448 / 9545.448 x 100 = -5.71422 %
TEST(ReportFindings, PeriodErrorMatchesTheHandCalculation)
{
    const std::vector<calib::CornerPeriod> rows = corner_periods(good_periods);
    const Findings findings = make_findings(unflagged_result(), rows, fits_of(rows), met1_setup());

    const CornerError& error = error_at(findings, 2, "Cmax");
    EXPECT_EQ(error.role, CornerRole::max);
    EXPECT_EQ(error.corner_ps, 9000.0);
    EXPECT_EQ(error.measured_ps, 9545.448);
    EXPECT_NEAR(error.error_pct, -5.71422, 1e-4);
    EXPECT_TRUE(optimistic(error));

    // Type by type, corners in file order
    ASSERT_EQ(findings.errors.size(), 20u);
    EXPECT_EQ(findings.errors[0].type, 1);
    EXPECT_EQ(findings.errors[0].corner, "nominal");
    EXPECT_EQ(findings.errors[6].type, 2);
    EXPECT_EQ(findings.errors[6].corner, "Cmax");
    EXPECT_NEAR(findings.errors[6].error_pct, -5.71422, 1e-4);
}

TEST(ReportFindings, PeriodErrorIsReadBackFromTheWrittenFiles)
{
    const TemporaryFolder folder("findings");
    write_inputs(folder, calibration_unflagged);
    const Findings findings = write_findings(folder.path(), met1_setup());
    EXPECT_NEAR(error_at(findings, 2, "Cmax").error_pct, -5.71422, 1e-4);

    const json written = findings_json_of(folder);
    int matches = 0;
    for (const json& entry : written.at("period_errors")) {
        if (entry.at("type") != "II" || entry.at("corner") != "Cmax")
            continue;
        ++matches;
        EXPECT_EQ(entry.at("role"), "max");
        EXPECT_EQ(entry.at("corner_ps").get<double>(), 9000.0);
        EXPECT_EQ(entry.at("measured_ps").get<double>(), 9545.448);
        EXPECT_NEAR(entry.at("error_pct").get<double>(), -5.71422, 1e-4);
        EXPECT_EQ(entry.at("optimistic"), true);
    }
    EXPECT_EQ(matches, 1);
    EXPECT_EQ(written.at("period_errors").size(), 20u);
}

// LONG-WIRE MARGIN
// Cmax: I -5.82 %, II -9.17 %, IV -2.10 %
//   I to II  (-9.17 - -5.82) / 0.9 mm = -3.35 / 0.9 = -3.7222 %/mm
//   II to IV (-2.10 - -9.17) / 2 mm   = 7.07 / 2    = +3.535 %/mm
// Cmin: I +1.00 %, II +3.00 %, IV +0.50 %
//   I to II  2.00 / 0.9 = +2.2222 %/mm, II to IV -2.50 / 2 = -1.25 %/mm
TEST(ReportLongWireMargin, SlopesRunBetweenNeighbouringLengthsAtTheLeastWidth)
{
    const std::vector<CornerError> errors = {
        corner_error(1, "Cmax", -5.82), corner_error(2, "Cmax", -9.17), corner_error(3, "Cmax", 4.40),
        corner_error(4, "Cmax", -2.10), corner_error(1, "Cmin", 1.00),  corner_error(2, "Cmin", 3.00),
        corner_error(3, "Cmin", -8.00), corner_error(4, "Cmin", 0.50),
    };
    const std::vector<LongWireMargin> margins = long_wire_margins(errors, met1_setup().wires);
    ASSERT_EQ(margins.size(), 2u);

    const LongWireMargin& cmax = margins[0];
    EXPECT_EQ(cmax.corner, "Cmax");
    EXPECT_EQ(cmax.role, CornerRole::max);
    EXPECT_EQ(cmax.type, 4);
    EXPECT_EQ(cmax.length_um, 3000.0);
    EXPECT_NEAR(cmax.margin_pct, -2.10, 1e-12);
    ASSERT_EQ(cmax.slopes.size(), 2u);
    EXPECT_EQ(cmax.slopes[0].from_type, 1);
    EXPECT_EQ(cmax.slopes[0].to_type, 2);
    EXPECT_EQ(cmax.slopes[0].from_um, 100.0);
    EXPECT_EQ(cmax.slopes[0].to_um, 1000.0);
    EXPECT_NEAR(cmax.slopes[0].slope_pct_per_mm, -3.7222, 0.001 * 3.7222);
    EXPECT_EQ(cmax.slopes[1].from_type, 2);
    EXPECT_EQ(cmax.slopes[1].to_type, 4);
    EXPECT_EQ(cmax.slopes[1].from_um, 1000.0);
    EXPECT_EQ(cmax.slopes[1].to_um, 3000.0);
    EXPECT_NEAR(cmax.slopes[1].slope_pct_per_mm, 3.535, 0.001 * 3.535);

    const LongWireMargin& cmin = margins[1];
    EXPECT_EQ(cmin.corner, "Cmin");
    EXPECT_EQ(cmin.role, CornerRole::min);
    EXPECT_EQ(cmin.type, 4);
    EXPECT_NEAR(cmin.margin_pct, 0.50, 1e-12);
    ASSERT_EQ(cmin.slopes.size(), 2u);
    EXPECT_NEAR(cmin.slopes[0].slope_pct_per_mm, 2.2222, 0.001 * 2.2222);
    EXPECT_NEAR(cmin.slopes[1].slope_pct_per_mm, -1.25, 0.001 * 1.25);

    for (const LongWireMargin& margin : margins) {
        for (const LengthSlope& slope : margin.slopes) {
            EXPECT_NE(slope.from_type, 3) << margin.corner;
            EXPECT_NE(slope.to_type, 3) << margin.corner;
            EXPECT_FALSE(slope.from_type == 1 && slope.to_type == 4) << margin.corner;
        }
    }
}

TEST(ReportLongWireMargin, GivenOrderOfWiresDoesNotMatter)
{
    const std::vector<CornerError> errors = {corner_error(1, "RCmax", -5.82), corner_error(2, "RCmax", -9.17),
                                             corner_error(3, "RCmax", 4.40), corner_error(4, "RCmax", -2.10)};
    const std::vector<OscillatorWire> wires = {
        {4, 3000.0, 0.14}, {3, 1000.0, 0.28}, {2, 1000.0, 0.14}, {1, 100.0, 0.14}};
    const std::vector<LongWireMargin> margins = long_wire_margins(errors, wires);
    ASSERT_EQ(margins.size(), 1u);
    EXPECT_EQ(margins[0].type, 4);
    ASSERT_EQ(margins[0].slopes.size(), 2u);
    EXPECT_NEAR(margins[0].slopes[0].slope_pct_per_mm, -3.7222, 0.001 * 3.7222);
    EXPECT_NEAR(margins[0].slopes[1].slope_pct_per_mm, 3.535, 0.001 * 3.535);
}

TEST(ReportLongWireMargin, MissingErrorOrWireFails)
{
    const std::vector<CornerError> without_four = {
        corner_error(1, "Cmax", -5.82), corner_error(2, "Cmax", -9.17), corner_error(3, "Cmax", 4.40)};
    expect_error([&] { long_wire_margins(without_four, met1_setup().wires); }, {"type IV", "Cmax"});
    expect_error([&] { long_wire_margins(without_four, {}); }, {"stage wires"});
}

// A max corner is optimistic below silicon's period, a min corner above it.
TEST(ReportLongWireMargin, OptimisticSignFollowsTheRole)
{
    for (const std::string corner : {"Cmax", "RCmax"}) {
        SCOPED_TRACE(corner);
        EXPECT_EQ(corner_role(corner), CornerRole::max);
        EXPECT_TRUE(optimistic(corner_error(4, corner, -2.10)));
        EXPECT_FALSE(optimistic(corner_error(4, corner, 2.10)));
    }
    for (const std::string corner : {"Cmin", "RCmin"}) {
        SCOPED_TRACE(corner);
        EXPECT_EQ(corner_role(corner), CornerRole::min);
        EXPECT_TRUE(optimistic(corner_error(4, corner, 2.10)));
        EXPECT_FALSE(optimistic(corner_error(4, corner, -2.10)));
    }
    EXPECT_EQ(corner_role("nominal"), CornerRole::none);
    EXPECT_FALSE(optimistic(corner_error(4, "nominal", -2.10)));
    EXPECT_FALSE(optimistic(corner_error(4, "nominal", 2.10)));
    expect_error([] { corner_role("typical"); }, {"typical"});
}

// Type IV's own errors in the good table: nominal -1.0, Cmax -2.1, Cmin +2.0, RCmax +5.0, RCmin -4.0 %.
// Cmax I to II (-5.71422 - -4.6875) / 0.9 = -1.14080 %/mm, II to IV (-2.1 - -5.71422) / 2 = +1.80711 %/mm.
TEST(ReportLongWireMargin, FindingsJsonMarksOptimisticMargins)
{
    const TemporaryFolder folder("findings");
    write_inputs(folder, calibration_unflagged);
    write_findings(folder.path(), met1_setup());
    const json long_wire = findings_json_of(folder).at("long_wire");

    struct Expected {
        std::string corner;
        std::string role;
        double margin_pct;
        bool optimistic;
    };
    const std::vector<Expected> expected = {
        {"nominal", "none", -1.0, false},
        {"Cmax", "max", -2.1, true},
        {"Cmin", "min", 2.0, true},
        {"RCmax", "max", 5.0, false},
        {"RCmin", "min", -4.0, false},
    };
    ASSERT_EQ(long_wire.size(), expected.size());
    for (std::size_t index = 0; index < expected.size(); ++index) {
        const json& margin = long_wire[index];
        SCOPED_TRACE(expected[index].corner);
        EXPECT_EQ(margin.at("corner"), expected[index].corner);
        EXPECT_EQ(margin.at("role"), expected[index].role);
        EXPECT_EQ(margin.at("type"), "IV");
        EXPECT_EQ(margin.at("length_um").get<double>(), 3000.0);
        EXPECT_NEAR(margin.at("margin_pct").get<double>(), expected[index].margin_pct, 1e-9);
        EXPECT_EQ(margin.at("optimistic"), expected[index].optimistic);
        ASSERT_EQ(margin.at("slopes").size(), 2u);
    }

    const json& cmax_slopes = long_wire[1].at("slopes");
    EXPECT_EQ(cmax_slopes[0].at("from"), "I");
    EXPECT_EQ(cmax_slopes[0].at("to"), "II");
    EXPECT_NEAR(cmax_slopes[0].at("slope_pct_per_mm").get<double>(), -1.14080, 1e-5);
    EXPECT_EQ(cmax_slopes[1].at("from"), "II");
    EXPECT_EQ(cmax_slopes[1].at("to"), "IV");
    EXPECT_NEAR(cmax_slopes[1].at("slope_pct_per_mm").get<double>(), 1.80711, 1e-5);
}

// OPTIMISTIC ERRORS
TEST(ReportOptimistic, MaxRolePicksTheMostNegativeInBothOrders)
{
    const CornerError rcmax_three = corner_error(3, "RCmax", -16.11);
    const CornerError cmax_four = corner_error(4, "Cmax", -3.0);

    for (const auto& errors : {std::vector<CornerError>{rcmax_three, cmax_four},
                               std::vector<CornerError>{cmax_four, rcmax_three}}) {
        const std::optional<CornerError> worst = worst_optimistic(errors, CornerRole::max);
        ASSERT_TRUE(worst.has_value());
        EXPECT_EQ(worst->corner, "RCmax");
        EXPECT_EQ(worst->type, 3);
        EXPECT_EQ(worst->error_pct, -16.11);
    }
}

TEST(ReportOptimistic, MaxRoleSkipsPositiveErrors)
{
    const std::vector<CornerError> errors = {corner_error(2, "RCmax", 12.0), corner_error(1, "Cmax", -0.4),
                                             corner_error(3, "Cmax", 9.0)};
    const std::optional<CornerError> worst = worst_optimistic(errors, CornerRole::max);
    ASSERT_TRUE(worst.has_value());
    EXPECT_EQ(worst->corner, "Cmax");
    EXPECT_EQ(worst->type, 1);
}

// A negative Cmin error is pessimistic for hold, however large.
TEST(ReportOptimistic, MinRolePicksTheMostPositiveInBothOrders)
{
    const CornerError cmin_three = corner_error(3, "Cmin", -23.06);
    const CornerError cmin_one = corner_error(1, "Cmin", 1.5);
    const CornerError rcmin_two = corner_error(2, "RCmin", 0.8);

    for (const auto& errors : {std::vector<CornerError>{cmin_three, cmin_one, rcmin_two},
                               std::vector<CornerError>{rcmin_two, cmin_one, cmin_three}}) {
        const std::optional<CornerError> worst = worst_optimistic(errors, CornerRole::min);
        ASSERT_TRUE(worst.has_value());
        EXPECT_EQ(worst->corner, "Cmin");
        EXPECT_EQ(worst->type, 1);
        EXPECT_EQ(worst->error_pct, 1.5);

        EXPECT_FALSE(worst_optimistic(errors, CornerRole::max).has_value());
    }
    EXPECT_FALSE(worst_optimistic({cmin_three}, CornerRole::min).has_value());
}

TEST(ReportOptimistic, NominalIsNeverPicked)
{
    const std::vector<CornerError> errors = {corner_error(4, "nominal", -40.0), corner_error(3, "nominal", 35.0),
                                             corner_error(1, "Cmax", -0.5), corner_error(1, "Cmin", 0.5)};
    const std::optional<CornerError> max = worst_optimistic(errors, CornerRole::max);
    ASSERT_TRUE(max.has_value());
    EXPECT_EQ(max->corner, "Cmax");
    const std::optional<CornerError> min = worst_optimistic(errors, CornerRole::min);
    ASSERT_TRUE(min.has_value());
    EXPECT_EQ(min->corner, "Cmin");
    EXPECT_FALSE(worst_optimistic(errors, CornerRole::none).has_value());
}

TEST(ReportOptimistic, NoneWhenNoCornerOfTheRoleIsOptimistic)
{
    const std::vector<CornerError> errors = {corner_error(1, "Cmax", 2.0),   corner_error(2, "RCmax", 0.0),
                                             corner_error(1, "Cmin", -2.0),  corner_error(2, "RCmin", -7.0),
                                             corner_error(3, "nominal", -9.0)};
    EXPECT_FALSE(worst_optimistic(errors, CornerRole::max).has_value());
    EXPECT_FALSE(worst_optimistic(errors, CornerRole::min).has_value());
    EXPECT_FALSE(worst_optimistic({}, CornerRole::max).has_value());
}

TEST(ReportOptimistic, FirstOfEqualsIsKept)
{
    const CornerError cmax_two = corner_error(2, "Cmax", -5.0);
    const CornerError rcmax_four = corner_error(4, "RCmax", -5.0);
    EXPECT_EQ(worst_optimistic({cmax_two, rcmax_four}, CornerRole::max)->corner, "Cmax");
    EXPECT_EQ(worst_optimistic({rcmax_four, cmax_two}, CornerRole::max)->corner, "RCmax");
}

// Errors placed by hand, in % per type at nominal, Cmax, Cmin, RCmax, RCmin.
// Max corners: the most negative is RCmax III at -16.11 %.
// Min corners: the only positive ones are RCmin I +0.90 % and RCmin II +0.40 %, so RCmin I,
// while Cmin III at -23.06 % is not optimistic. Nominal IV -40 % and III +35 % have no role.
TEST(ReportOptimistic, VerdictNamesThePickedCornersAndTypes)
{
    const PeriodTable periods = periods_at_errors({
        {1, {-1.0, -2.0, -0.5, 1.0, 0.9}},
        {2, {-1.5, -2.5, -1.0, -5.0, 0.4}},
        {3, {35.0, -4.0, -23.06, -16.11, -12.0}},
        {4, {-40.0, -3.0, -1.0, 2.0, -0.5}},
    });
    const std::vector<calib::CornerPeriod> rows = corner_periods(periods);
    const Findings findings = make_findings(unflagged_result(), rows, fits_of(rows), met1_setup());

    ASSERT_TRUE(findings.worst_max.has_value());
    EXPECT_EQ(findings.worst_max->corner, "RCmax");
    EXPECT_EQ(findings.worst_max->type, 3);
    EXPECT_NEAR(findings.worst_max->error_pct, -16.11, 1e-9);
    ASSERT_TRUE(findings.worst_min.has_value());
    EXPECT_EQ(findings.worst_min->corner, "RCmin");
    EXPECT_EQ(findings.worst_min->type, 1);
    EXPECT_NEAR(findings.worst_min->error_pct, 0.9, 1e-9);

    const std::string max = sentence_on(findings.verdict, "max corner");
    EXPECT_TRUE(names(max, "RCmax")) << max;
    EXPECT_TRUE(names(max, "type III")) << max;
    EXPECT_NE(max.find("16.11 %"), std::string::npos) << max;
    for (const std::string other : {"Cmax", "Cmin", "RCmin", "nominal"})
        EXPECT_FALSE(names(max, other)) << max;

    const std::string min = sentence_on(findings.verdict, "min corner");
    EXPECT_TRUE(names(min, "RCmin")) << min;
    EXPECT_TRUE(names(min, "type I")) << min;
    EXPECT_NE(min.find("0.90 %"), std::string::npos) << min;
    for (const std::string other : {"Cmin", "Cmax", "RCmax", "nominal", "type III"})
        EXPECT_FALSE(names(min, other)) << min;
}

TEST(ReportOptimistic, VerdictSaysWhenNoCornerIsOptimistic)
{
    const PeriodTable periods = periods_at_errors({
        {1, {-1.0, 2.0, -0.5, 1.0, -0.9}},
        {2, {-1.5, 2.5, -1.0, 5.0, -0.4}},
        {3, {1.0, 4.0, -3.0, 6.0, -2.0}},
        {4, {-2.0, 3.0, -1.0, 2.0, -0.5}},
    });
    const std::vector<calib::CornerPeriod> rows = corner_periods(periods);
    const Findings findings = make_findings(unflagged_result(), rows, fits_of(rows), met1_setup());

    EXPECT_FALSE(findings.worst_max.has_value());
    EXPECT_FALSE(findings.worst_min.has_value());
    for (const std::string role : {"max corner", "min corner"}) {
        const std::string sentence = sentence_on(findings.verdict, role);
        for (const std::string corner : {"Cmax", "RCmax", "Cmin", "RCmin"})
            EXPECT_FALSE(names(sentence, corner)) << sentence;
    }
}

// SCRIBE-LINE PAIR
TEST(ReportScribe, PairReadsBothOptions)
{
    const std::optional<ScribePair> pair = scribe_pair(std::string("1.15"), std::string("0.90"));
    ASSERT_TRUE(pair.has_value());
    EXPECT_EQ(pair->c_scale, 1.15);
    EXPECT_EQ(pair->r_scale, 0.90);
    EXPECT_FALSE(scribe_pair(std::nullopt, std::nullopt).has_value());
}

// Pair (1.15, 0.90) against the calibrated point (1.20, 0.60):
//   offsets C 1.15 - 1.20 = -0.05, R 0.90 - 0.60 = +0.30
//   distance sqrt(0.05^2 + 0.30^2) = sqrt(0.0925) = 0.304138
// Nearest corner of the pair: Cmax sqrt(0.02^2 + 0.12^2) = 0.121655, RCmin sqrt(0.07^2 + 0.15^2) = 0.165529.
TEST(ReportScribe, DistanceOffsetsAndNearestCorner)
{
    FindingsSetup setup = met1_setup();
    setup.scribe = scribe_pair(std::string("1.15"), std::string("0.90"));
    const std::vector<calib::CornerPeriod> rows = corner_periods(good_periods);
    const Findings findings = make_findings(unflagged_result(), rows, fits_of(rows), setup);

    ASSERT_TRUE(findings.scribe.has_value());
    const ScribeFinding& scribe = *findings.scribe;
    EXPECT_NEAR(scribe.distance, 0.304138, 1e-6);
    EXPECT_NEAR(scribe.c_offset, -0.05, 1e-12);
    EXPECT_NEAR(scribe.r_offset, 0.30, 1e-12);
    EXPECT_EQ(scribe.nearest.nearest, std::vector<std::string>{"Cmax"});
    EXPECT_NEAR(scribe.nearest.distance, 0.121655, 1e-6);
}

TEST(ReportScribe, FindingsJsonCarriesThePair)
{
    const TemporaryFolder folder("findings");
    write_inputs(folder, calibration_unflagged);
    FindingsSetup setup = met1_setup();
    setup.scribe = ScribePair{1.15, 0.90};
    write_findings(folder.path(), setup);

    const json scribe = findings_json_of(folder).at("scribe");
    EXPECT_NEAR(scribe.at("distance").get<double>(), 0.304138, 1e-6);
    EXPECT_NEAR(scribe.at("c_offset").get<double>(), -0.05, 1e-12);
    EXPECT_NEAR(scribe.at("r_offset").get<double>(), 0.30, 1e-12);
    EXPECT_EQ(scribe.at("nearest_corner").at("nearest"), json::array({"Cmax"}));
}

TEST(ReportScribe, OneOptionAloneFails)
{
    expect_error([] { scribe_pair(std::string("1.15"), std::nullopt); }, {"--scribe-r", "only --scribe-c"});
    expect_error([] { scribe_pair(std::nullopt, std::string("0.90")); }, {"--scribe-c", "only --scribe-r"});
}

TEST(ReportScribe, ValueThatIsNotAFinitePositiveNumberFailsNamingItsOption)
{
    for (const std::string bad : {"-1.15", "0", "abc", "nan", "inf"}) {
        SCOPED_TRACE(bad);

        const std::string c_message = error_of([&] { scribe_pair(bad, std::string("0.90")); });
        ASSERT_FALSE(c_message.empty());
        EXPECT_NE(c_message.find("--scribe-c"), std::string::npos) << c_message;
        EXPECT_EQ(c_message.find("--scribe-r"), std::string::npos) << c_message;
        EXPECT_NE(c_message.find(bad), std::string::npos) << c_message;

        const std::string r_message = error_of([&] { scribe_pair(std::string("1.15"), bad); });
        ASSERT_FALSE(r_message.empty());
        EXPECT_NE(r_message.find("--scribe-r"), std::string::npos) << r_message;
        EXPECT_EQ(r_message.find("--scribe-c"), std::string::npos) << r_message;
        EXPECT_NE(r_message.find(bad), std::string::npos) << r_message;
    }
}

// BAD INPUTS
TEST(ReportFindings, MissingInputFailsNamingIt)
{
    for (const std::string name : {"calibration.json", "corner_periods.csv", "fits.json"}) {
        SCOPED_TRACE(name);
        const TemporaryFolder folder("findings");
        write_inputs(folder, calibration_unflagged);
        std::filesystem::remove(folder.path() / name);
        expect_error([&] { write_findings(folder.path(), met1_setup()); }, {name, "missing"});
        EXPECT_FALSE(std::filesystem::exists(folder.path() / "findings.md"));
        EXPECT_FALSE(std::filesystem::exists(folder.path() / "findings.json"));
    }
}

TEST(ReportFindings, GarbledCornerPeriodsFail)
{
    const TemporaryFolder folder("findings");
    write_inputs(folder, calibration_unflagged);
    const std::filesystem::path path = folder.path() / "corner_periods.csv";
    const std::string good = read_text(path);

    folder.write("corner_periods.csv", replace_all(good, "II,Cmax,1.17,0.78,9000,", "II,Cmax,1.17,0.78,nine,"));
    expect_error([&] { write_findings(folder.path(), met1_setup()); }, {"corner_periods.csv", "period_ps", "nine"});

    folder.write("corner_periods.csv", replace_all(good, "type,corner,", "kind,corner,"));
    expect_error([&] { write_findings(folder.path(), met1_setup()); }, {"corner_periods.csv", "header"});

    folder.write("corner_periods.csv", good.substr(0, good.size() - 1));
    expect_error([&] { write_findings(folder.path(), met1_setup()); }, {"corner_periods.csv", "cut off"});
}

TEST(ReportFindings, GarbledFitsFail)
{
    const TemporaryFolder folder("findings");
    write_inputs(folder, calibration_unflagged);
    const std::string good = read_text(folder.path() / "fits.json");
    const json fits = json::parse(good);

    json text_k1 = fits;
    text_k1["types"][0]["k1_ps"] = "12.5";
    json fifth_type = fits;
    fifth_type["types"][1]["type"] = "V";

    struct Case {
        std::string text;
        std::string part;
    };
    const std::vector<Case> cases = {
        {good.substr(0, good.size() / 2), "not valid JSON"},
        {text_k1.dump(2), "k1_ps"},
        {fifth_type.dump(2), "'V'"},
        {"{}", "types"},
    };
    for (const Case& bad : cases) {
        SCOPED_TRACE(bad.part);
        folder.write("fits.json", bad.text);
        expect_error([&] { write_findings(folder.path(), met1_setup()); }, {"fits.json", bad.part});
    }
}

TEST(ReportFindings, GarbledCalibrationFails)
{
    struct Case {
        std::string from;
        std::string to;
        std::string part;
    };
    const std::vector<Case> cases = {
        {R"("r_si": 0.6)", R"("r_si": -0.6)", "r_si"},
        {R"("type": "IV")", R"("type": "V")", "'V'"},
        {R"("spread": null)", R"("spread": 3)", "spread"},
    };
    for (const Case& bad : cases) {
        SCOPED_TRACE(bad.to);
        const TemporaryFolder folder("findings");
        const std::string text = replace_all(std::string(calibration_unflagged), bad.from, bad.to);
        ASSERT_NE(text, calibration_unflagged);
        write_inputs(folder, text);
        expect_error([&] { write_findings(folder.path(), met1_setup()); }, {"calibration.json", bad.part});
    }
}

// The contract names the field too, which a number out of range must not lose to the JSON parser.
TEST(ReportFindings, NumberOutOfRangeInCalibrationFails)
{
    const TemporaryFolder folder("findings");
    write_inputs(folder, replace_all(std::string(calibration_unflagged), R"("c_si": 1.2)", R"("c_si": 1e999)"));
    expect_error([&] { write_findings(folder.path(), met1_setup()); }, {"calibration.json", "1e999"});
    expect_error([&] { write_findings(folder.path(), met1_setup()); }, {"c_si"});
    EXPECT_FALSE(std::filesystem::exists(folder.path() / "findings.md"));
}

// FLAGGED CALIBRATION
TEST(ReportFindings, FlaggedCalibrationGivesNoVerdict)
{
    const TemporaryFolder folder("findings");
    write_inputs(folder, calibration_flagged());
    const Findings findings = write_findings(folder.path(), met1_setup());
    ASSERT_EQ(findings.calibration.flags.size(), 1u);
    EXPECT_FALSE(findings.nearest.has_value());
    EXPECT_FALSE(findings.hull.has_value());
    EXPECT_TRUE(findings.verdict.empty());
    EXPECT_EQ(findings.errors.size(), 20u);

    const std::string markdown = findings_markdown_of(folder);
    const std::size_t message = markdown.find(flag_message);
    const std::size_t point = markdown.find("## Calibrated point");
    ASSERT_NE(message, std::string::npos) << markdown;
    ASSERT_NE(point, std::string::npos) << markdown;
    EXPECT_LT(message, point);
    EXPECT_EQ(markdown.find("## Nearest corner"), std::string::npos);
    EXPECT_NE(markdown.find("gives no verdict"), std::string::npos);
    EXPECT_NE(markdown.find("## Verdict\n\nNone, because the calibration raised flags."), std::string::npos)
        << markdown;
    EXPECT_EQ(markdown.find("most optimistic"), std::string::npos);

    const json written = findings_json_of(folder);
    EXPECT_TRUE(written.at("verdict").is_null());
    EXPECT_TRUE(written.at("nearest_corner").is_null());
    EXPECT_TRUE(written.at("long_wire").is_null());
    EXPECT_TRUE(written.at("most_optimistic").is_null());
    ASSERT_EQ(written.at("flags").size(), 1u);
    EXPECT_EQ(written.at("flags")[0].at("message"), flag_message);
}

// UNITS
// Layer RC at (1.20, 0.60): 0.8929 x 0.60 = 0.53574 ohm/um, 0.08474 x 1.20 = 0.101688 fF/um.
// Nearest corner of (1.20, 0.60): Cmax sqrt(0.03^2 + 0.18^2) = 0.182483.
// Hull edge RCmin to Cmax runs (0.09, 0.03) from (1.08, 0.75), the point lies (0.12, -0.15) from RCmin,
// so its distance is |0.09 x -0.15 - 0.03 x 0.12| / sqrt(0.09^2 + 0.03^2) = 0.0171 / 0.094868 = 0.180250.
TEST(ReportFindings, MarkdownNumbersCarryTheirUnits)
{
    const TemporaryFolder folder("findings");
    write_inputs(folder, calibration_unflagged);
    FindingsSetup setup = met1_setup();
    setup.scribe = ScribePair{1.15, 0.90};
    write_findings(folder.path(), setup);
    const std::string markdown = findings_markdown_of(folder);

    for (const std::string part : {
             "| C_si | 1.200 x nominal |",
             "| R_si | 0.600 x nominal |",
             "| II | 9545.4 ps | 9531.0 ps | -14.4 ps | -0.15 % |",
             "| Cmax (nearest) | 1.170 x nominal | 0.780 x nominal | 0.1825 x nominal |",
             "| Cmax | max | -4.69 % (optimistic) | -5.71 % (optimistic) | -5.00 % (optimistic) | -2.10 % "
             "(optimistic) |",
             "| Cmax | max | -2.10 % | optimistic | -1.14 %/mm | +1.81 %/mm |",
             "| Cmin | min | +2.00 % | optimistic | +1.23 %/mm | -0.33 %/mm |",
             "**outside**, 0.1802 x nominal",
             "| Distance from (C_si, R_si) | 0.3041 x nominal |",
             "| C offset (scribe minus C_si) | -0.0500 x nominal |",
             "| R offset (scribe minus R_si) | +0.3000 x nominal |",
             "0.5357 ohm/um",
             "0.10169 fF/um",
         }) {
        EXPECT_NE(markdown.find(part), std::string::npos) << "'" << part << "' missing from:\n" << markdown;
    }

    // Every table cell that is a bare number must be a condition number, which has no unit.
    const std::regex bare_number(R"(^\s*[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?\s*$)");
    bool fit_table = false;
    std::size_t start = 0;
    while (start < markdown.size()) {
        const std::size_t end = markdown.find('\n', start);
        const std::string line = markdown.substr(start, end - start);
        start = end == std::string::npos ? markdown.size() : end + 1;
        if (line.rfind('|', 0) != 0) {
            fit_table = false;
            continue;
        }
        if (line.find("Condition number") != std::string::npos)
            fit_table = true;

        std::vector<std::string> cells;
        std::size_t cell = 1;
        while (cell < line.size()) {
            const std::size_t bar = line.find('|', cell);
            if (bar == std::string::npos)
                break;
            cells.push_back(line.substr(cell, bar - cell));
            cell = bar + 1;
        }
        for (std::size_t index = 0; index < cells.size(); ++index) {
            if (fit_table && index + 1 == cells.size())
                continue;
            EXPECT_FALSE(std::regex_match(cells[index], bare_number)) << "bare number in: " << line;
        }
    }
}

}  // namespace
}  // namespace wirco::report
