#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "cli_support.h"
#include "support.h"
#include "common/text.h"

namespace {

namespace fs = std::filesystem;
using wirco::read_text;
using wirco::replace_all;
using wirco::testing::Outcome;
using wirco::testing::root;
using wirco::testing::run_wirco;
using wirco::testing::TemporaryFolder;

const fs::path fixture = root / "tests/cases/layer_rc";

// Hand values at (C, R) = (1.20, 0.60): met1 at 0.14 um is 0.8929 ohm/um and 0.08474 fF/um.
constexpr double met1_kohm_per_um = 0.8929 * 0.60 / 1000;
constexpr double met1_pf_per_um = 0.08474 * 1.20 / 1000;

const std::string met1_line = "set_layer_rc -layer met1 -resistance 5.3574e-04 -capacitance 1.01688e-04\n";

Outcome layer_rc_check(const fs::path& written, const fs::path& work)
{
    return run_wirco("layer-rc-check --written " + written.string() + " --work " + work.string(),
                     work / "stdout.txt");
}

void copy_fixture(const TemporaryFolder& written)
{
    written.write("calibration.json", read_text(fixture / "calibration.json"));
    written.write("layer_rc.tcl", read_text(fixture / "layer_rc.tcl"));
}

std::string without(std::string text, const std::string& line)
{
    const std::size_t at = text.find(line);
    if (at == std::string::npos)
        throw std::runtime_error("the fixture holds no line " + line);
    return text.erase(at, line.size());
}

std::optional<double> worst_pct(const std::string& output)
{
    const std::string key = "\nworst_pct = ";
    const std::size_t at = output.rfind(key);
    if (at == std::string::npos)
        return std::nullopt;
    return std::stod(output.substr(at + key.size()));
}

// Words of the printed line that starts with the layer's name
std::vector<std::string> layer_words(const std::string& output, const std::string& layer)
{
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream stream(line);
        std::vector<std::string> words;
        for (std::string word; stream >> word;)
            words.push_back(word);
        if (!words.empty() && words.front() == layer)
            return words;
    }
    return {};
}

std::set<fs::path> listing(const fs::path& folder)
{
    std::set<fs::path> files;
    for (const auto& entry : fs::recursive_directory_iterator(folder))
        files.insert(entry.path());
    return files;
}

// Sets or unsets a variable of this process, which the wirco command inherits, until the end of the test
class ScopedVariable {
public:
    ScopedVariable(const char* name, const std::optional<std::string>& value) : name_(name)
    {
        if (const char* old = std::getenv(name))
            old_ = old;
        set(value);
    }
    ~ScopedVariable() { set(old_); }
    ScopedVariable(const ScopedVariable&) = delete;
    ScopedVariable& operator=(const ScopedVariable&) = delete;

private:
    void set(const std::optional<std::string>& value) const
    {
        if (value)
            ::setenv(name_.c_str(), value->c_str(), 1);
        else
            ::unsetenv(name_.c_str());
    }

    std::string name_;
    std::optional<std::string> old_;
};

void expect_failure(const Outcome& outcome, const std::string& named)
{
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find(named), std::string::npos) << outcome.output;
    EXPECT_EQ(outcome.output.find("worst_pct"), std::string::npos) << outcome.output;
}

}  // namespace

// FIXTURE
TEST(LayerRcCommand, FixtureReadsBackWithinLimit)
{
    TemporaryFolder work{"wirco_layer_rc_work"};
    const auto before = listing(fixture);

    const Outcome outcome = layer_rc_check(fixture, work.path());
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    const auto figure = worst_pct(outcome.output);
    ASSERT_TRUE(figure) << outcome.output;
    EXPECT_LE(*figure, 0.1) << outcome.output;
    std::printf("worst_pct = %.6f\n", *figure);

    // met1  R <value> kohm/um, expected <value> kohm/um   C <value> pF/um, expected <value> pF/um
    const auto words = layer_words(outcome.output, "met1");
    ASSERT_EQ(words.size(), 13u) << outcome.output;
    EXPECT_EQ(words[3], "kohm/um,");
    EXPECT_EQ(words[6], "kohm/um");
    EXPECT_EQ(words[9], "pF/um,");
    EXPECT_EQ(words[12], "pF/um");
    EXPECT_NEAR(std::stod(words[5]) / met1_kohm_per_um, 1.0, 1e-4) << outcome.output;
    EXPECT_NEAR(std::stod(words[11]) / met1_pf_per_um, 1.0, 1e-4) << outcome.output;
    for (const char* layer : {"li1", "met2", "met3", "met4", "met5"})
        EXPECT_EQ(layer_words(outcome.output, layer).size(), 13u) << layer << "\n" << outcome.output;

    EXPECT_EQ(listing(fixture), before);
    EXPECT_TRUE(fs::is_regular_file(work.path() / "layer_rc_check/worker.log"));
}

TEST(LayerRcCommand, MetalOneInOhmsIsSeen)
{
    TemporaryFolder written{"wirco_layer_rc_written"};
    TemporaryFolder work{"wirco_layer_rc_work"};
    copy_fixture(written);
    written.write("layer_rc.tcl", replace_all(read_text(written.path() / "layer_rc.tcl"), "-resistance 5.3574e-04",
                                              "-resistance 5.3574e-01"));

    const Outcome outcome = layer_rc_check(written.path(), work.path());
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    const auto figure = worst_pct(outcome.output);
    ASSERT_TRUE(figure) << outcome.output;
    EXPECT_GT(*figure, 1000.0) << outcome.output;
    EXPECT_NE(outcome.output.find("worst: layer met1 R"), std::string::npos) << outcome.output;
}

