#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <regex>
#include <set>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>
#include <sys/wait.h>

#include "cli_support.h"
#include "support.h"
#include "common/text.h"

namespace {

namespace fs = std::filesystem;
using wirco::read_text;
using wirco::replace_all;
using wirco::testing::binary;
using wirco::testing::kit_file;
using wirco::testing::Outcome;
using wirco::testing::root;
using wirco::testing::run_wirco;
using wirco::testing::sha256sum;
using wirco::testing::TemporaryFolder;

const fs::path kit_lef = kit_file("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef");

// Runs wirco in folder without --root, so that it must find the root itself
Outcome run_from(const fs::path& folder, const std::string& arguments, const fs::path& output)
{
    const std::string command =
        "cd '" + folder.string() + "' && " + binary.string() + " " + arguments + " > '" + output.string() + "' 2>&1";
    const int raw = std::system(command.c_str());
    Outcome outcome;
    outcome.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    outcome.output = read_text(output);
    return outcome;
}

// A clone of this project at another path, made of links to its entries
fs::path linked_clone(const fs::path& clone)
{
    fs::create_directories(clone);
    for (const fs::directory_entry& entry : fs::directory_iterator(root))
        if (entry.path().filename() != ".git")
            fs::create_symlink(entry.path(), clone / entry.path().filename());
    return clone;
}

struct BadInput {
    std::string arguments;
    int status;
    std::vector<std::string> said;
};

void expect_bad(const BadInput& input, const fs::path& folder)
{
    const Outcome outcome = run_wirco(input.arguments, folder / "bad.txt");
    EXPECT_EQ(outcome.status, input.status) << input.arguments << "\n" << outcome.output;
    for (const std::string& part : input.said)
        EXPECT_NE(outcome.output.find(part), std::string::npos) << input.arguments << "\n" << outcome.output;
    EXPECT_EQ(outcome.output.find("worker"), std::string::npos) << input.arguments << "\n" << outcome.output;
}

}  // namespace

// ROOT
TEST(ProjectRoot, FoundFromASubfolderOrNamedByRoot)
{
    TemporaryFolder folder{"wirco_root"};

    const Outcome inside = run_from(root / "doc", "netlists --types I --out " + (folder.path() / "a").string(),
                                    folder.path() / "inside.txt");
    EXPECT_EQ(inside.status, 0) << inside.output;
    EXPECT_TRUE(fs::is_regular_file(folder.path() / "a/netlists/rosc_type1.sp"));

    const Outcome outside = run_from(folder.path(), "netlists --types I --out b", folder.path() / "outside.txt");
    EXPECT_EQ(outside.status, 1) << outside.output;
    EXPECT_NE(outside.output.find("no folder at or above " + folder.path().string() +
                                  " holds decks/engine.sp, so --root must name the project root"),
              std::string::npos)
        << outside.output;
    EXPECT_FALSE(fs::exists(folder.path() / "b"));

    const Outcome no_project = run_from(folder.path(), "--root . netlists --types I --out b", folder.path() / "no.txt");
    EXPECT_EQ(no_project.status, 1) << no_project.output;
    EXPECT_NE(no_project.output.find("--root " + folder.path().string() + " holds no decks/engine.sp"),
              std::string::npos)
        << no_project.output;
}

