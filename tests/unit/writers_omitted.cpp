#include <filesystem>
#include <string>

#include <gtest/gtest.h>

#include "support.h"

#include "writers/omitted.h"

namespace wirco::writers {
namespace {

using wirco::testing::expect_error;
using wirco::testing::TemporaryFolder;

const std::filesystem::path root = WIRCO_SOURCE_DIR;

TEST(OmittedTypes, RowsCommentsAndBlankLines)
{
    const std::string text = "# types left out\n"
                             "\n"
                             "spef-type3    sta_type3 12.4 %: the slew hardly degrades  \n"
                             "  # indented comment\n"
                             "spef-type1\tsta_type1 10.2 %\n";
    const auto list = parse_omitted_types(text, "omitted_types");
    ASSERT_EQ(list.size(), 2u);
    EXPECT_EQ(list[0].type, 3);
    EXPECT_EQ(list[0].reason, "sta_type3 12.4 %: the slew hardly degrades");
    EXPECT_EQ(list[1].type, 1);
    EXPECT_EQ(list[1].reason, "sta_type1 10.2 %");

    ASSERT_NE(find_omitted(list, 3), nullptr);
    EXPECT_EQ(find_omitted(list, 3)->type, 3);
    EXPECT_EQ(find_omitted(list, 1)->type, 1);
    EXPECT_EQ(find_omitted(list, 2), nullptr);
    EXPECT_EQ(find_omitted(list, 4), nullptr);
}

TEST(OmittedTypes, CommittedListIsReadable)
{
    const auto list = read_omitted_types(root / "signoff/omitted_types");
    for (const OmittedType& entry : list)
        EXPECT_FALSE(entry.reason.empty());
}

TEST(OmittedTypes, GarbledListFails)
{
    expect_error([] { parse_omitted_types("spef-type5  sta 11 %\n", "omitted_types"); },
                 {"omitted_types:1", "spef-type5"});
    expect_error([] { parse_omitted_types("# list\ntype3  sta 11 %\n", "omitted_types"); },
                 {"omitted_types:2", "type3"});
    expect_error([] { parse_omitted_types("spef-type2\n", "omitted_types"); },
                 {"omitted_types:1", "without its measured error"});
    expect_error([] { parse_omitted_types("spef-type2  sta 11 %\nspef-type2  sta 12 %\n", "omitted_types"); },
                 {"omitted_types:2", "twice"});
}

TEST(OmittedTypes, MissingListFails)
{
    TemporaryFolder folder;
    expect_error([&] { read_omitted_types(folder.path() / "omitted_types"); }, {"omitted_types", "missing"});
}

}  // namespace
}  // namespace wirco::writers