// FAILURES
TEST(LayerRcCommand, MissingLayerLineFails)
{
    TemporaryFolder written{"wirco_layer_rc_written"};
    TemporaryFolder work{"wirco_layer_rc_work"};
    copy_fixture(written);
    written.write("layer_rc.tcl", without(read_text(written.path() / "layer_rc.tcl"), met1_line));

    expect_failure(layer_rc_check(written.path(), work.path()), "routing layer met1 of the tech LEF is missing");
}

TEST(LayerRcCommand, FlaggedCalibrationFails)
{
    TemporaryFolder written{"wirco_layer_rc_written"};
    TemporaryFolder work{"wirco_layer_rc_work"};
    copy_fixture(written);
    written.write("calibration.json", R"({"c_si": 1.2, "r_si": 0.6, "scale": "x nominal",
 "flags": [{"kind": "bound", "message": "C_si at its lower bound"}]}
)");

    const Outcome outcome = layer_rc_check(written.path(), work.path());
    expect_failure(outcome, (written.path() / "calibration.json").string());
    EXPECT_NE(outcome.output.find("raised flags (bound)"), std::string::npos) << outcome.output;
}

TEST(LayerRcCommand, MissingCalibrationFails)
{
    TemporaryFolder written{"wirco_layer_rc_written"};
    TemporaryFolder work{"wirco_layer_rc_work"};
    written.write("layer_rc.tcl", read_text(fixture / "layer_rc.tcl"));

    expect_failure(layer_rc_check(written.path(), work.path()), (written.path() / "calibration.json").string());
}

TEST(LayerRcCommand, MissingLayerRcFileFails)
{
    TemporaryFolder written{"wirco_layer_rc_written"};
    TemporaryFolder work{"wirco_layer_rc_work"};
    written.write("calibration.json", read_text(fixture / "calibration.json"));

    expect_failure(layer_rc_check(written.path(), work.path()), (written.path() / "layer_rc.tcl").string());
}

TEST(LayerRcCommand, NoWorkFolderFails)
{
    TemporaryFolder out{"wirco_layer_rc_out"};
    const ScopedVariable no_signoff_dir("SIGNOFF_DIR", std::nullopt);

    const Outcome outcome = run_wirco("layer-rc-check --written " + fixture.string(), out.path() / "stdout.txt");
    expect_failure(outcome, "needs --work or SIGNOFF_DIR");
}

TEST(LayerRcCommand, WorkFolderInsideWrittenFails)
{
    TemporaryFolder written{"wirco_layer_rc_written"};
    TemporaryFolder out{"wirco_layer_rc_out"};
    copy_fixture(written);
    const auto before = listing(written.path());

    const Outcome outcome = run_wirco(
        "layer-rc-check --written " + written.path().string() + " --work " + written.path().string(),
        out.path() / "stdout.txt");
    expect_failure(outcome, "overlap");
    EXPECT_EQ(listing(written.path()), before);
}

// OPENROAD
TEST(LayerRcCommand, OpenroadMissingFromPathFails)
{
    TemporaryFolder work{"wirco_layer_rc_work"};
    const ScopedVariable path("PATH", work.path().string());

    expect_failure(layer_rc_check(fixture, work.path()), "openroad is not on PATH");
}

// A stand-in openroad that warns and still prints a good report, as OpenROAD goes on after a warning
TEST(LayerRcCommand, OpenroadWarningFails)
{
    TemporaryFolder work{"wirco_layer_rc_work"};
    TemporaryFolder tools{"wirco_layer_rc_tools"};
    const fs::path good_log = work.path() / "good/layer_rc_check/worker.log";
    fs::create_directories(work.path() / "good");
    ASSERT_EQ(layer_rc_check(fixture, work.path() / "good").status, 0);

    const fs::path stand_in = tools.write(
        "openroad", "#!/bin/sh\necho '[WARNING EST-0027] no estimate for layer met1'\ncat " + good_log.string() + "\n");
    fs::permissions(stand_in, fs::perms::owner_exec, fs::perm_options::add);
    const ScopedVariable path("PATH", tools.path().string() + ":/usr/bin:/bin");

    const Outcome outcome = layer_rc_check(fixture, work.path());
    expect_failure(outcome, "line 1 is a warning or an error");
    EXPECT_NE(outcome.output.find("[WARNING EST-0027]"), std::string::npos) << outcome.output;
}

TEST(LayerRcCommand, OpenroadFailureFails)
{
    TemporaryFolder work{"wirco_layer_rc_work"};
    TemporaryFolder tools{"wirco_layer_rc_tools"};
    const fs::path stand_in = tools.write("openroad", "#!/bin/sh\necho 'Error: layer_rc_written.tcl, 3 EST-0202'\nexit 1\n");
    fs::permissions(stand_in, fs::perms::owner_exec, fs::perm_options::add);
    const ScopedVariable path("PATH", tools.path().string() + ":/usr/bin:/bin");

    const Outcome outcome = layer_rc_check(fixture, work.path());
    expect_failure(outcome, "exited with status 1");
    EXPECT_NE(outcome.output.find("openroad failed: Error: layer_rc_written.tcl, 3 EST-0202 (line 1 of " +
                                  (work.path() / "layer_rc_check/worker.log").string()),
              std::string::npos)
        << outcome.output;
}
