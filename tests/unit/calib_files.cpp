#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "calib/corners.h"
#include "calib/fit.h"
#include "calib/periods.h"
#include "common/error.h"
#include "common/text.h"

namespace wirco::calib {
namespace {

namespace fs = std::filesystem;

class CalibFiles : public testing::Test {
protected:
    void SetUp() override
    {
        const auto* info = testing::UnitTest::GetInstance()->current_test_info();
        folder_ = fs::path(testing::TempDir()) / fmt::format("wirco_calib_{}_{}", ::getpid(), info->name());
        fs::remove_all(folder_);
        fs::create_directories(folder_);
    }

    void TearDown() override { fs::remove_all(folder_); }

    fs::path write(const std::string& name, const std::string& text) const
    {
        const fs::path path = folder_ / name;
        std::ofstream(path, std::ios::binary) << text;
        return path;
    }

    fs::path folder_;
};

void expect_error(const std::function<void()>& action, const std::vector<std::string>& fragments)
{
    try {
        action();
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        for (const std::string& fragment : fragments)
            EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos)
                << "'" << fragment << "' not in: " << error.what();
    }
}

// CORNER SPEC
TEST_F(CalibFiles, CommittedCornerSpec)
{
    const std::vector<Corner> corners = read_corner_spec(fs::path(WIRCO_SOURCE_DIR) / "corners/sky130hd.toml");
    struct Expected {
        const char* name;
        double c_scale;
        double r_scale;
    };
    const std::vector<Expected> expected = {
        {"nominal", 1.00, 1.00}, {"Cmax", 1.17, 0.78}, {"Cmin", 0.83, 1.22},
        {"RCmax", 0.92, 1.25},   {"RCmin", 1.08, 0.75}};

    ASSERT_EQ(corners.size(), expected.size());
    for (std::size_t index = 0; index < expected.size(); ++index) {
        EXPECT_EQ(corners[index].name, expected[index].name);
        EXPECT_EQ(corners[index].c_scale, expected[index].c_scale) << expected[index].name;
        EXPECT_EQ(corners[index].r_scale, expected[index].r_scale) << expected[index].name;
        EXPECT_FALSE(corners[index].reason.empty()) << expected[index].name;
    }
    EXPECT_EQ(corners[1].reason, "the calibration paper's value");
}

const std::string nominal_corner =
    "[[corner]]\nname = \"nominal\"\nc_scale = 1.0\nr_scale = 1.0\nreason = \"nominal\"\n";

std::string cmax_corner(const std::string& scales)
{
    return "[[corner]]\nname = \"Cmax\"\n" + scales + "reason = \"paper\"\n";
}

const std::string other_corners =
    "[[corner]]\nname = \"Cmin\"\nc_scale = 0.83\nr_scale = 1.22\nreason = \"mirrored\"\n"
    "[[corner]]\nname = \"RCmax\"\nc_scale = 0.92\nr_scale = 1.25\nreason = \"thinnest\"\n"
    "[[corner]]\nname = \"RCmin\"\nc_scale = 1.08\nr_scale = 0.75\nreason = \"thickest\"\n";

TEST_F(CalibFiles, CornerSpecSmallestScaleReads)
{
    const fs::path path =
        write("small.toml", nominal_corner + cmax_corner("c_scale = 0.2\nr_scale = 2\n") + other_corners);
    const std::vector<Corner> corners = read_corner_spec(path);
    ASSERT_EQ(corners.size(), 5u);
    EXPECT_EQ(corners[1].c_scale, 0.2);
    EXPECT_EQ(corners[1].r_scale, 2.0);
}

TEST_F(CalibFiles, CornerSpecMissingKeyFails)
{
    const fs::path path = write("missing.toml", nominal_corner + cmax_corner("c_scale = 1.17\n") + other_corners);
    expect_error([&] { read_corner_spec(path); }, {"missing.toml", "'Cmax'", "r_scale"});

    const fs::path unnamed =
        write("unnamed.toml", nominal_corner + "[[corner]]\nc_scale = 1.0\nr_scale = 1.0\nreason = \"x\"\n");
    expect_error([&] { read_corner_spec(unnamed); }, {"unnamed.toml", "corner 2", "'name'"});
}

TEST_F(CalibFiles, CornerSpecUnknownKeyFails)
{
    const std::string scales = "c_scale = 1.17\nr_scale = 0.78\nl_scale = 1.0\n";
    const fs::path path = write("unknown.toml", nominal_corner + cmax_corner(scales) + other_corners);
    expect_error([&] { read_corner_spec(path); }, {"unknown.toml", "'Cmax'", "l_scale"});

    const fs::path top = write("top.toml", "version = 1\n" + nominal_corner);
    expect_error([&] { read_corner_spec(top); }, {"top.toml", "version"});
}

TEST_F(CalibFiles, CornerSpecDuplicateFails)
{
    const fs::path path = write("duplicate.toml", nominal_corner + nominal_corner);
    expect_error([&] { read_corner_spec(path); }, {"duplicate.toml", "'nominal'", "duplicate"});
}

TEST_F(CalibFiles, CornerSpecBadScaleFails)
{
    const std::vector<std::string> scales = {
        "c_scale = 0.0\nr_scale = 0.78\n", "c_scale = 1.17\nr_scale = 0\n", "c_scale = -1.17\nr_scale = 0.78\n",
        "c_scale = inf\nr_scale = 0.78\n", "c_scale = 1.17\nr_scale = nan\n", "c_scale = \"1.17\"\nr_scale = 0.78\n"};
    for (const std::string& scale : scales) {
        const fs::path path = write("scale.toml", nominal_corner + cmax_corner(scale) + other_corners);
        expect_error([&] { read_corner_spec(path); }, {"scale.toml", "'Cmax'"});
    }
}

TEST_F(CalibFiles, CornerSpecGarbledOrMissingFails)
{
    const fs::path garbled = write("garbled.toml", "[[corner]\nname = nominal\n");
    expect_error([&] { read_corner_spec(garbled); }, {"garbled.toml", "line 1"});

    const fs::path empty = write("empty.toml", "");
    expect_error([&] { read_corner_spec(empty); }, {"empty.toml", "no [[corner]]"});

    expect_error([&] { read_corner_spec(folder_ / "absent.toml"); }, {"absent.toml"});
}

// CORNER PERIODS
std::vector<CornerPeriod> sample_periods()
{
    return {{1, "nominal", 1.0, 1.0, 622.4137259183, 48, 12.5},
            {1, "Cmax", 1.17, 0.78, 681.0000000001, 52, 0.0},
            {4, "RCmax", 0.92, 1.25, 9351.77, 31, 97.25}};
}

const std::string header = "type,corner,c_scale,r_scale,period_ps,cycles,spread_ppm\n";

TEST_F(CalibFiles, PeriodsRoundTrip)
{
    const fs::path path = folder_ / "wirco" / "corner_periods.csv";
    const std::vector<CornerPeriod> rows = sample_periods();
    write_corner_periods(path, rows);
    EXPECT_EQ(read_text(path).substr(0, header.size()), header);

    const std::vector<CornerPeriod> read = read_corner_periods(path);
    ASSERT_EQ(read.size(), rows.size());
    for (std::size_t index = 0; index < rows.size(); ++index) {
        EXPECT_EQ(read[index].type, rows[index].type);
        EXPECT_EQ(read[index].corner, rows[index].corner);
        EXPECT_EQ(read[index].c_scale, rows[index].c_scale);
        EXPECT_EQ(read[index].r_scale, rows[index].r_scale);
        EXPECT_EQ(read[index].period_ps, rows[index].period_ps);
        EXPECT_EQ(read[index].cycles, rows[index].cycles);
        EXPECT_EQ(read[index].spread_ppm, rows[index].spread_ppm);
    }
    EXPECT_NE(read_text(path).find("\nIV,RCmax,"), std::string::npos);
}

TEST_F(CalibFiles, PeriodsWrongHeaderFails)
{
    const fs::path path = write("header.csv", "type,corner,c_scale,r_scale,period_ns,cycles,spread_ppm\n"
                                              "I,nominal,1,1,622.4,48,12\n");
    expect_error([&] { read_corner_periods(path); }, {"header.csv", "line 1", "period_ns"});

    const fs::path extra = write("extra_header.csv", "type,corner,c_scale,r_scale,period_ps,cycles,spread_ppm,seed\n"
                                                     "I,nominal,1,1,622.4,48,12,1000\n");
    expect_error([&] { read_corner_periods(extra); }, {"extra_header.csv", "line 1"});
}

TEST_F(CalibFiles, PeriodsExtraColumnFails)
{
    const fs::path path = write("extra.csv", header + "I,nominal,1,1,622.4,48,12\nI,Cmax,1.17,0.78,681.0,52,9,1\n");
    expect_error([&] { read_corner_periods(path); }, {"extra.csv", "line 3", "8 columns"});

    const fs::path short_row = write("short.csv", header + "I,nominal,1,1,622.4,48\n");
    expect_error([&] { read_corner_periods(short_row); }, {"short.csv", "line 2", "6 columns"});
}

TEST_F(CalibFiles, PeriodsGarbledLineFails)
{
    const std::vector<std::string> lines = {"I,nominal,1,1,62x.4,48,12", "I,nominal,1,1, 622.4,48,12",
                                            "I,nominal,1,1,622.4,48.5,12", "V,nominal,1,1,622.4,48,12",
                                            "I,,1,1,622.4,48,12", ""};
    for (const std::string& line : lines) {
        const fs::path path = write("garbled.csv", header + "I,Cmax,1.17,0.78,681.0,52,9\n" + line + "\n");
        expect_error([&] { read_corner_periods(path); }, {"garbled.csv", "line 3"});
    }

    const fs::path cut = write("cut.csv", header + "I,nominal,1,1,622.4,48,12");
    expect_error([&] { read_corner_periods(cut); }, {"cut.csv", "line 2", "newline"});
}

TEST_F(CalibFiles, PeriodsBadValueFails)
{
    const std::vector<std::string> lines = {
        "I,nominal,1,1,-622.4,48,12", "I,nominal,1,1,0,48,12",    "I,nominal,1,1,inf,48,12",
        "I,nominal,1,1,nan,48,12",    "I,nominal,0,1,622.4,48,12", "I,nominal,1,-1,622.4,48,12",
        "I,nominal,1,1,622.4,0,12",   "I,nominal,1,1,622.4,48,-1"};
    for (const std::string& line : lines) {
        const fs::path path = write("value.csv", header + line + "\n");
        expect_error([&] { read_corner_periods(path); }, {"value.csv", "line 2"});
    }

    // just inside every limit
    const fs::path edge = write("edge.csv", header + "I,nominal,1e-9,1e-9,1e-9,1,0\n");
    ASSERT_EQ(read_corner_periods(edge).size(), 1u);
}

TEST_F(CalibFiles, PeriodsDuplicateRowFails)
{
    const fs::path path = write("duplicate.csv", header + "II,Cmin,0.83,1.22,2700,40,5\nII,Cmax,1.17,0.78,2800,40,5\n"
                                                          "II,Cmin,0.83,1.22,2701,40,5\n");
    expect_error([&] { read_corner_periods(path); }, {"duplicate.csv", "line 4", "duplicate"});

    const fs::path other_type =
        write("other_type.csv", header + "II,Cmin,0.83,1.22,2700,40,5\nIII,Cmin,0.83,1.22,2600,40,5\n");
    EXPECT_EQ(read_corner_periods(other_type).size(), 2u);
}

TEST_F(CalibFiles, PeriodsMissingOrEmptyFails)
{
    expect_error([&] { read_corner_periods(folder_ / "absent.csv"); }, {"absent.csv"});
    const fs::path empty = write("empty.csv", "");
    expect_error([&] { read_corner_periods(empty); }, {"empty.csv"});
    const fs::path header_only = write("header_only.csv", header);
    expect_error([&] { read_corner_periods(header_only); }, {"header_only.csv", "no rows"});
}

TEST_F(CalibFiles, PeriodsWriterRefusesBadRows)
{
    std::vector<CornerPeriod> not_finite = sample_periods();
    not_finite[1].period_ps = std::nan("");
    expect_error([&] { write_corner_periods(folder_ / "nan.csv", not_finite); }, {"nan.csv", "row 2"});

    std::vector<CornerPeriod> duplicate = sample_periods();
    duplicate[2] = duplicate[0];
    expect_error([&] { write_corner_periods(folder_ / "twice.csv", duplicate); }, {"twice.csv", "row 3", "duplicate"});

    std::vector<CornerPeriod> bad_type = sample_periods();
    bad_type[0].type = 5;
    expect_error([&] { write_corner_periods(folder_ / "type.csv", bad_type); }, {"type.csv", "row 1"});

    EXPECT_FALSE(fs::exists(folder_ / "nan.csv"));
}

// FIT REPORT
TEST_F(CalibFiles, FitReportCarriesUnits)
{
    std::map<int, SurfaceFit> fits;
    for (int type = 1; type <= 4; ++type) {
        std::vector<FitPoint> points = {{1.00, 1.00, 0.0, "nominal"}, {0.78, 1.17, 0.0, "Cmax"},
                                        {1.22, 0.83, 0.0, "Cmin"},    {1.25, 0.92, 0.0, "RCmax"},
                                        {0.75, 1.08, 0.0, "RCmin"}};
        for (FitPoint& point : points)
            point.period_ps = type * (300.0 * point.r_scale + 450.0 * point.c_scale -
                                      70.0 * point.r_scale * point.c_scale + 120.0);
        fits.emplace(type, fit_surface(points));
    }

    const fs::path text_path = folder_ / "wirco" / "fits.txt";
    const fs::path json_path = folder_ / "wirco" / "fits.json";
    write_fit_report(fits, text_path, json_path);

    const std::string text = read_text(text_path);
    EXPECT_NE(text.find("300.0 ps"), std::string::npos) << text;
    EXPECT_NE(text.find("-280.0 ps"), std::string::npos) << text;
    EXPECT_NE(text.find("1.170 x nominal"), std::string::npos) << text;
    EXPECT_NE(text.find(" %"), std::string::npos) << text;

    const nlohmann::json report = nlohmann::json::parse(read_text(json_path));
    ASSERT_EQ(report.at("types").size(), 4u);
    const nlohmann::json& type_four = report.at("types").at(3);
    EXPECT_EQ(type_four.at("type"), "IV");
    EXPECT_NEAR(type_four.at("k1_ps").get<double>(), 1200.0, 1e-6);
    EXPECT_NEAR(type_four.at("k2_ps").get<double>(), 1800.0, 1e-6);
    EXPECT_NEAR(type_four.at("k3_ps").get<double>(), -280.0, 1e-6);
    EXPECT_NEAR(type_four.at("k4_ps").get<double>(), 480.0, 1e-6);
    EXPECT_GT(type_four.at("condition_number").get<double>(), 1.0);
    ASSERT_EQ(type_four.at("residuals").size(), 5u);
    const nlohmann::json& cmax = type_four.at("residuals").at(1);
    EXPECT_EQ(cmax.at("corner"), "Cmax");
    EXPECT_NEAR(cmax.at("residual_ps").get<double>(), 0.0, 1e-6);
    EXPECT_TRUE(cmax.contains("residual_pct"));
    EXPECT_TRUE(cmax.contains("simulated_ps"));
    EXPECT_TRUE(cmax.contains("fitted_ps"));
}

TEST_F(CalibFiles, FitReportWithoutFitsFails)
{
    expect_error([&] { write_fit_report({}, folder_ / "fits.txt", folder_ / "fits.json"); }, {"no surface fits"});
}

}  // namespace
}  // namespace wirco::calib