// Every relative path option is taken against the root, not the current folder, whichever way the root was found.
TEST(ProjectRoot, RelativePathOptionsFollowTheRoot)
{
    TemporaryFolder folder{"wirco_relative"};
    const std::string root_option = "--root " + root.string();

    const Outcome standins = run_from(folder.path(), root_option + " study --standins tests/cases/nothing",
                                      folder.path() / "standins.txt");
    EXPECT_EQ(standins.status, 1) << standins.output;
    EXPECT_NE(standins.output.find("--standins " + (root / "tests/cases/nothing").string() + " is not a folder"),
              std::string::npos)
        << standins.output;

    const Outcome read_cache = run_from(folder.path(), root_option + " --read-cache tests/cases/nothing sweep --types I",
                                        folder.path() / "read_cache.txt");
    EXPECT_EQ(read_cache.status, 1) << read_cache.output;
    EXPECT_NE(read_cache.output.find("--read-cache " + (root / "tests/cases/nothing").string() + " is not a folder"),
              std::string::npos)
        << read_cache.output;

    const Outcome lef = run_from(folder.path(), root_option + " --lef nothing.tlef netlists", folder.path() / "lef.txt");
    EXPECT_EQ(lef.status, 1) << lef.output;
    EXPECT_NE(lef.output.find("--lef " + (root / "nothing.tlef").string() + " is not a file"), std::string::npos)
        << lef.output;

    const Outcome corners = run_from(root / "doc", "--corners corners/nothing.toml --out " +
                                                       (folder.path() / "c").string() + " sweep --types I",
                                     folder.path() / "corners.txt");
    EXPECT_EQ(corners.status, 1) << corners.output;
    EXPECT_NE(corners.output.find((root / "corners/nothing.toml").string()), std::string::npos) << corners.output;

    // A relative --out lands under the root. Only the netlists are written, under build/, which git ignores.
    const fs::path relative_out = root / "build/test_relative_out";
    fs::remove_all(relative_out);
    const Outcome out = run_from(folder.path(), root_option + " --out build/test_relative_out netlists --types II",
                                 folder.path() / "out.txt");
    EXPECT_EQ(out.status, 0) << out.output;
    EXPECT_TRUE(fs::is_regular_file(relative_out / "netlists/rosc_type2.sp"));
    EXPECT_FALSE(fs::exists(folder.path() / "build"));
    fs::remove_all(relative_out);
}

// OPTIONS
namespace {

std::vector<BadInput> bad_options(const TemporaryFolder& folder, const fs::path& out_folder)
{
    const std::string out = " --out " + out_folder.string();
    const fs::path file = folder.write("plain.txt", "a file\n");
    return {
        {"--out '' netlists", 1, {"--out is given an empty path"}},
        {"--out " + file.string() + " sweep --types I", 1,
         {"--out " + file.string() + " is a file, and it must name a folder"}},
        {out + " sweep --types I,II,", 1, {"--types 'I,II,': item 3 is empty"}},
        {out + " sweep --types ,I", 1, {"--types ',I': item 1 is empty"}},
        {out + " sweep --jobs 0", 2, {"--jobs: needs a whole number of at least 1, not '0'"}},
        {out + " sweep --jobs -1", 2, {"--jobs: needs a whole number of at least 1, not '-1'"}},
        {out + " sweep --jobs four", 2, {"--jobs: needs a whole number of at least 1, not 'four'"}},
        {out + " sweep --jobs 1.5", 2, {"--jobs: needs a whole number of at least 1, not '1.5'"}},
        {out + " calibrat --measured x.csv", 2, {"unknown subcommand 'calibrat'", "calibrate"}},
    };
}

}  // namespace

TEST(InputOptions, EachBadOptionIsNamedBeforeAnyRun)
{
    TemporaryFolder folder{"wirco_options"};
    for (const BadInput& input : bad_options(folder, folder.path() / "out"))
        expect_bad(input, folder.path());
    EXPECT_FALSE(fs::exists(folder.path() / "out/runs"));
    EXPECT_EQ(read_text(folder.path() / "plain.txt"), "a file\n");
}

