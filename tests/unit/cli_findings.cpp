#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "cli_support.h"
#include "support.h"
#include "common/text.h"

namespace {

namespace fs = std::filesystem;
using nlohmann::json;
using wirco::read_text;
using wirco::testing::Outcome;
using wirco::testing::root;
using wirco::testing::run_wirco;
using wirco::testing::TemporaryFolder;

const fs::path outside_standin = root / "tests/cases/standin/outside.csv";
const fs::path inside_standin = root / "tests/cases/standin/inside.csv";
const fs::path committed_samples = root / "tests/cases/standin/samples.csv";

Outcome calibrate(const fs::path& out, const std::string& arguments)
{
    return run_wirco("calibrate " + arguments + " --out " + out.string() + " --jobs 2" +
                         wirco::testing::main_job_cache(),
                     out / "stdout.txt");
}

// Fields of a CSV's data rows by the first column, with '#' lines and the header left out
std::map<std::string, std::vector<std::string>> rows_by_key(const fs::path& file, int key_columns)
{
    std::map<std::string, std::vector<std::string>> rows;
    std::istringstream text(read_text(file));
    std::string line;
    while (std::getline(text, line)) {
        if (line.empty() || line.starts_with('#') || line.starts_with("type,"))
            continue;
        std::vector<std::string> fields;
        std::size_t start = 0;
        while (true) {
            const std::size_t comma = line.find(',', start);
            fields.push_back(line.substr(start, comma - start));
            if (comma == std::string::npos)
                break;
            start = comma + 1;
        }
        std::string key = fields[0];
        for (int column = 1; column < key_columns; ++column)
            key += "," + fields[column];
        rows[key] = fields;
    }
    return rows;
}

const json& error_entry(const json& findings, const std::string& type, const std::string& corner)
{
    for (const json& entry : findings.at("period_errors")) {
        if (entry.at("type") == type && entry.at("corner") == corner)
            return entry;
    }
    throw std::runtime_error("no period error of type " + type + " at " + corner);
}

// MAIN JOB
// The main job with scribe options, then runs of other inputs in its folder. Every run finds its corners in
// the main job's cache.
TEST(FindingsCommand, MainJobThenCmaxFromItsOwnPeriodsThenFlagged)
{
    TemporaryFolder out{"wirco_findings"};
    const Outcome main_job = calibrate(out.path(), "--measured " + outside_standin.string() + " --samples " +
                                                       committed_samples.string() +
                                                       " --point outside --scribe-c 1.15 --scribe-r 0.90");
    ASSERT_EQ(main_job.status, 0) << main_job.output;
    const json findings = json::parse(read_text(out.path() / "findings.json"));
    const std::string markdown = read_text(out.path() / "findings.md");

    // Type IV at Cmax by hand from the two files
    const auto corners = rows_by_key(out.path() / "corner_periods.csv", 2);
    const auto measured = rows_by_key(outside_standin, 1);
    const double corner_ps = std::stod(corners.at("IV,Cmax")[4]);
    const double measured_ps = std::stod(measured.at("IV")[2]);
    const double hand_pct = (corner_ps - measured_ps) / measured_ps * 100.0;
    const json& type_four = error_entry(findings, "IV", "Cmax");
    EXPECT_NEAR(type_four.at("error_pct").get<double>(), hand_pct, 1e-9);
    EXPECT_GT(hand_pct, 0.0);
    EXPECT_FALSE(type_four.at("optimistic").get<bool>());

    // Both long-wire slopes at nominal by hand, over 0.9 mm and 2 mm
    const auto error_at = [&](const std::string& type) {
        return (std::stod(corners.at(type + ",nominal")[4]) / std::stod(measured.at(type)[2]) - 1) * 100.0;
    };
    const json& nominal = findings.at("long_wire").at(0);
    ASSERT_EQ(nominal.at("corner"), "nominal");
    EXPECT_NEAR(nominal.at("margin_pct").get<double>(), error_at("IV"), 1e-9);
    EXPECT_NEAR(nominal.at("slopes").at(0).at("slope_pct_per_mm").get<double>(),
                (error_at("II") - error_at("I")) / 0.9, 1e-9);
    EXPECT_NEAR(nominal.at("slopes").at(1).at("slope_pct_per_mm").get<double>(),
                (error_at("IV") - error_at("II")) / 2.0, 1e-9);

    // Verdict of the outside point
    EXPECT_EQ(findings.at("nearest_corner").at("nearest"), json::array({"Cmax"}));
    EXPECT_EQ(findings.at("hull").at("place"), "outside");
    EXPECT_EQ(findings.at("hull").at("nearest_edge"), json::array({"RCmin", "Cmax"}));
    EXPECT_EQ(findings.at("most_optimistic").at("max").at("corner"), "RCmax");
    EXPECT_EQ(findings.at("most_optimistic").at("max").at("type"), "III");
    EXPECT_EQ(findings.at("scribe").at("nearest_corner").at("nearest"), json::array({"Cmax"}));
    EXPECT_NE(markdown.find("`--scribe-c 1.15` and `--scribe-r 0.9`"), std::string::npos) << markdown;
    EXPECT_GT(markdown.find("## Verdict"), markdown.find("## Layer RC"));

    // Cmax from its own nominal-device periods
    std::string cmax_csv = "type,device_corner,median_period_ps,samples\n";
    for (const std::string type : {"I", "II", "III", "IV"})
        cmax_csv += type + ",tt," + corners.at(type + ",Cmax")[4] + ",1\n";
    const Outcome cmax = calibrate(out.path(), "--measured " + out.write("cmax.csv", cmax_csv).string());
    ASSERT_EQ(cmax.status, 0) << cmax.output;
    const json at_cmax = json::parse(read_text(out.path() / "findings.json"));
    EXPECT_EQ(at_cmax.at("hull").at("place"), "on the boundary") << at_cmax.at("hull").dump();
    EXPECT_TRUE(at_cmax.at("scribe").is_null());

    // Flagged: ps values under a ns header
    const std::string ns_text =
        wirco::replace_all(read_text(outside_standin), "median_period_ps", "median_period_ns");
    const Outcome flagged = calibrate(out.path(), "--measured " + out.write("ns.csv", ns_text).string());
    EXPECT_EQ(flagged.status, 1) << flagged.output;
    const std::string flagged_markdown = read_text(out.path() / "findings.md");
    const std::size_t flag_at = flagged_markdown.find("- range: ");
    EXPECT_NE(flag_at, std::string::npos) << flagged_markdown;
    EXPECT_LT(flag_at, flagged_markdown.find("## Calibrated point"));
    EXPECT_EQ(flagged_markdown.find("## Nearest corner"), std::string::npos);
    EXPECT_NE(flagged_markdown.find("(flagged)"), std::string::npos);
    const json flagged_json = json::parse(read_text(out.path() / "findings.json"));
    EXPECT_TRUE(flagged_json.at("verdict").is_null());
    int range_flags = 0;
    for (const json& flag : flagged_json.at("flags"))
        range_flags += flag.at("kind") == "range";
    EXPECT_EQ(range_flags, 4);

    // A read that fails leaves no older report
    const Outcome missing = calibrate(out.path(), "--measured " + (out.path() / "absent.csv").string());
    EXPECT_EQ(missing.status, 1) << missing.output;
    EXPECT_FALSE(fs::exists(out.path() / "findings.md"));
    EXPECT_FALSE(fs::exists(out.path() / "findings.json"));
}

// SCRIBE OPTIONS
// Each fails before the sweep, naming the option.
TEST(FindingsCommand, ScribeOptionsFailNamingTheOption)
{
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"--scribe-c 1.15", "only --scribe-c was given"},
        {"--scribe-r 0.90", "only --scribe-r was given"},
        {"--scribe-c -1.15 --scribe-r 0.90", "--scribe-c -1.15 is not a positive scale factor"},
        {"--scribe-c 1.15 --scribe-r=-0.90", "--scribe-r -0.90 is not a positive scale factor"},
        {"--scribe-c 1.15 --scribe-r abc", "--scribe-r 'abc' is not a number"},
        {"--scribe-c x1.15 --scribe-r 0.90", "--scribe-c 'x1.15' is not a number"},
        {"--scribe-c 1.15 --scribe-c 1.20 --scribe-r 0.90", "--scribe-c"},
        {"--scribe-c 1.15 --scribe-r 0.90 --scribe-r 0.95", "--scribe-r"},
    };
    for (const auto& [options, message] : cases) {
        TemporaryFolder out{"wirco_scribe"};
        const Outcome outcome = calibrate(out.path(), "--measured " + inside_standin.string() + " " + options);
        EXPECT_NE(outcome.status, 0) << options << "\n" << outcome.output;
        EXPECT_NE(outcome.output.find(message), std::string::npos) << options << "\n" << outcome.output;
        EXPECT_FALSE(fs::exists(out.path() / "corner_periods.csv")) << options;
    }
}

}  // namespace
