#include <cmath>
#include <limits>
#include <string>

#include <gtest/gtest.h>

#include "support.h"

#include "calib/calibrated.h"
#include "calib/calibration.h"
#include "calib/recovery.h"

namespace wirco::calib {
namespace {

using wirco::testing::expect_error;
using wirco::testing::TemporaryFolder;

const std::string this_input(64, 'a');
const std::string other_input(64, 'b');
const ScalePoint outside{"outside", 1.20, 0.60};
const ScalePoint inside{"inside", 1.03, 0.95};

// A result as wirco calibrate writes it, with no residuals
std::string result_json(double c_si, double r_si, const std::string& sha256 = this_input,
                        const std::vector<Flag>& flags = {})
{
    Calibration calibration;
    calibration.measured_path = "outside.csv";
    calibration.measured_sha256 = sha256;
    calibration.projection.best.start = "nominal";
    calibration.projection.best.c_scale = c_si;
    calibration.projection.best.r_scale = r_si;
    calibration.flags = flags;
    return calibration_json(calibration);
}

// FIGURES
// Outside at (1.20, 0.60): 1.2120 / 1.20 = 1.0100 gives 1.0000 % on C, and 0.5880 / 0.60 = 0.9800 gives 2.0000 %
// on R. Inside at (1.03, 0.95): 1.0197 / 1.03 = 0.9900 gives 1.0000 % on C, below the hidden value, and
// 0.9785 / 0.95 = 1.0300 gives 3.0000 % on R.
TEST(Recovery, FiguresMatchTheHandCalculation)
{
    const Recovery at_outside = recovery_from_json(result_json(1.2120, 0.5880), "outside.json", this_input, outside);
    EXPECT_EQ(at_outside.c_si, 1.2120);
    EXPECT_EQ(at_outside.r_si, 0.5880);
    EXPECT_NEAR(at_outside.c_error_pct, 1.0, 1e-9);
    EXPECT_NEAR(at_outside.r_error_pct, 2.0, 1e-9);
    EXPECT_EQ(at_outside.hidden.name, "outside");
    EXPECT_TRUE(at_outside.flags.empty());

    const Recovery at_inside = recovery_from_json(result_json(1.0197, 0.9785), "inside.json", this_input, inside);
    EXPECT_NEAR(at_inside.c_error_pct, 1.0, 1e-9);
    EXPECT_NEAR(at_inside.r_error_pct, 3.0, 1e-9);
}

// An absolute bound of 0.03 on the scale factor would pass R = 0.625 at 0.60, which is 4.1667 % off (D7).
TEST(Recovery, ErrorIsRelativeToTheHiddenValue)
{
    EXPECT_NEAR(recovery_error_pct(0.625, 0.60), 25.0 / 6.0, 1e-9);
    EXPECT_NEAR(recovery_error_pct(0.575, 0.60), 25.0 / 6.0, 1e-9);
}

// A flagged result is still a recovered point, so a planted fault ends as a figure.
TEST(Recovery, FlaggedResultStillGivesItsPoint)
{
    const std::vector<Flag> flags = {{"bound", 0, 0, "R_si sits on its lower bound"},
                                     {"range", 4, 7, "D_si lies outside"}};
    const Recovery recovery =
        recovery_from_json(result_json(1.20, 0.20, this_input, flags), "outside.json", this_input, outside);
    EXPECT_NEAR(recovery.r_error_pct, 200.0 / 3.0, 1e-9);
    ASSERT_EQ(recovery.flags.size(), 2u);
    EXPECT_EQ(recovery.flags[0], "bound");
    EXPECT_EQ(recovery.flags[1], "range");
}

// REJECTED RESULTS
TEST(Recovery, MissingFileFails)
{
    TemporaryFolder folder{"wirco_recovery"};
    const auto path = folder.path() / "outside" / "calibration.json";
    expect_error([&] { read_recovery(path, this_input, outside); }, {path.string(), "is missing"});
}

TEST(Recovery, FileOnDiskIsRead)
{
    TemporaryFolder folder{"wirco_recovery"};
    const auto path = folder.write("outside/calibration.json", result_json(1.2120, 0.5880));
    EXPECT_NEAR(read_recovery(path, this_input, outside).c_error_pct, 1.0, 1e-9);
}

TEST(Recovery, GarbledJsonFails)
{
    std::string text = result_json(1.2120, 0.5880);
    text.resize(text.size() / 2);
    expect_error([&] { recovery_from_json(text, "outside.json", this_input, outside); },
                 {"outside.json", "is not valid JSON"});
    expect_error([&] { recovery_from_json("[1.2, 0.6]", "outside.json", this_input, outside); },
                 {"outside.json", "not a calibration result"});
}

TEST(Recovery, ResultWithoutThePointFails)
{
    const std::string text = "{\"measured_sha256\": \"" + this_input + "\", \"flags\": []}";
    expect_error([&] { recovery_from_json(text, "outside.json", this_input, outside); },
                 {"outside.json", "no calibrated point", "c_si is missing"});

    const std::string no_r = "{\"measured_sha256\": \"" + this_input + "\", \"c_si\": 1.2, \"flags\": []}";
    expect_error([&] { recovery_from_json(no_r, "outside.json", this_input, outside); },
                 {"outside.json", "no calibrated point", "r_si is missing"});
}

// The writer turns NaN into null, so the NaN point is made by the writer itself.
TEST(Recovery, PointThatIsNotFiniteFails)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    expect_error([&] { recovery_from_json(result_json(nan, 0.60), "outside.json", this_input, outside); },
                 {"outside.json", "c_si is null", "not finite"});
    expect_error([&] { recovery_from_json(result_json(1.20, INFINITY), "outside.json", this_input, outside); },
                 {"outside.json", "r_si is null", "not finite"});
}

TEST(Recovery, PointThatIsNotPositiveFails)
{
    expect_error([&] { recovery_from_json(result_json(0.0, 0.60), "outside.json", this_input, outside); },
                 {"outside.json", "c_si is 0", "not a finite positive"});
    expect_error([&] { recovery_from_json(result_json(1.20, -0.6), "outside.json", this_input, outside); },
                 {"outside.json", "r_si is -0.6", "not a finite positive"});
    const std::string text = "{\"measured_sha256\": \"" + this_input + "\", \"c_si\": \"1.2\", \"r_si\": 0.6}";
    expect_error([&] { recovery_from_json(text, "outside.json", this_input, outside); },
                 {"outside.json", "c_si is not a number"});
}

// A stale result of another input must never be read as this one's (R4).
TEST(Recovery, ResultOfAnotherInputFails)
{
    expect_error([&] { recovery_from_json(result_json(1.20, 0.60, other_input), "outside.json", this_input, outside); },
                 {"outside.json", "result of another input", other_input, this_input});

    const std::string text = "{\"c_si\": 1.2, \"r_si\": 0.6, \"flags\": []}";
    expect_error([&] { recovery_from_json(text, "outside.json", this_input, outside); },
                 {"outside.json", "no measured_sha256"});
}

TEST(Recovery, ResultWithoutFlagsListFails)
{
    const std::string text = "{\"measured_sha256\": \"" + this_input + "\", \"c_si\": 1.2, \"r_si\": 0.6}";
    expect_error([&] { recovery_from_json(text, "outside.json", this_input, outside); },
                 {"outside.json", "no flags list"});
}

// CALIBRATED POINT
TEST(CalibratedPoint, FileOnDiskGivesItsPointAtFullPrecision)
{
    TemporaryFolder folder{"wirco_calibrated"};
    const auto path = folder.write("calibration.json", result_json(1.2000041234567891, 0.60287312345678901));
    const CalibratedPoint point = read_calibrated_point(path);
    EXPECT_EQ(point.c_si, 1.2000041234567891);
    EXPECT_EQ(point.r_si, 0.60287312345678901);
    EXPECT_TRUE(point.flags.empty());
    EXPECT_EQ(point.measured_sha256, this_input);
}

TEST(CalibratedPoint, FlagsAreKeptByKind)
{
    const std::vector<Flag> flags = {{"bound", 0, 0, "C at its lower bound"}, {"residual", 2, 5, "3 %"}};
    const CalibratedPoint point = calibrated_point_from_json(result_json(0.2, 0.6, this_input, flags), "flagged.json");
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

// The JSON library stops on such a number before any field is read, in its own words.
TEST(CalibratedPoint, NumberOutOfTheRangeOfADoubleNamesItsField)
{
    expect_error([&] { calibrated_point_from_json(R"({"c_si": 1e999, "r_si": 0.6, "flags": []})", "big.json"); },
                 {"big.json", "field c_si", "out of the range of a double"});
    expect_error([&] { calibrated_point_from_json(R"({"c_si": 1.2, "r_si": -1e999, "flags": []})", "big.json"); },
                 {"big.json", "field r_si", "out of the range of a double"});
}

TEST(CalibratedPoint, FieldOfTheWrongKindIsNamed)
{
    expect_error([&] { calibrated_point_from_json(R"({"c_si": 1.2, "r_si": 0.6, "flags": [], "measured": 5})", "m.json"); },
                 {"m.json", "field measured is not a string"});
    expect_error(
        [&] { calibrated_point_from_json(R"({"c_si": 1.2, "r_si": 0.6, "flags": [{"message": "x"}]})", "k.json"); },
        {"k.json, flags[0]", "field kind is missing"});
}

}  // namespace
}  // namespace wirco::calib
