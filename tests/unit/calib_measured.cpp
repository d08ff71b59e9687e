#include <initializer_list>
#include <string>
#include <string_view>
#include <vector>

#include <gtest/gtest.h>

#include "support.h"

#include "calib/measured.h"
#include "common/error.h"
#include "common/text.h"

namespace wirco::calib {
namespace {

using wirco::testing::expect_error;
using wirco::testing::TemporaryFolder;

// Header on line 1 and type II on line 3, so that the limit cases below all fail on line 3.
std::string with_type_two(std::string_view row)
{
    return fmt::format("type,device_corner,median_period_ps,samples\n"
                       "I,tt,586.50,100\n"
                       "{}\n"
                       "III,tt,2606.5,100\n"
                       "IV,tt,9345.2,100\n",
                       row);
}

void expect_parse_error(const std::string& text, std::initializer_list<std::string_view> parts)
{
    expect_error([&] { parse_measured(text, "lab.csv"); }, parts);
}

// GOOD FILES

TEST(CalibMeasured, GoodFileIsReadInTypeOrder)
{
    const MeasuredFile file = parse_measured("# ring bench, wafer 3\n"
                                             "#die 14\n"
                                             "samples, type ,device_corner,median_period_ps\r\n"
                                             "100,IV,tt,9345.2\r\n"
                                             "100,II,tt,2707.5\r\n"
                                             "64,I,tt,586.50\r\n"
                                             "100,III,tt,2606.5",
                                             "lab.csv");

    EXPECT_EQ(file.source, "lab.csv");
    EXPECT_EQ(file.comments, (std::vector<std::string>{"ring bench, wafer 3", "die 14"}));
    EXPECT_EQ(file.period_column, "median_period_ps");

    const double periods[] = {586.5, 2707.5, 2606.5, 9345.2};
    const int lines[] = {6, 5, 7, 4};
    ASSERT_EQ(file.rows.size(), 4u);
    for (int type = 1; type <= 4; ++type) {
        EXPECT_EQ(file.rows[type - 1].type, type);
        EXPECT_EQ(file.rows[type - 1].line, lines[type - 1]) << type;
        EXPECT_DOUBLE_EQ(file.rows[type - 1].period_ps, periods[type - 1]) << type;
        EXPECT_EQ(&file.row(type), &file.rows[type - 1]);
    }
    EXPECT_EQ(file.row(1).samples, 64);
    EXPECT_EQ(file.row(4).samples, 100);
}

TEST(CalibMeasured, NanosecondColumnIsKeptInPicoseconds)
{
    const MeasuredFile file = parse_measured("type,device_corner,median_period_ns,samples\n"
                                             "I,tt,0.5865,100\n"
                                             "II,tt,2.7075,100\n"
                                             "III,tt,2.6065,100\n"
                                             "IV,tt,9.3452,100\n",
                                             "lab.csv");

    EXPECT_EQ(file.period_column, "median_period_ns");
    EXPECT_DOUBLE_EQ(file.row(1).period_ps, 586.5);
    EXPECT_DOUBLE_EQ(file.row(4).period_ps, 9345.2);
}

TEST(CalibMeasured, TinyPositivePeriodIsAccepted)
{
    EXPECT_DOUBLE_EQ(parse_measured(with_type_two("II,tt,1e-3,100"), "lab.csv").row(2).period_ps, 1e-3);
}

TEST(CalibMeasured, ReadsFromDisk)
{
    const TemporaryFolder folder;
    const auto path = folder.write("lab.csv", with_type_two("II,tt,2707.5,100"));
    const MeasuredFile file = read_measured(path);
    EXPECT_EQ(file.source, path.string());
    EXPECT_DOUBLE_EQ(file.row(2).period_ps, 2707.5);
}

// COMMENTS

TEST(CalibMeasured, CommentBeforeHeaderIsEchoed)
{
    const MeasuredFile file = parse_measured("#  indented note\n" + with_type_two("II,tt,2707.5,100"), "lab.csv");
    EXPECT_EQ(file.comments, (std::vector<std::string>{" indented note"}));
    EXPECT_EQ(file.row(2).line, 4);
}

TEST(CalibMeasured, CommentAfterHeaderIsRejected)
{
    expect_parse_error("type,device_corner,median_period_ps,samples\n"
                       "I,tt,586.50,100\n"
                       "# late note\n"
                       "II,tt,2707.5,100\n"
                       "III,tt,2606.5,100\n"
                       "IV,tt,9345.2,100\n",
                       {"lab.csv", "line 3", "comment"});
}

// HEADER

TEST(CalibMeasured, ByteOrderMarkIsRejected)
{
    expect_parse_error("\xEF\xBB\xBF" + with_type_two("II,tt,2707.5,100"),
                       {"lab.csv: line 1: starts with a UTF-8 byte-order mark"});
    expect_parse_error("\xEF\xBB\xBF# ring bench\n" + with_type_two("II,tt,2707.5,100"),
                       {"lab.csv: line 1: starts with a UTF-8 byte-order mark"});
}

TEST(CalibMeasured, EmptyFileIsRejected)
{
    expect_parse_error("", {"lab.csv", "no header"});
}

TEST(CalibMeasured, OnlyCommentsIsRejected)
{
    expect_parse_error("# ring bench\n# nothing measured\n", {"lab.csv", "no header"});
}

TEST(CalibMeasured, PeriodColumnWithoutUnitIsRejected)
{
    expect_parse_error("type,device_corner,median_period,samples\n"
                       "I,tt,586.50,100\n",
                       {"lab.csv", "line 1", "median_period", "unit (_ps or _ns)"});
}

TEST(CalibMeasured, ExtraColumnIsRejected)
{
    expect_parse_error("type,device_corner,median_period_ps,samples,wafer\n"
                       "I,tt,586.50,100,3\n",
                       {"lab.csv", "line 1", "'wafer'"});
}

TEST(CalibMeasured, MissingColumnIsRejected)
{
    expect_parse_error("type,device_corner,median_period_ps\n"
                       "I,tt,586.50\n",
                       {"lab.csv", "line 1", "samples"});
}

TEST(CalibMeasured, BothPeriodColumnsAreRejected)
{
    expect_parse_error("type,device_corner,median_period_ps,median_period_ns\n",
                       {"lab.csv", "line 1", "'median_period_ns'"});
}

// ROW SHAPE

TEST(CalibMeasured, BlankLineIsRejected)
{
    expect_parse_error("type,device_corner,median_period_ps,samples\n"
                       "I,tt,586.50,100\n"
                       "II,tt,2707.5,100\n"
                       "  \n"
                       "III,tt,2606.5,100\n"
                       "IV,tt,9345.2,100\n",
                       {"lab.csv", "line 4", "blank"});
}

TEST(CalibMeasured, WrongFieldCountIsRejected)
{
    expect_parse_error(with_type_two("II,tt,2707.5,100,7"), {"lab.csv", "line 3", "5 fields"});
}

// CORNER AND TYPE

TEST(CalibMeasured, OtherDeviceCornerIsRejected)
{
    expect_parse_error(with_type_two("II,ss,2707.5,100"), {"lab.csv", "line 3", "'ss'"});
}

TEST(CalibMeasured, UnknownTypeIsRejected)
{
    expect_parse_error(with_type_two("V,tt,2707.5,100"), {"lab.csv", "line 3", "'V'"});
}

TEST(CalibMeasured, RepeatedTypeNamesBothLines)
{
    expect_parse_error("type,device_corner,median_period_ps,samples\n"
                       "I,tt,586.50,100\n"
                       "II,tt,2707.5,100\n"
                       "III,tt,2606.5,100\n"
                       "II,tt,2710.0,100\n",
                       {"lab.csv", "line 5", "type II", "line 3"});
}

TEST(CalibMeasured, MissingTypeIsNamed)
{
    expect_parse_error("type,device_corner,median_period_ps,samples\n"
                       "I,tt,586.50,100\n"
                       "II,tt,2707.5,100\n"
                       "IV,tt,9345.2,100\n",
                       {"lab.csv", "type III"});
}

TEST(CalibMeasured, RowLookupFailsForAbsentType)
{
    MeasuredFile file;
    file.source = "lab.csv";
    expect_error([&] { file.row(3); }, {"lab.csv", "type III"});
}

// PERIOD

TEST(CalibMeasured, GarbledPeriodIsRejected)
{
    expect_parse_error(with_type_two("II,tt,58x.5,100"), {"lab.csv", "line 3", "58x.5"});
}

TEST(CalibMeasured, HexadecimalPeriodIsRejected)
{
    expect_parse_error(with_type_two("II,tt,0x1.37p+9,100"),
                       {"lab.csv: line 3: median_period_ps: '0x1.37p+9' is not a finite decimal number"});
}

TEST(CalibMeasured, ZeroPeriodIsRejected)
{
    expect_parse_error(with_type_two("II,tt,0,100"), {"lab.csv", "line 3", "'0'"});
}

TEST(CalibMeasured, NegativePeriodIsRejected)
{
    expect_parse_error(with_type_two("II,tt,-1,100"), {"lab.csv", "line 3", "'-1'"});
}

TEST(CalibMeasured, NanPeriodIsRejected)
{
    expect_parse_error(with_type_two("II,tt,nan,100"), {"lab.csv", "line 3", "'nan'"});
}

TEST(CalibMeasured, InfinitePeriodIsRejected)
{
    expect_parse_error(with_type_two("II,tt,inf,100"), {"lab.csv", "line 3", "'inf'"});
}

// SAMPLES

TEST(CalibMeasured, ZeroSamplesIsRejected)
{
    expect_parse_error(with_type_two("II,tt,2707.5,0"), {"lab.csv", "line 3", "samples '0'"});
}

TEST(CalibMeasured, FractionalSamplesIsRejected)
{
    expect_parse_error(with_type_two("II,tt,2707.5,2.5"), {"lab.csv", "line 3", "samples '2.5'"});
}

TEST(CalibMeasured, SamplesAreDigitsOnly)
{
    for (const std::string_view samples : {"-3", "1e2", "", "+5", "99999999999"}) {
        SCOPED_TRACE(samples);
        expect_parse_error(with_type_two(fmt::format("II,tt,2707.5,{}", samples)),
                           {"lab.csv", "line 3", fmt::format("samples '{}'", samples)});
    }
}

// NUMBERS

TEST(WholeNumber, DigitsThatFitAnIntAreRead)
{
    EXPECT_EQ(wirco::whole_number("0"), 0);
    EXPECT_EQ(wirco::whole_number("007"), 7);
    EXPECT_EQ(wirco::whole_number("2147483647"), 2147483647);
    for (const char* text : {"", "2147483648", "-1", "+1", " 1", "1 ", "1.0", "1e2", "0x10", "１"}) {
        SCOPED_TRACE(text);
        EXPECT_FALSE(wirco::whole_number(text).has_value());
    }
}

TEST(ParseNumber, DecimalFormsAreRead)
{
    EXPECT_DOUBLE_EQ(parse_number("6.227e-10", "run.log:12"), 6.227e-10);
    EXPECT_DOUBLE_EQ(parse_number("5.86492e+02", "run.log:12"), 586.492);
    EXPECT_DOUBLE_EQ(parse_number("-0.5", "run.log:12"), -0.5);
    EXPECT_DOUBLE_EQ(parse_number("100", "run.log:12"), 100.0);
}

TEST(ParseNumber, HexadecimalFloatIsRejected)
{
    expect_error([] { parse_number("0x1.37p+9", "run.log:12"); },
                 {"run.log:12: '0x1.37p+9' is not a finite decimal number"});
    expect_error([] { parse_number("0x26e", "run.log:12"); }, {"run.log:12: '0x26e'"});
}

TEST(ParseNumber, BlanksSignsAndGarbleAreRejected)
{
    for (const std::string text : {" 622.4", "622.4 ", "\t622.4", "+622.4", "", "622.4ps", "1e400", "inf", "-inf",
                                   "nan", "infinity"}) {
        SCOPED_TRACE(text);
        expect_error([&] { parse_number(text, "run.log:12"); }, {fmt::format("run.log:12: '{}'", text)});
    }
}

// DISK

TEST(CalibMeasured, MissingFileIsRejected)
{
    const TemporaryFolder folder;
    expect_error([&] { read_measured(folder.path() / "absent.csv"); }, {"absent.csv"});
}

}  // namespace
}  // namespace wirco::calib
