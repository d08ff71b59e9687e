#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <gtest/gtest.h>

#include "support.h"

#include "common/error.h"
#include "common/text.h"
#include "spice/library.h"
#include "spice/sha256.h"

using namespace wirco;
using namespace wirco::spice;
namespace fs = std::filesystem;

namespace {

// A library folder with two model files
struct Models : wirco::testing::TemporaryFolder {
    Models() : wirco::testing::TemporaryFolder("wirco_library")
    {
        write("models/fast.spice", "* fast\n");
        write("models/slow.spice", "* slow\n");
    }
};

}  // namespace

TEST(LibrarySection, TakesOnlyItsOwnLinesWithAbsoluteIncludes)
{
    const Models models;
    const auto& root = models.path();
    std::ofstream(root / "lib.spice") << "* two corners\n.lib ff\n.param corner=1\n.include \"models/fast.spice\"\n"
                                         ".endl ff\n.lib ss\n.param corner=2\n.inc models/slow.spice\n.endl ss\n";
    const std::string text = library_section(root / "lib.spice", "ss");
    EXPECT_EQ(text, ".param corner=2\n.include \"" + (root / "models/slow.spice").string() + "\"\n");
    EXPECT_EQ(library_section(root / "lib.spice", "FF").find("corner=2"), std::string::npos);
}

TEST(LibrarySection, MissingOrBrokenSectionsFail)
{
    const Models models;
    const auto& root = models.path();
    std::ofstream(root / "open.spice") << ".lib tt\n.param corner=1\n";
    std::ofstream(root / "lost.spice") << ".lib tt\n.include models/lost.spice\n.endl tt\n";
    std::ofstream(root / "twice.spice") << ".lib tt\n.endl tt\n.lib tt\n.endl tt\n";
    std::ofstream(root / "nested.spice") << ".lib tt\n.lib other.spice tt\n.endl tt\n";
    EXPECT_THROW(library_section(root / "open.spice", "tt"), Error);
    EXPECT_THROW(library_section(root / "open.spice", "ss"), Error);
    EXPECT_THROW(library_section(root / "lost.spice", "tt"), Error);
    EXPECT_THROW(library_section(root / "twice.spice", "tt"), Error);
    EXPECT_THROW(library_section(root / "nested.spice", "tt"), Error);
    EXPECT_THROW(library_section(root / "none.spice", "tt"), Error);
}

TEST(LibrarySection, KitTypicalSectionReachesTheFetModels)
{
    const std::string text = library_section(wirco::testing::kit_file("sky130A/libs.tech/combined/sky130.lib.spice"), "tt");
    EXPECT_NE(text.find("/sky130A/libs.tech/combined/continuous/models_fet.spice\"\n"), std::string::npos);
    EXPECT_NE(text.find("parameters_fet_tt.spice"), std::string::npos);
    EXPECT_EQ(text.find("parameters_fet_ff.spice"), std::string::npos);
}

// A kit update that edits only a file the tt section includes must change what a result records (R15).
TEST(SectionFiles, EditedIncludeOfACopiedKitSectionChangesItsHashOnly)
{
    const fs::path kit_library = wirco::testing::kit_file("sky130A/libs.tech/combined/sky130.lib.spice");
    const fs::path kit_folder = kit_library.parent_path();
    const wirco::testing::TemporaryFolder folder{"wirco_section_files"};
    const fs::path copy = folder.write("parameters_fet_tt.spice", read_text(kit_folder / "continuous/parameters_fet_tt.spice"));

    // The tt section as the kit writes it, with every include made absolute and the fet parameters taken from the copy
    std::string section;
    bool inside = false;
    std::istringstream lines(read_text(kit_library));
    for (std::string line; std::getline(lines, line);) {
        if (line == ".lib tt")
            inside = true;
        if (!inside)
            continue;
        if (line.rfind(".include ", 0) == 0) {
            const std::string name = line.substr(9);
            line = ".include " + (name == "continuous/parameters_fet_tt.spice" ? copy : kit_folder / name).string();
        }
        section += line + "\n";
        if (line == ".endl tt")
            break;
    }
    ASSERT_NE(section.find(copy.string()), std::string::npos) << section;
    const fs::path library = folder.write("sky130.lib.spice", section);

    const std::vector<IncludedFile> before = section_files(library, "tt");
    const std::vector<IncludedFile> kit = section_files(kit_library, "tt");
    ASSERT_GT(before.size(), 10u);
    ASSERT_EQ(before.size(), kit.size());
    const auto copied = std::find_if(before.begin(), before.end(), [&](const IncludedFile& file) { return file.path == copy; });
    ASSERT_NE(copied, before.end());
    EXPECT_EQ(copied->sha256, sha256_hex(read_text(kit_folder / "continuous/parameters_fet_tt.spice")));

    std::ofstream(copy, std::ios::app) << "* one edited line\n";
    const std::vector<IncludedFile> after = section_files(library, "tt");
    ASSERT_EQ(after.size(), before.size());
    for (std::size_t index = 0; index < after.size(); ++index) {
        EXPECT_EQ(after[index].path, before[index].path);
        if (after[index].path == copy)
            EXPECT_NE(after[index].sha256, before[index].sha256);
        else
            EXPECT_EQ(after[index].sha256, before[index].sha256) << after[index].path;
    }
}
