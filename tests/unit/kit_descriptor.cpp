#include <cstdlib>
#include <filesystem>
#include <string>
#include <string_view>
#include <vector>

#include <gtest/gtest.h>

#include "support.h"

#include "common/text.h"
#include "kit/descriptor.h"
#include "tech/lef.h"

namespace {

using wirco::kit::Kit;
using wirco::kit::read_liberty_nominal;
using wirco::testing::expect_error;
using wirco::testing::kit_file;
using wirco::testing::TemporaryFolder;

const std::filesystem::path source_dir{WIRCO_SOURCE_DIR};
const std::filesystem::path committed_kit = source_dir / "kits/sky130hd.toml";

constexpr std::string_view kit_liberty = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";

// The committed descriptor with one piece of text replaced, written to a folder of its own
class Descriptor {
public:
    Descriptor(std::string_view from, std::string_view to)
        : path_(folder_.write("kit.toml", wirco::replace_all(wirco::read_text(committed_kit), from, to)))
    {
    }

    const std::filesystem::path& path() const { return path_; }
    std::string name() const { return path_.string(); }

private:
    TemporaryFolder folder_{"kit"};
    std::filesystem::path path_;
};

constexpr std::string_view small_liberty = R"(library ("small") {
    /* nom_voltage : 3.3 ; a comment is no attribute */
    time_unit : "1ns" ;
    nom_process : 1.0 ;
    nom_temperature : 25.0 ;
    nom_voltage : 1.8 ;
    operating_conditions ("tt") {
        voltage : 1.8 ;
        temperature : 25.0 ;
    }
    cell ("small_inv") {
        area : 1.0 ;
    }
}
)";

// COMMITTED KIT

TEST(KitDescriptor, ReadsCommittedKit)
{
    const Kit kit = Kit::read(committed_kit);

    EXPECT_EQ(kit.name, "sky130hd");
    EXPECT_DOUBLE_EQ(kit.supply_v, 1.8);
    EXPECT_DOUBLE_EQ(kit.temperature_c, 25.0);
    EXPECT_EQ(kit.typical, "tt");
    EXPECT_EQ(kit.mismatch, "tt_mm");
    EXPECT_EQ(kit.pin_layer, "li1");
    EXPECT_EQ(kit.liberty, kit_file(kit_liberty));
    EXPECT_EQ(kit.supply_pins, (std::vector<std::string>{"VPWR", "VPB"}));
    EXPECT_EQ(kit.ground_pins, (std::vector<std::string>{"VGND", "VNB"}));

    ASSERT_EQ(kit.layers.size(), 1u);
    EXPECT_EQ(kit.layers[0].name, "met1");
    EXPECT_EQ(kit.layers[0].nand, "sky130_fd_sc_hd__nand2_4");
    EXPECT_EQ(kit.layers[0].inverter, "sky130_fd_sc_hd__inv_4");
    EXPECT_EQ(kit.cells(), (std::vector<std::string>{"sky130_fd_sc_hd__nand2_4", "sky130_fd_sc_hd__inv_4"}));
}

TEST(KitDescriptor, LayerLookup)
{
    const Kit kit = Kit::read(committed_kit);
    EXPECT_EQ(kit.layer("met1").inverter, "sky130_fd_sc_hd__inv_4");
    expect_error([&] { kit.layer("met2"); }, {"met2", "met1"});
}

// LIBERTY NOMINAL

TEST(KitDescriptor, KitLibertyNominal)
{
    const auto nominal = read_liberty_nominal(kit_file(kit_liberty));
    EXPECT_DOUBLE_EQ(nominal.voltage, 1.8);
    EXPECT_DOUBLE_EQ(nominal.temperature, 25.0);
}

TEST(KitDescriptor, SmallLibertyNominal)
{
    TemporaryFolder folder{"kit"};
    const auto nominal = read_liberty_nominal(folder.write("small.lib", small_liberty));
    EXPECT_DOUBLE_EQ(nominal.voltage, 1.8);
    EXPECT_DOUBLE_EQ(nominal.temperature, 25.0);
}

