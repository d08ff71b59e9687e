#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <stdexcept>
#include <string>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "cli_support.h"
#include "support.h"
#include "common/text.h"
#include "spice/sha256.h"

namespace {

namespace fs = std::filesystem;
using wirco::read_text;
using wirco::replace_all;
using wirco::testing::Outcome;
using wirco::testing::printed_number;
using wirco::testing::root;
using wirco::testing::run_wirco;
using wirco::testing::TemporaryFolder;

const fs::path outside_csv = root / "tests/cases/standin/outside.csv";

// A calibration at (1.20, 0.60) and its met1 layer RC, both written by hand: 0.125 / 0.14 ohm/um x 0.60, and
// (25.7784e-6 x 0.14 + 2 x 40.567e-6) pF/um x 1.20, from the tech LEF's met1 terms. The other layers, which
// type I does not use, come from the layer RC fixture at the same point.
fs::path hand_written(const TemporaryFolder& folder)
{
    const std::string sha256 = wirco::spice::sha256_hex(read_text(outside_csv));
    folder.write("written/calibration.json", "{\"c_si\": 1.2, \"r_si\": 0.6, \"flags\": [], \"measured\": \"" +
                                                 outside_csv.string() + "\", \"measured_sha256\": \"" + sha256 +
                                                 "\"}\n");
    const std::string fixture = read_text(root / "tests/cases/layer_rc/layer_rc.tcl");
    const std::string met1 = "set_layer_rc -layer met1 -resistance 5.3574e-04 -capacitance 1.01688e-04\n";
    if (fixture.find(met1) == std::string::npos)
        throw std::runtime_error("the layer RC fixture holds no line " + met1);
    folder.write("written/layer_rc.tcl",
                 replace_all(fixture, met1,
                             "set_layer_rc -layer met1 -resistance 0.000535714285714286 -capacitance "
                             "0.0001016915712\n"));
    return folder.path() / "written";
}

Outcome direct_check(const fs::path& written, const fs::path& work, const std::string& types = "I")
{
    fs::create_directories(work);
    return run_wirco("direct-check --types " + types + " --jobs 2 --written " + written.string() + " --work " +
                         work.string(),
                     work / "stdout.txt");
}

// The crossings of the hand deck's log, by measure name
double crossing(const std::string& log, int rise)
{
    return printed_number(log, "^rise" + std::to_string(rise) + R"(\s*=\s*([-+0-9.eE]+))");
}

}  // namespace

TEST(DirectCheck, TypeOneAgainstAHandWrittenDeck)
{
    TemporaryFolder folder{"wirco_direct"};
    const fs::path written = hand_written(folder);
    const Outcome bench = direct_check(written, folder.path() / "work");
    ASSERT_EQ(bench.status, 0) << bench.output;

    // OpenROAD's met1, as the bench played it back
    EXPECT_NE(bench.output.find("type I   wires 1 to 5, 100 um at 0.14 um: 0.535714286 ohm/um, 0.101691571 fF/um, "
                                "from OpenROAD"),
              std::string::npos)
        << bench.output;
    const double direct_ps = printed_number(bench.output, R"(^type I +direct ([0-9.]+) ps)");
    const double cycles = printed_number(bench.output, R"(^type I +direct [0-9.]+ ps \(([0-9]+) cycles)");
    const double step_ps = printed_number(bench.output, R"(step ([0-9.]+) ps\))");
    const double figure = printed_number(bench.output, R"(^type1_pct = ([0-9.]+)$)");
    ASSERT_FALSE(std::isnan(direct_ps) || std::isnan(cycles) || std::isnan(step_ps) || std::isnan(figure))
        << bench.output;

    // SECOND SIMULATION
    // The same step and the same five periods as the bench's meter took
    const fs::path hand = folder.path() / "hand";
    fs::create_directories(hand);
    std::string deck = read_text(root / "tests/cases/direct/type1_hand.sp");
    deck = replace_all(deck, "@PDK_ROOT@", wirco::testing::kit_file("").string());
    deck = replace_all(deck, "@EXTRACTED@", (root / "build/extracted").string());
    deck = replace_all(deck, "@STEP@", fmt::format("{:.6g}", step_ps * 1e-12));
    deck = replace_all(deck, "@STOP@", fmt::format("{:.6g}", step_ps * 1e-12 * 200 * 18));
    wirco::write_text(hand / "hand.sp", deck);
    wirco::write_text(hand / ".spiceinit", "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n");
    const std::string command = "cd " + hand.string() + " && ngspice -b hand.sp > hand.txt 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0) << read_text(hand / "hand.txt");
    const std::string log = read_text(hand / "hand.txt");

    const int last = static_cast<int>(cycles) + 1;
    const double hand_ps = (crossing(log, last) - crossing(log, last - 5)) / 5 * 1e12;
    ASSERT_FALSE(std::isnan(hand_ps)) << log;
    std::printf("type I at (1.20, 0.60): direct bench %.4f ps, hand-written deck %.4f ps, %+.5f %%\n", direct_ps,
                hand_ps, (direct_ps / hand_ps - 1) * 100);
    EXPECT_NEAR(direct_ps / hand_ps, 1.0, 1e-4) << "direct " << direct_ps << " ps, hand " << hand_ps << " ps";

    // Type I's median in the measured CSV is 624.7873 ps.
    EXPECT_NEAR(figure, std::abs(hand_ps / 624.7873 - 1) * 100, 0.01);
}

TEST(DirectCheck, MissingInputsFail)
{
    TemporaryFolder folder{"wirco_direct_inputs"};
    const fs::path written = hand_written(folder);

    fs::remove(written / "layer_rc.tcl");
    const Outcome no_layer_rc = direct_check(written, folder.path() / "work1");
    EXPECT_NE(no_layer_rc.status, 0);
    EXPECT_NE(no_layer_rc.output.find("layer_rc.tcl is missing"), std::string::npos) << no_layer_rc.output;

    hand_written(folder);
    std::string json = read_text(written / "calibration.json");
    wirco::write_text(written / "calibration.json", replace_all(json, "\"measured_sha256\": \"", "\"measured_sha256\": \"0"));
    const Outcome changed = direct_check(written, folder.path() / "work2");
    EXPECT_NE(changed.status, 0);
    EXPECT_NE(changed.output.find("has changed since"), std::string::npos) << changed.output;

    fs::remove(written / "calibration.json");
    const Outcome no_result = direct_check(written, folder.path() / "work3");
    EXPECT_NE(no_result.status, 0);
    EXPECT_NE(no_result.output.find("calibration.json is missing"), std::string::npos) << no_result.output;
}
