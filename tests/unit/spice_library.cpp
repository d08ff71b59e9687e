#include <cstdlib>
#include <fstream>

#include <gtest/gtest.h>

#include "support.h"

#include "common/error.h"
#include "spice/library.h"

using namespace wirco;
using namespace wirco::spice;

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