TEST(KitDescriptor, LibertyWithoutNomVoltage)
{
    TemporaryFolder folder{"kit"};
    const auto liberty =
        folder.write("small.lib", wirco::replace_all(std::string(small_liberty), "    nom_voltage : 1.8 ;\n", ""));
    expect_error([&] { read_liberty_nominal(liberty); }, {liberty.string(), ":1:", "nom_voltage"});
}

TEST(KitDescriptor, NomVoltageTwice)
{
    TemporaryFolder folder{"kit"};
    const auto liberty = folder.write(
        "small.lib", wirco::replace_all(std::string(small_liberty), "nom_voltage : 1.8 ;", "nom_voltage : 1.8 ;\n"
                                                                                           "    nom_voltage : 1.6 ;"));
    expect_error([&] { read_liberty_nominal(liberty); }, {liberty.string(), ":7:", "nom_voltage", "twice"});
}

TEST(KitDescriptor, GarbledNominalValue)
{
    TemporaryFolder folder{"kit"};
    const auto liberty =
        folder.write("small.lib", wirco::replace_all(std::string(small_liberty), "25.0 ;\n    nom_voltage",
                                                     "2 5C ;\n    nom_voltage"));
    expect_error([&] { read_liberty_nominal(liberty); }, {liberty.string(), ":5:", "nom_temperature"});
}

// DESCRIPTOR FAILURES

TEST(KitDescriptor, MissingKitFile)
{
    const Descriptor descriptor("$PDK_ROOT/" + std::string(kit_liberty), "$PDK_ROOT/sky130A/no_such.lib");
    expect_error([&] { Kit::read(descriptor.path()); },
                 {descriptor.name(), "'liberty'", kit_file("sky130A/no_such.lib").string()});
}

TEST(KitDescriptor, MissingDescriptor)
{
    expect_error([] { Kit::read(source_dir / "kits/nokit.toml"); }, {"nokit.toml"});
}

TEST(KitDescriptor, UnknownKitName)
{
    const Descriptor descriptor("kit = \"sky130hd\"", "kit = \"nokit\"");
    expect_error([&] { Kit::read(descriptor.path()); }, {descriptor.name(), "nokit", "sky130hd", "ihp-sg13g2"});
}

TEST(KitDescriptor, UnknownKey)
{
    const Descriptor top("typical = \"tt\"", "typical = \"tt\"\ncorner = \"tt\"");
    expect_error([&] { Kit::read(top.path()); }, {top.name(), "unknown key 'corner'"});

    const Descriptor layer("name = \"met1\"", "name = \"met1\"\nwidth = \"0.14\"");
    expect_error([&] { Kit::read(layer.path()); }, {layer.name(), "layer 1", "unknown key 'width'"});
}

TEST(KitDescriptor, MissingKey)
{
    const Descriptor descriptor("mismatch = \"tt_mm\"\n", "");
    expect_error([&] { Kit::read(descriptor.path()); }, {descriptor.name(), "missing key 'mismatch'"});
}

TEST(KitDescriptor, WrongTypeOrEmpty)
{
    const Descriptor number("pin_layer = \"li1\"", "pin_layer = 1");
    expect_error([&] { Kit::read(number.path()); }, {number.name(), "'pin_layer'", "string"});

    const Descriptor empty("ground_pins = [\"VGND\", \"VNB\"]", "ground_pins = []");
    expect_error([&] { Kit::read(empty.path()); }, {empty.name(), "'ground_pins'", "empty"});
}

TEST(KitDescriptor, MissingModelSection)
{
    const Descriptor descriptor("typical = \"tt\"", "typical = \"nosection\"");
    expect_error([&] { Kit::read(descriptor.path()); }, {descriptor.name(), "'typical'", "nosection"});
}

TEST(KitDescriptor, LayerNotInTechLef)
{
    const Descriptor descriptor("name = \"met1\"", "name = \"nolayer\"");
    expect_error([&] { Kit::read(descriptor.path()); }, {descriptor.name(), "layer 1 'name'", "nolayer"});
}

TEST(KitDescriptor, CellNotInLiberty)
{
    const Descriptor descriptor("sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nocell");
    expect_error([&] { Kit::read(descriptor.path()); },
                 {descriptor.name(), "'inverter'", "sky130_fd_sc_hd__nocell", kit_file(kit_liberty).string()});
}