// INPUT FILES
// Each fails before the sweep, naming the file and the line, key or column.
namespace {

std::vector<BadInput> bad_files(const TemporaryFolder& folder, const fs::path& out_folder)
{
    const std::string out = " --out " + out_folder.string() + " ";
    const std::string measured = read_text(root / "tests/cases/standin/outside.csv");
    const fs::path samples = root / "tests/cases/standin/samples.csv";

    // MEASURED CSV
    const std::string first_period = "624.7873";
    EXPECT_NE(measured.find("I,tt," + first_period + ","), std::string::npos) << measured;
    const fs::path hex = folder.write("hex.csv", replace_all(measured, first_period, "0x1.37p+9"));
    const fs::path bom = folder.write("bom.csv", "\xEF\xBB\xBF" + measured);
    const fs::path counted = folder.write("counted.csv", replace_all(measured, ",100\n", ",99\n"));

    // CORNER SPEC
    const std::string spec = read_text(root / "corners/sky130hd.toml");
    EXPECT_NE(spec.find("c_scale = 1.17"), std::string::npos) << spec;
    const fs::path tenfold = folder.write("tenfold.toml", replace_all(spec, "c_scale = 1.17", "c_scale = 11.7"));

    // TECH LEF
    const std::string lef = read_text(kit_lef);
    const std::size_t begin = lef.find("LAYER met1\n");
    const std::size_t end = lef.find("END met1\n", begin);
    EXPECT_NE(end, std::string::npos);
    const fs::path twice = folder.write("twice.tlef", lef + lef.substr(begin, end + 9 - begin));
    const int second_line = static_cast<int>(std::count(lef.begin(), lef.end(), '\n')) + 1;
    const fs::path cut = folder.write("cut.tlef", lef.substr(0, end + 9));
    const int cut_line = static_cast<int>(std::count(lef.begin(), lef.begin() + static_cast<long>(end), '\n')) + 1;

    // KIT DESCRIPTOR
    const std::string kit = read_text(root / "kits/sky130hd.toml");
    const fs::path nokit = folder.write("nokit.toml", replace_all(kit, "kit = \"sky130hd\"", "kit = \"nokit\""));
    const std::string liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    EXPECT_NE(kit.find(liberty), std::string::npos) << kit;
    const fs::path no_liberty = folder.write("no_liberty.toml", replace_all(kit, liberty, "$PDK_ROOT/sky130A/no_such.lib"));

    const std::string calibrate = out + "calibrate --jobs 2 --measured ";
    return {
        {calibrate + hex.string(), 1,
         {hex.string() + ": line 4: median_period_ps: '0x1.37p+9' is not a finite decimal number"}},
        {calibrate + bom.string(), 1, {bom.string() + ": line 1: starts with a UTF-8 byte-order mark"}},
        {calibrate + counted.string() + " --samples " + samples.string() + " --point outside", 1,
         {counted.string() + " line 4 gives samples 99, but " + samples.string() +
          " holds 100 samples of type I at point outside"}},
        {"--corners " + tenfold.string() + calibrate + "tests/cases/standin/outside.csv", 1,
         {tenfold.string(), "'Cmax'", "'c_scale' is 11.7, outside the projection's box of 0.2 to 5"}},
        {"--lef " + twice.string() + calibrate + "tests/cases/standin/outside.csv", 1,
         {twice.string() + ":" + std::to_string(second_line) + ": LAYER after END LIBRARY"}},
        {"--lef " + cut.string() + calibrate + "tests/cases/standin/outside.csv", 1,
         {cut.string() + ":" + std::to_string(cut_line) + ": file ends before END LIBRARY"}},
        {"--kit " + nokit.string() + calibrate + "tests/cases/standin/outside.csv", 1,
         {nokit.string(), "nokit", "sky130hd, ihp-sg13g2"}},
        {"--kit " + no_liberty.string() + calibrate + "tests/cases/standin/outside.csv", 1,
         {no_liberty.string(), "'liberty'", "sky130A/no_such.lib"}},
        {"--kit " + (folder.path() / "none.toml").string() + calibrate + "tests/cases/standin/outside.csv", 1,
         {(folder.path() / "none.toml").string()}},
    };
}

}  // namespace

TEST(InputFiles, EachBadFileIsNamedBeforeAnyRun)
{
    TemporaryFolder folder{"wirco_files"};
    for (const BadInput& input : bad_files(folder, folder.path() / "out"))
        expect_bad(input, folder.path());
    EXPECT_FALSE(fs::exists(folder.path() / "out/runs"));
}

