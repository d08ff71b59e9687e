#include <string>

#include <gtest/gtest.h>

#include "support.h"

#include "calib/calibrated.h"
#include "calib/calibration.h"

namespace wirco::calib {
namespace {

using wirco::testing::expect_error;
using wirco::testing::TemporaryFolder;

// A result as wirco calibrate writes it, with no residuals
std::string result_json(double c_si, double r_si, const std::vector<Flag>& flags = {})
{
    Calibration calibration;
    calibration.measured_path = "outside.csv";
    calibration.measured_sha256 = std::string(64, 'a');
    calibration.projection.best.start = "nominal";
    calibration.projection.best.c_scale = c_si;
    calibration.projection.best.r_scale = r_si;
    calibration.flags = flags;
    return calibration_json(calibration);
}

TEST(CalibratedPoint, FileOnDiskGivesItsPointAtFullPrecision)
{
    TemporaryFolder folder{"wirco_calibrated"};
    const auto path = folder.write("calibration.json", result_json(1.2000041234567891, 0.60287312345678901));
    const CalibratedPoint point = read_calibrated_point(path);
    EXPECT_EQ(point.c_si, 1.2000041234567891);
    EXPECT_EQ(point.r_si, 0.60287312345678901);
    EXPECT_TRUE(point.flags.empty());
}

TEST(CalibratedPoint, FlagsAreKeptByKind)
{
    const std::vector<Flag> flags = {{"bound", 0, 0, "C at its lower bound"}, {"residual", 2, 5, "3 %"}};
    const CalibratedPoint point = calibrated_point_from_json(result_json(0.2, 0.6, flags), "flagged.json");
    EXPECT_EQ(point.flags, (std::vector<std::string>{"bound", "residual"}));
}

TEST(CalibratedPoint, MissingFileFails)
{
    TemporaryFolder folder{"wirco_calibrated"};
    const auto path = folder.path() / "calibration.json";
    expect_error([&] { read_calibrated_point(path); }, {path.string(), "is missing"});
}

TEST(CalibratedPoint, GarbledOrIncompleteResultFails)
{
    std::string text = result_json(1.2, 0.6);
    text.resize(text.size() / 2);
    expect_error([&] { calibrated_point_from_json(text, "half.json"); }, {"half.json", "is not valid JSON"});
    expect_error([&] { calibrated_point_from_json(R"({"c_si": 1.2, "flags": []})", "no_r.json"); },
                 {"no_r.json", "r_si is missing"});
    expect_error([&] { calibrated_point_from_json(R"({"c_si": 1.2, "r_si": -0.6, "flags": []})", "negative.json"); },
                 {"negative.json", "not a finite positive scale factor"});
    expect_error([&] { calibrated_point_from_json(R"({"c_si": 1.2, "r_si": 0.6})", "no_flags.json"); },
                 {"no_flags.json", "holds no flags list"});
}

}  // namespace
}  // namespace wirco::calib
