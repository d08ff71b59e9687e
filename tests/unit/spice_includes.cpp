#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "support.h"

#include "common/error.h"
#include "spice/includes.h"
#include "spice/sha256.h"

namespace wirco::spice {
namespace {

namespace fs = std::filesystem;
using wirco::testing::TemporaryFolder;

std::vector<std::string> relative_names(const std::vector<IncludedFile>& files, const fs::path& base)
{
    std::vector<std::string> names;
    for (const IncludedFile& file : files)
        names.push_back(file.path.lexically_relative(base).generic_string());
    return names;
}

std::string failure_of(const fs::path& file)
{
    try {
        included_files(file);
    } catch (const Error& error) {
        return error.what();
    }
    return {};
}

// Root includes a subfolder file that includes its parent back, and a library with two sections.
void write_tree(const TemporaryFolder& folder)
{
    folder.write("root.sp",
                 "* ring oscillator deck\n"
                 "  .include \"sub/a.sp\"\n"
                 ".LIB 'lib/models.lib' TT\n"
                 ".inc sub/a.sp\n"
                 "* .include absent.sp\n"
                 "*.include absent.sp\n"
                 "x1 a b cell\n"
                 ".end\n");
    folder.write("sub/a.sp",
                 ".INCLUDE ../common.sp\r\n"
                 ".include ../root.sp\r\n");
    folder.write("common.sp", "r1 a b 1k\n");
    folder.write("lib/models.lib",
                 ".lib tt\n"
                 ".include tt/params.sp\n"
                 ".endl tt\n"
                 "\n"
                 ".lib ff\n"
                 "\t.include ff/params.sp\n"
                 ".endl ff\n");
    folder.write("lib/tt/params.sp", ".param corner = 0\n");
    folder.write("lib/ff/params.sp", ".param corner = 1\n");
}

// OWN TREE
TEST(Includes, TreeIsFollowedOnceInLineOrder)
{
    TemporaryFolder folder;
    write_tree(folder);

    const auto files = included_files(folder.path() / "root.sp");

    const std::vector<std::string> expected = {"root.sp",        "sub/a.sp",         "common.sp",
                                               "lib/models.lib", "lib/tt/params.sp", "lib/ff/params.sp"};
    EXPECT_EQ(relative_names(files, folder.path()), expected);
    for (const IncludedFile& file : files) {
        EXPECT_TRUE(file.path.is_absolute());
        EXPECT_EQ(file.sha256, sha256_file_hex(file.path)) << file.path;
    }
}

TEST(Includes, SameTreeGivesSameList)
{
    TemporaryFolder folder;
    write_tree(folder);
    const auto first = included_files(folder.path() / "root.sp");
    const auto second = included_files(folder.path() / "sub" / ".." / "root.sp");

    ASSERT_EQ(first.size(), second.size());
    for (std::size_t i = 0; i < first.size(); ++i) {
        EXPECT_EQ(first[i].path, second[i].path);
        EXPECT_EQ(first[i].sha256, second[i].sha256);
    }
}

TEST(Includes, ContentChangeChangesHash)
{
    TemporaryFolder folder;
    write_tree(folder);
    const auto before = included_files(folder.path() / "root.sp");
    folder.write("lib/ff/params.sp", ".param corner = 2\n");
    const auto after = included_files(folder.path() / "root.sp");

    ASSERT_EQ(before.size(), after.size());
    EXPECT_EQ(before[4].sha256, after[4].sha256);
    EXPECT_NE(before[5].sha256, after[5].sha256);
}

TEST(Includes, DeckTextResolvesAgainstFolder)
{
    TemporaryFolder folder;
    write_tree(folder);

    const auto files = included_files_in_text("* deck\n.include common.sp\n.lib lib/models.lib ff\n", folder.path());

    const std::vector<std::string> expected = {"common.sp", "lib/models.lib", "lib/tt/params.sp", "lib/ff/params.sp"};
    EXPECT_EQ(relative_names(files, folder.path()), expected);
}

TEST(Includes, EnvironmentVariableIsExpanded)
{
    TemporaryFolder folder;
    folder.write("models/m.sp", "* models\n");
    const fs::path deck = folder.write("deck.sp", ".include $WIRCO_TEST_MODELS/m.sp\n");

    ASSERT_EQ(::setenv("WIRCO_TEST_MODELS", (folder.path() / "models").c_str(), 1), 0);
    const auto files = included_files(deck);
    ASSERT_EQ(files.size(), 2u);
    EXPECT_EQ(files[1].path, folder.path() / "models" / "m.sp");

    ASSERT_EQ(::unsetenv("WIRCO_TEST_MODELS"), 0);
    EXPECT_NE(failure_of(deck).find("WIRCO_TEST_MODELS"), std::string::npos);
}

// KEY NAMES
TEST(KeyNames, FirstFolderThatHoldsTheFileNamesIt)
{
    TemporaryFolder folder;
    const fs::path root = folder.path() / "project";
    const fs::path out = root / "build" / "wirco";
    const fs::path netlist = folder.write("project/build/wirco/netlists/rosc_type1.sp", "* ring\n");
    const fs::path deck = folder.write("project/decks/engine.sp", "* deck\n");
    const fs::path beside = folder.write("project/build/wircox/n.sp", "* beside the output folder\n");
    const fs::path elsewhere = folder.write("elsewhere/m.sp", "* models\n");

    const std::vector<KeyFolder> out_first = {{"out", out}, {"root", root}};
    EXPECT_EQ(key_name(netlist, out_first), "out/netlists/rosc_type1.sp");
    EXPECT_EQ(key_name(deck, out_first), "root/decks/engine.sp");
    EXPECT_EQ(key_name(beside, out_first), "root/build/wircox/n.sp");
    EXPECT_EQ(key_name(elsewhere, out_first), elsewhere.generic_string());

    const std::vector<KeyFolder> root_first = {{"root", root}, {"out", out}};
    EXPECT_EQ(key_name(netlist, root_first), "root/build/wirco/netlists/rosc_type1.sp");
    EXPECT_EQ(key_name(deck, root_first), "root/decks/engine.sp");
    EXPECT_EQ(key_name(netlist, {}), netlist.generic_string());
}

TEST(KeyNames, DeckTextOfTwoFoldersKeysTheSame)
{
    TemporaryFolder first;
    TemporaryFolder second;
    write_tree(first);
    write_tree(second);
    const std::string text = "* deck\n  .include \"common.sp\"\n.LIB lib/models.lib FF\nr1 a b 1k\n.end";

    const std::string keyed_first = text_for_key(text, first.path(), {{"out", first.path()}});
    const std::string keyed_second = text_for_key(text, second.path(), {{"out", second.path()}});
    EXPECT_EQ(keyed_first, "* deck\n.include \"out/common.sp\"\n.lib \"out/lib/models.lib\" ff\nr1 a b 1k\n.end");
    EXPECT_EQ(keyed_first, keyed_second);

    // Without a folder to name them, each keeps its own absolute path.
    EXPECT_NE(text_for_key(text, first.path(), {}), text_for_key(text, second.path(), {}));
    EXPECT_NE(text_for_key(text, first.path(), {}).find((first.path() / "common.sp").generic_string()),
              std::string::npos);
}

TEST(KeyNames, MissingFileFails)
{
    TemporaryFolder folder;
    EXPECT_THROW(text_for_key(".include absent.sp\n", folder.path(), {{"out", folder.path()}}), Error);
    EXPECT_THROW(text_for_key(".include\n", folder.path(), {{"out", folder.path()}}), Error);
}

// FAILURES
TEST(Includes, MissingIncludeNamesIncludingFile)
{
    TemporaryFolder folder;
    folder.write("root.sp", ".include sub/a.sp\n");
    folder.write("sub/a.sp", "* first line\n.include absent.sp\n");

    const std::string message = failure_of(folder.path() / "root.sp");
    EXPECT_NE(message.find((folder.path() / "sub" / "a.sp").string() + ":2"), std::string::npos) << message;
    EXPECT_NE(message.find("absent.sp"), std::string::npos) << message;
}

TEST(Includes, MissingLibraryFails)
{
    TemporaryFolder folder;
    const fs::path deck = folder.write("root.sp", ".lib absent.lib tt\n");
    EXPECT_NE(failure_of(deck).find("absent.lib"), std::string::npos);
}

TEST(Includes, MissingSectionFails)
{
    TemporaryFolder folder;
    write_tree(folder);
    const fs::path deck = folder.write("deck.sp", ".lib lib/models.lib ss\n");

    const std::string message = failure_of(deck);
    EXPECT_NE(message.find("no section 'ss'"), std::string::npos) << message;
}

TEST(Includes, IncludedFolderFails)
{
    TemporaryFolder folder;
    fs::create_directories(folder.path() / "models");
    const fs::path deck = folder.write("deck.sp", ".include models\n");
    EXPECT_THROW(included_files(deck), Error);
}

TEST(Includes, GarbledLinesFail)
{
    TemporaryFolder folder;
    EXPECT_THROW(included_files(folder.write("a.sp", ".include\n")), Error);
    EXPECT_THROW(included_files(folder.write("b.sp", ".include \"\"\n")), Error);
    EXPECT_THROW(included_files(folder.write("c.sp", ".include \"common.sp\n")), Error);
    EXPECT_THROW(included_files(folder.write("d.sp", ".lib\n")), Error);
}

TEST(Includes, MissingTopFileFails)
{
    TemporaryFolder folder;
    EXPECT_THROW(included_files(folder.path() / "absent.sp"), Error);
}

// PDK
TEST(Includes, Sky130LibraryReachesFetModels)
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk_root, nullptr) << "PDK_ROOT must name the folder that holds sky130A";

    TemporaryFolder folder;
    const fs::path deck = folder.write("deck.sp", ".lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n");
    const auto files = included_files(deck);

    const fs::path library = fs::canonical(fs::path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice");
    ASSERT_GE(files.size(), 3u);
    EXPECT_EQ(files[1].path, library);

    int fet_models = 0;
    for (const IncludedFile& file : files)
        if (file.path == library.parent_path() / "continuous" / "models_fet.spice")
            ++fet_models;
    EXPECT_EQ(fet_models, 1);
}

}  // namespace
}  // namespace wirco::spice
