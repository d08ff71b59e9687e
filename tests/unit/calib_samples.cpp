#include <initializer_list>
#include <map>
#include <string>
#include <string_view>
#include <tuple>
#include <vector>

#include <gtest/gtest.h>

#include "support.h"

#include "calib/samples.h"
#include "common/text.h"

namespace wirco::calib {
namespace {

using wirco::testing::expect_error;
using wirco::testing::TemporaryFolder;

// Three samples at outside (lines 3 to 14) and two at inside (lines 15 to 22)
const std::string good_file = "# Written by `make standin` (wirco standin) and not edited.\n"
                              "sample,seed,type,point,period_ps,step_ps,group\n"
                              "0,1000,I,outside,624.025013,2.94699,1\n"
                              "0,1000,II,outside,2984.526000,10.9211,2\n"
                              "0,1000,III,outside,2958.100000,10.5022,3\n"
                              "0,1000,IV,outside,9551.310000,34.0817,4\n"
                              "1,1001,I,outside,621.900000,2.94699,1\n"
                              "1,1001,II,outside,2979.000000,10.9211,2\n"
                              "1,1001,III,outside,2954.000000,10.5022,3\n"
                              "1,1001,IV,outside,9530.000000,34.0817,4\n"
                              "2,1002,I,outside,623.100000,2.94699,1\n"
                              "2,1002,II,outside,2990.000000,10.9211,2\n"
                              "2,1002,III,outside,2950.000000,10.5022,3\n"
                              "2,1002,IV,outside,9545.000000,34.0817,4\n"
                              "0,1000,I,inside,592.400000,2.80512,5\n"
                              "0,1000,II,inside,2757.000000,10.0933,6\n"
                              "0,1000,III,inside,2663.000000,9.75310,7\n"
                              "0,1000,IV,inside,9440.000000,33.6540,8\n"
                              "1,1001,I,inside,591.600000,2.80512,5\n"
                              "1,1001,II,inside,2753.000000,10.0933,6\n"
                              "1,1001,III,inside,2661.000000,9.75310,7\n"
                              "1,1001,IV,inside,9433.000000,33.6540,8\n";

// The good file with its line 4 (sample 0, type II at outside) replaced
std::string with_line_four(std::string_view row)
{
    return replace_all(good_file, "0,1000,II,outside,2984.526000,10.9211,2", row);
}

void expect_parse_error(const std::string& text, std::initializer_list<std::string_view> parts)
{
    expect_error([&] { parse_samples(text, "samples.csv"); }, parts);
}

// GOOD FILE

TEST(CalibSamples, GoodFileIsReadInFileOrder)
{
    const SamplesFile file = parse_samples(good_file, "samples.csv");
    EXPECT_EQ(file.source, "samples.csv");
    EXPECT_EQ(file.comments, (std::vector<std::string>{"Written by `make standin` (wirco standin) and not edited."}));
    ASSERT_EQ(file.rows.size(), 20u);

    const SampleRow& row = file.rows[1];
    EXPECT_EQ(row.line, 4);
    EXPECT_EQ(row.sample, 0);
    EXPECT_EQ(row.seed, 1000);
    EXPECT_EQ(row.type, 2);
    EXPECT_EQ(row.point, "outside");
    EXPECT_DOUBLE_EQ(row.period_ps, 2984.526);
    EXPECT_DOUBLE_EQ(row.step_ps, 10.9211);
    EXPECT_EQ(row.group, 2);
    EXPECT_EQ(file.rows.back().group, 8);
    EXPECT_EQ(file.rows.back().line, 22);
    EXPECT_EQ(file.rows.back().seed, 1001);
}

TEST(CalibSamples, PointSamplesKeepEachSampleWhole)
{
    const std::string shuffled = replace_all(good_file, "0,1000,I,outside,624.025013,2.94699,1\n", "") +
                                 "0,1000,I,outside,624.025013,2.94699,1\n";
    const PointSamples samples = point_samples(parse_samples(shuffled, "samples.csv"), "outside");
    EXPECT_EQ(samples.point, "outside");
    EXPECT_EQ(samples.samples, (std::vector<int>{0, 1, 2}));
    ASSERT_EQ(samples.periods_ps.size(), 4u);
    EXPECT_EQ(samples.periods_ps.at(1), (std::vector<double>{624.025013, 621.9, 623.1}));
    EXPECT_EQ(samples.periods_ps.at(4), (std::vector<double>{9551.31, 9530.0, 9545.0}));
}

TEST(CalibSamples, MediansOfOddAndEvenPoints)
{
    const SamplesFile file = parse_samples(good_file, "samples.csv");
    const std::map<int, double> outside = point_medians(file, "outside");
    EXPECT_EQ(outside, (std::map<int, double>{{1, 623.1}, {2, 2984.526}, {3, 2954.0}, {4, 9545.0}}));

    const std::map<int, double> inside = point_medians(file, "inside");
    ASSERT_EQ(inside.size(), 4u);
    EXPECT_DOUBLE_EQ(inside.at(1), 592.0);
    EXPECT_DOUBLE_EQ(inside.at(2), 2755.0);
    EXPECT_DOUBLE_EQ(inside.at(3), 2662.0);
    EXPECT_DOUBLE_EQ(inside.at(4), 9436.5);
}

TEST(CalibSamples, AbsentPointIsNamed)
{
    const SamplesFile file = parse_samples(good_file, "samples.csv");
    expect_error([&] { point_medians(file, "middle"); }, {"samples.csv", "'middle'", "inside, outside"});
    expect_error([&] { point_samples(file, "Outside"); }, {"samples.csv", "'Outside'"});
}

TEST(CalibSamples, ReadsFromDisk)
{
    const TemporaryFolder folder;
    const auto path = folder.write("samples.csv", good_file);
    const SamplesFile file = read_samples(path);
    EXPECT_EQ(file.source, path.string());
    EXPECT_EQ(file.rows.size(), 20u);
    expect_error([&] { read_samples(folder.path() / "absent.csv"); }, {"absent.csv"});
}

TEST(CalibSamples, CarriageReturnsAreDropped)
{
    const SamplesFile file = parse_samples(replace_all(good_file, "\n", "\r\n"), "samples.csv");
    EXPECT_EQ(file.rows.size(), 20u);
    EXPECT_EQ(file.rows[0].point, "outside");
    EXPECT_DOUBLE_EQ(file.rows[0].step_ps, 2.94699);
}

// WRITER

TEST(CalibSamples, WrittenFileReadsBackRowForRow)
{
    const SamplesFile file = parse_samples(good_file, "samples.csv");
    const SamplesFile again = parse_samples(samples_csv(file.comments, file.rows), "again.csv");
    EXPECT_EQ(again.comments, file.comments);
    ASSERT_EQ(again.rows.size(), file.rows.size());
    for (std::size_t index = 0; index < file.rows.size(); ++index) {
        const SampleRow& left = file.rows[index];
        const SampleRow& right = again.rows[index];
        EXPECT_EQ(std::tie(left.line, left.sample, left.seed, left.type, left.point, left.group),
                  std::tie(right.line, right.sample, right.seed, right.type, right.point, right.group));
        EXPECT_EQ(left.period_ps, right.period_ps) << left.line;
        EXPECT_EQ(left.step_ps, right.step_ps) << left.line;
    }

    SampleRow row = file.rows[0];
    row.period_ps = 624.0242404;
    row.step_ps = 2.852643;
    row.group = 12;
    EXPECT_TRUE(samples_csv({}, {row}).ends_with("\n0,1000,I,outside,624.024240,2.85264,12\n"));
    EXPECT_TRUE(
        samples_csv({"a", "b"}, {row}).starts_with("# a\n# b\nsample,seed,type,point,period_ps,step_ps,group\n"));
}

// HEADER

TEST(CalibSamples, EmptyFileHasNoHeader)
{
    expect_parse_error("", {"samples.csv", "no header"});
    expect_parse_error("# only a note\n", {"samples.csv", "no header"});
}

TEST(CalibSamples, ByteOrderMarkIsRejected)
{
    const std::string header_first =
        replace_all(good_file, "# Written by `make standin` (wirco standin) and not edited.\n", "");
    for (const std::string& text : {good_file, header_first})
        expect_parse_error("\xEF\xBB\xBF" + text, {"samples.csv: line 1: starts with a UTF-8 byte-order mark"});
}

TEST(CalibSamples, MissingHeaderNamesLineOne)
{
    expect_parse_error(replace_all(good_file, "# Written by `make standin` (wirco standin) and not edited.\n"
                                              "sample,seed,type,point,period_ps,step_ps,group\n",
                                   ""),
                       {"samples.csv", "line 1", "header '0,1000,I,outside"});
}

TEST(CalibSamples, WrongHeaderIsRejected)
{
    for (const std::string_view header :
         {"sample,seed,type,point,period_ns,step_ps,group", "seed,sample,type,point,period_ps,step_ps,group",
          "sample,seed,type,point,period_ps,step_ps", "sample,seed,type,point,period_ps,step_ps,group,wafer",
          "sample, seed,type,point,period_ps,step_ps,group", "sample,seed,type,point,period_ps,group,step_ps"}) {
        SCOPED_TRACE(header);
        expect_parse_error(replace_all(good_file, "sample,seed,type,point,period_ps,step_ps,group", header),
                           {"samples.csv", "line 2", fmt::format("header '{}'", header)});
    }
}

TEST(CalibSamples, HeaderWithoutRowsIsRejected)
{
    expect_parse_error("sample,seed,type,point,period_ps,step_ps,group\n", {"samples.csv", "no sample rows"});
}

TEST(CalibSamples, CommentAfterHeaderIsRejected)
{
    expect_parse_error(with_line_four("# late note"), {"samples.csv", "line 4", "comment"});
}

TEST(CalibSamples, BlankLineIsRejected)
{
    expect_parse_error(with_line_four(" "), {"samples.csv", "line 4", "blank"});
}

// COLUMN COUNT

TEST(CalibSamples, WrongColumnCountIsRejected)
{
    expect_parse_error(with_line_four("0,1000,II,outside,2984.526000"), {"samples.csv", "line 4", "5 fields"});
    expect_parse_error(with_line_four("0,1000,II,outside,2984.526000,10.9211"),
                       {"samples.csv", "line 4", "6 fields"});
    expect_parse_error(with_line_four("0,1000,II,outside,2984.526000,10.9211,2,"),
                       {"samples.csv", "line 4", "8 fields"});
}

// PERIOD AND STEP

TEST(CalibSamples, NonNumericPeriodIsRejected)
{
    for (const std::string_view period : {"29x4.5", "", " 2984.5", "+2984.5", "2984.5ps"}) {
        SCOPED_TRACE(period);
        expect_parse_error(with_line_four(fmt::format("0,1000,II,outside,{},10.9211,2", period)),
                           {"samples.csv", "line 4", fmt::format("period_ps '{}' is not a number", period)});
    }
}

TEST(CalibSamples, NonFinitePeriodIsRejected)
{
    for (const std::string_view period : {"nan", "inf", "-inf", "1e999"}) {
        SCOPED_TRACE(period);
        expect_parse_error(with_line_four(fmt::format("0,1000,II,outside,{},10.9211,2", period)),
                           {"samples.csv", "line 4", fmt::format("period_ps '{}'", period)});
    }
}

TEST(CalibSamples, PeriodAtOrBelowZeroIsRejected)
{
    for (const std::string_view period : {"0", "-0", "0.0", "-2984.5"}) {
        SCOPED_TRACE(period);
        expect_parse_error(with_line_four(fmt::format("0,1000,II,outside,{},10.9211,2", period)),
                           {"samples.csv", "line 4", fmt::format("period_ps '{}' is not a finite value above zero",
                                                                  period)});
    }
}

TEST(CalibSamples, BadStepIsRejected)
{
    expect_parse_error(with_line_four("0,1000,II,outside,2984.526000,1o.9,2"),
                       {"samples.csv", "line 4", "step_ps '1o.9' is not a number"});
    expect_parse_error(with_line_four("0,1000,II,outside,2984.526000,0,2"),
                       {"samples.csv", "line 4", "step_ps '0' is not a finite value above zero"});
    expect_parse_error(with_line_four("0,1000,II,outside,2984.526000,inf,2"),
                       {"samples.csv", "line 4", "step_ps 'inf'"});
}

// GROUP

TEST(CalibSamples, GroupThatIsNotAWholeNumberFromOneIsRejected)
{
    for (const std::string_view group : {"0", "-1", "1.0", "", "x", "+2", "99999999999"}) {
        SCOPED_TRACE(group);
        expect_parse_error(with_line_four(fmt::format("0,1000,II,outside,2984.526000,10.9211,{}", group)),
                           {"samples.csv", "line 4", fmt::format("group '{}' is not a whole number from 1", group)});
    }
}

TEST(CalibSamples, OneGroupOfOneSampleRunsAtOneStep)
{
    // Types II and III sharing group 2 at one step, in one sample and in the next
    const std::string shared = replace_all(replace_all(good_file, "0,1000,III,outside,2958.100000,10.5022,3",
                                                       "0,1000,III,outside,2958.100000,10.9211,2"),
                                           "1,1001,III,outside,2954.000000,10.5022,3",
                                           "1,1001,III,outside,2954.000000,10.9211,2");
    EXPECT_EQ(parse_samples(shared, "samples.csv").rows[2].group, 2);

    expect_parse_error(replace_all(good_file, "0,1000,III,outside,2958.100000,10.5022,3",
                                   "0,1000,III,outside,2958.100000,10.5022,2"),
                       {"samples.csv", "line 5", "group 2 of sample 0 ran at step 10.9211 ps on line 4, not 10.5022"});
    expect_parse_error(with_line_four("0,1000,II,outside,2984.526000,10.9211,3"),
                       {"samples.csv", "line 5", "group 3 of sample 0 ran at step 10.9211 ps on line 4, not 10.5022"});

    // The same group number in another sample is another tran
    EXPECT_NO_THROW(parse_samples(replace_all(good_file, "1,1001,I,outside,621.900000,2.94699,1",
                                              "1,1001,I,outside,621.900000,2.90000,1"),
                                  "samples.csv"));
}

// SAMPLE AND SEED

TEST(CalibSamples, SampleThatIsNotAWholeNumberFromZeroIsRejected)
{
    for (const std::string_view sample : {"-1", "0.0", "1e1", "", "+0", "x", "9999999999"}) {
        SCOPED_TRACE(sample);
        expect_parse_error(with_line_four(fmt::format("{},1000,II,outside,2984.526000,10.9211,2", sample)),
                           {"samples.csv", "line 4", fmt::format("sample '{}' is not a whole number", sample)});
    }
}

TEST(CalibSamples, SeedOtherThanThousandPlusSampleIsRejected)
{
    for (const std::string_view seed : {"1001", "999", "01000", "1000.0", ""}) {
        SCOPED_TRACE(seed);
        expect_parse_error(with_line_four(fmt::format("0,{},II,outside,2984.526000,10.9211,2", seed)),
                           {"samples.csv", "line 4", fmt::format("seed '{}' is not 1000 + sample 0", seed)});
    }
}

// TYPE AND POINT

TEST(CalibSamples, UnknownTypeIsRejected)
{
    for (const std::string_view type : {"V", "ii", "2", ""}) {
        SCOPED_TRACE(type);
        expect_parse_error(with_line_four(fmt::format("0,1000,{},outside,2984.526000,10.9211,2", type)),
                           {"samples.csv", "line 4", fmt::format("type '{}' is not one of I to IV", type)});
    }
}

TEST(CalibSamples, EmptyPointIsRejected)
{
    expect_parse_error(with_line_four("0,1000,II,,2984.526000,10.9211,2"), {"samples.csv", "line 4", "point is empty"});
}

// WHOLE SAMPLES

TEST(CalibSamples, DuplicateNamesBothLines)
{
    expect_parse_error(replace_all(good_file, "1,1001,III,outside,2954.000000", "1,1001,II,outside,2954.000000"),
                       {"samples.csv", "line 9", "sample 1, type II at point outside", "first on line 8"});
}

TEST(CalibSamples, SampleWithoutOneTypeNamesItsFirstLine)
{
    expect_parse_error(replace_all(good_file, "1,1001,III,outside,2954.000000,10.5022,3\n", ""),
                       {"samples.csv", "line 7", "sample 1 at point outside has no row for type III"});
    expect_parse_error(replace_all(good_file, "0,1000,I,inside,592.400000,2.80512,5\n", ""),
                       {"samples.csv", "line 15", "sample 0 at point inside has no row for type I"});
}

// MEDIAN

TEST(CalibSamples, MedianOfAnOddCount)
{
    EXPECT_EQ(median({7.0}), 7.0);
    EXPECT_EQ(median({3.0, 1.0, 2.0}), 2.0);
    EXPECT_EQ(median({5.0, 9.0, 1.0, 7.0, 3.0}), 5.0);
    EXPECT_EQ(median({2.0, 2.0, 1.0}), 2.0);
}

TEST(CalibSamples, MedianOfAnEvenCountIsTheMeanOfTheMiddleTwo)
{
    EXPECT_EQ(median({4.0, 1.0}), 2.5);
    EXPECT_EQ(median({4.0, 1.0, 3.0, 2.0}), 2.5);
    EXPECT_EQ(median({10.0, 40.0, 20.0, 30.0, 60.0, 50.0}), 35.0);
    EXPECT_EQ(median({8.0, 1.0, 100.0, 2.0}), 5.0);
}

TEST(CalibSamples, MedianOfAnEmptyListFails)
{
    expect_error([] { median({}); }, {"empty"});
}

}  // namespace
}  // namespace wirco::calib