// PROVENANCE
// A copy of the main job's folder serves every step: every bad input and a flagged run into it, the good rerun,
// the clone and the sweep that removes the calibration. The copied cache must answer every run of the rerun.
TEST(Provenance, SameBytesFromTwoClonePathsAndAfterBadInputs)
{
    TemporaryFolder folder{"wirco_provenance"};
    const fs::path out = folder.path() / "out";
    fs::copy(wirco::testing::main_job, out, fs::copy_options::recursive);
    const std::string main_job = "calibrate --jobs 2 --measured tests/cases/standin/outside.csv --samples "
                                 "tests/cases/standin/samples.csv --point outside --out " + out.string();
    const std::vector<std::string> results = {"calibration.json", "calibration.md", "findings.md", "findings.json"};
    const auto read_results = [&] {
        std::vector<std::string> texts;
        for (const std::string& name : results)
            texts.push_back(fs::exists(out / name) ? read_text(out / name) : std::string("missing"));
        return texts;
    };

    // MAIN JOB
    const std::vector<std::string> before = read_results();
    const std::string& json_text = before[0];
    for (const std::string& text : before) {
        EXPECT_EQ(text.find(root.string()), std::string::npos) << "the clone path is written";
        EXPECT_EQ(text.find(kit_lef.parent_path().string()), std::string::npos) << "the kit path is written";
    }

    const auto calibration = nlohmann::json::parse(json_text);
    const auto& inputs = calibration.at("inputs");
    std::map<std::string, std::string> hashes;
    std::set<std::string> roles;
    for (const auto& file : inputs.at("files")) {
        hashes[file.at("path").get<std::string>()] = file.at("sha256").get<std::string>();
        roles.insert(file.at("role").get<std::string>());
    }
    for (const char* role : {"corner spec", "tech LEF", "device models", "included by section tt", "engine deck",
                             "oscillator type I", "oscillator type IV", "extracted cell", "measured periods",
                             "Monte Carlo samples"})
        EXPECT_EQ(roles.count(role), 1u) << role;
    const std::string fet = "sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice";
    EXPECT_EQ(hashes["$PDK_ROOT/" + fet], sha256sum(kit_file(fet)));
    EXPECT_EQ(hashes["$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"], sha256sum(kit_lef));
    EXPECT_EQ(hashes["tests/cases/standin/outside.csv"], sha256sum(root / "tests/cases/standin/outside.csv"));
    EXPECT_EQ(hashes["build/extracted/sky130_fd_sc_hd__inv_4.spice"],
              sha256sum(root / "build/extracted/sky130_fd_sc_hd__inv_4.spice"));
    EXPECT_EQ(calibration.at("measured"), "tests/cases/standin/outside.csv");
    EXPECT_TRUE(std::regex_match(inputs.at("ngspice").get<std::string>(), std::regex("ngspice-[0-9]+")))
        << inputs.at("ngspice");
    EXPECT_EQ(inputs.at("models_section"), "tt");
    EXPECT_EQ(inputs.at("supply_v"), 1.8);
    EXPECT_EQ(inputs.at("temperature_c"), 25.0);

    // met1 at 0.14 um from the LEF by hand: 0.125 ohm/sq / 0.14 um, and 25.7784e-6 pF/um2 x 0.14 um + 2 x
    // 40.567e-6 pF/um
    EXPECT_EQ(inputs.at("layer"), "met1");
    const auto& narrow = inputs.at("nominal_per_um").at(0);
    EXPECT_EQ(narrow.at("width_um"), 0.14);
    EXPECT_NEAR(narrow.at("r_ohm_per_um").get<double>(), 0.125 / 0.14, 1e-9);
    EXPECT_NEAR(narrow.at("c_ff_per_um").get<double>(), (25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1000, 1e-9);
    EXPECT_EQ(narrow.at("types"), nlohmann::json({"I", "II", "IV"}));

    const std::string& markdown = before[1];
    EXPECT_LT(markdown.find("## Flags"), markdown.find("## Calibrated point")) << markdown;
    EXPECT_NE(markdown.find("| 0.14 um | 0.892857 ohm/um | 0.084743 fF/um | I, II, IV |"), std::string::npos)
        << markdown;
    EXPECT_NE(markdown.find("| tech LEF | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef` |"),
              std::string::npos)
        << markdown;
    EXPECT_NE(before[2].find("## Inputs"), std::string::npos);
    const std::string layer_rc = read_text(out / "layer_rc.tcl");
    EXPECT_NE(layer_rc.find("#   included by section tt: $PDK_ROOT/" + fet + " " + sha256sum(kit_file(fet))),
              std::string::npos)
        << layer_rc;
    const std::string spef = read_text(out / "spef/rosc_type1.spef");
    EXPECT_NE(spef.find("// The scale factors apply to met1, whose nominal values from the tech LEF are:"),
              std::string::npos)
        << spef;

    // A FLAGGED RUN
    // A period far out of range raises a flag, whose message prints the period in exponent form.
    const std::string measured = read_text(root / "tests/cases/standin/outside_nominal.csv");
    const fs::path huge = folder.write("huge.csv", replace_all(measured, "9560.4709", "1e30"));
    const Outcome flagged =
        run_wirco("calibrate --jobs 2 --measured " + huge.string() + " --out " + out.string(), folder.path() / "flagged.txt");
    EXPECT_EQ(flagged.status, 1) << flagged.output;
    EXPECT_NE(flagged.output.find(huge.string() + " line 7, type IV, median_period_ps: D_si 1.000e+30 ps lies outside"),
              std::string::npos)
        << flagged.output;
    const std::string flagged_markdown = read_text(out / "calibration.md");
    EXPECT_LT(flagged_markdown.find("## Flags"), flagged_markdown.find("## Calibrated point")) << flagged_markdown;
    EXPECT_NE(flagged_markdown.find("| IV | 7 | 1.000e+30 ps (flagged: range) |"), std::string::npos)
        << flagged_markdown;
    EXPECT_FALSE(fs::exists(out / "layer_rc.tcl"));

    // EVERY BAD INPUT
    for (const BadInput& input : bad_options(folder, out))
        expect_bad(input, folder.path());
    for (const BadInput& input : bad_files(folder, out))
        expect_bad(input, folder.path());

    // GOOD RERUN
    const Outcome again = run_wirco(main_job, folder.path() / "again.txt");
    ASSERT_EQ(again.status, 0) << again.output;
    EXPECT_NE(again.output.find("run cache: 20 of 20 runs found in " + (out / "cache").string()), std::string::npos)
        << again.output;
    EXPECT_NE(again.output.find("run cache: 4 of 4 runs found in " + (out / "cache").string()), std::string::npos)
        << again.output;
    EXPECT_EQ(again.output.find("starting"), std::string::npos) << again.output;
    const std::vector<std::string> after = read_results();
    for (std::size_t index = 0; index < results.size(); ++index)
        EXPECT_EQ(after[index], before[index]) << results[index] << " differs after the flagged run";

    // ANOTHER CLONE PATH
    const fs::path clone = linked_clone(folder.path() / "elsewhere/wirco");
    const Outcome cloned = run_wirco(main_job, folder.path() / "clone.txt", clone);
    ASSERT_EQ(cloned.status, 0) << cloned.output;
    const std::vector<std::string> from_clone = read_results();
    for (std::size_t index = 0; index < results.size(); ++index)
        EXPECT_EQ(from_clone[index], before[index]) << results[index] << " differs from the other clone path";

    // A SWEEP REMOVES THE CALIBRATION
    const Outcome sweep = run_wirco("sweep --jobs 2 --types I --out " + out.string(), folder.path() / "sweep.txt");
    ASSERT_EQ(sweep.status, 0) << sweep.output;
    for (const char* written : {"calibration.json", "calibration.md", "findings.md", "findings.json", "layer_rc.tcl",
                                "spef", "sta", "histograms"})
        EXPECT_FALSE(fs::exists(out / written)) << written;
    EXPECT_TRUE(fs::is_regular_file(out / "corner_periods.csv"));
}