// A kit folder of links to the real one, whose tt Liberty is replaced by a small one that holds both cells and
// no nom_voltage
TEST(KitDescriptor, KitLibertyWithoutNomVoltageFailsTheDescriptor)
{
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr);
    const std::string saved = root;

    TemporaryFolder folder{"kit_root"};
    const std::filesystem::path library = folder.path() / "sky130A/libs.ref/sky130_fd_sc_hd";
    std::filesystem::create_directories(library / "lib");
    std::filesystem::create_directory_symlink(kit_file("sky130A/libs.tech"), folder.path() / "sky130A/libs.tech");
    std::filesystem::create_directory_symlink(kit_file("sky130A/libs.ref/sky130_fd_sc_hd/techlef"), library / "techlef");
    std::string cells = wirco::replace_all(std::string(small_liberty), "    nom_voltage : 1.8 ;\n", "");
    cells = wirco::replace_all(cells, "cell (\"small_inv\")", "cell (\"sky130_fd_sc_hd__inv_4\")");
    cells = wirco::replace_all(cells, "}\n}\n", "}\n    cell (\"sky130_fd_sc_hd__nand2_4\") {\n        area : 1.0 ;\n    }\n}\n");
    folder.write(std::string(kit_liberty), cells);

    ::setenv("PDK_ROOT", folder.path().c_str(), 1);
    const std::string message = wirco::testing::error_of([] { Kit::read(committed_kit); });
    ::setenv("PDK_ROOT", saved.c_str(), 1);

    EXPECT_NE(message.find(committed_kit.string()), std::string::npos) << message;
    EXPECT_NE(message.find("'liberty'"), std::string::npos) << message;
    EXPECT_NE(message.find("nom_voltage"), std::string::npos) << message;
}

TEST(KitDescriptor, PdkRootUnset)
{
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr);
    const std::string saved = root;
    ::unsetenv("PDK_ROOT");
    const std::string message = wirco::testing::error_of([] { Kit::read(committed_kit); });
    ::setenv("PDK_ROOT", saved.c_str(), 1);

    EXPECT_NE(message.find("'models'"), std::string::npos) << message;
    EXPECT_NE(message.find("PDK_ROOT"), std::string::npos) << message;
}

// SUPPLY PINS

// Type I of met1 read with the committed kit, from a case netlist with one piece of text replaced
struct SupplyCase {
    Kit kit = Kit::read(committed_kit);
    wirco::spice::CellLibrary cells = wirco::spice::CellLibrary::read(
        {source_dir / "build/extracted/sky130_fd_sc_hd__nand2_4.spice", source_dir / "build/extracted/sky130_fd_sc_hd__inv_4.spice"});
    TemporaryFolder folder{"kit_supply"};

    wirco::spice::Oscillator oscillator(std::string_view from = {}, std::string_view to = {}) const
    {
        std::string text = wirco::read_text(source_dir / "tests/cases/sky130hd/met1/rosc_type1.sp");
        if (!from.empty())
            text = wirco::replace_all(text, from, to);
        return wirco::spice::Oscillator::read(folder.write("rosc_type1.sp", text),
                                              wirco::tech::TechLef::read(kit.tech_lef), kit.pin_layer);
    }
};

TEST(KitSupplyPins, TypeOnePinsSitOnItsSupplyPorts)
{
    const SupplyCase bench;
    wirco::kit::require_supply_pins(bench.oscillator(), bench.cells, bench.kit);
}

TEST(KitSupplyPins, BodyPinOnTheOtherRailFails)
{
    const SupplyCase bench;
    const auto swapped = bench.oscillator("x3 a3 VGND VGND VPWR VPWR y3", "x3 a3 VGND VGND VGND VPWR y3");
    expect_error([&] { wirco::kit::require_supply_pins(swapped, bench.cells, bench.kit); },
                 {"rosc_type1.sp", "x3 pin VPB sits on VGND", "supply", "port VPWR"});
}

TEST(KitSupplyPins, PinThatNoCellHasFails)
{
    SupplyCase bench;
    bench.kit.supply_pins = {"VPWR", "VDD"};
    expect_error([&] { wirco::kit::require_supply_pins(bench.oscillator(), bench.cells, bench.kit); },
                 {"VDD as a supply pin", "sky130_fd_sc_hd__nand2_4 has no such pin"});
}

}  // namespace
