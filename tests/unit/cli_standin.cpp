#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "cli_support.h"
#include "support.h"
#include "common/text.h"

namespace {

namespace fs = std::filesystem;
using wirco::read_text;
using wirco::testing::Outcome;
using wirco::testing::root;
using wirco::testing::run_wirco;
using wirco::testing::TemporaryFolder;

// type1_outside -> period in ps, from the committed engine runs with nominal devices
std::map<std::string, double> nominal_periods()
{
    std::map<std::string, double> periods;
    const std::map<std::string, std::string> numbers = {{"I", "1"}, {"II", "2"}, {"III", "3"}, {"IV", "4"}};
    for (const std::string point : {"outside", "inside"}) {
        std::istringstream lines(read_text(root / "tests/cases/standin" / (point + "_nominal.csv")));
        for (std::string line; std::getline(lines, line);) {
            std::istringstream fields(line);
            std::string type, corner, period;
            std::getline(fields, type, ',');
            std::getline(fields, corner, ',');
            std::getline(fields, period, ',');
            if (numbers.contains(type))
                periods["type" + numbers.at(type) + "_" + point] = std::stod(period);
        }
    }
    return periods;
}

std::map<std::string, double> printed_periods(const std::string& output)
{
    std::map<std::string, double> periods;
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);) {
        const auto marker = line.find("_period_ps = ");
        if (marker != std::string::npos)
            periods[line.substr(0, marker)] = std::stod(line.substr(marker + 13));
    }
    return periods;
}

}  // namespace

// The stand-in deck with nominal devices is a second simulation of the engine at both hidden points.
TEST(StandinCommand, NominalSectionMatchesTheEngine)
{
    TemporaryFolder temporary{"wirco_standin"};
    const Outcome outcome = run_wirco("standin-sample --sample 0 --section tt --out " + temporary.path().string(),
                                      temporary.path() / "stdout.txt");
    ASSERT_EQ(outcome.status, 0) << outcome.output;

    const auto engine = nominal_periods();
    const auto deck = printed_periods(outcome.output);
    ASSERT_EQ(engine.size(), 8u);
    ASSERT_EQ(deck.size(), 8u) << outcome.output;
    for (const auto& [name, period] : engine) {
        ASSERT_TRUE(deck.contains(name)) << name;
        EXPECT_LE(std::abs(deck.at(name) / period - 1) * 100, 0.01) << name << " deck " << deck.at(name)
                                                                    << " ps, engine " << period << " ps";
    }

    const fs::path folder = temporary.path() / "standin/sample/decks/0";
    EXPECT_EQ(read_text(folder / ".spiceinit"), "set num_threads=1\n");
    EXPECT_NE(read_text(folder / "sample.sp").find(".option seed=1000"), std::string::npos);
}

TEST(StandinCommand, UnknownSectionFailsBeforeAnyRun)
{
    TemporaryFolder temporary{"wirco_standin"};
    const Outcome outcome = run_wirco("standin-sample --sample 0 --section nokit --out " + temporary.path().string(),
                                      temporary.path() / "stdout.txt");
    EXPECT_NE(outcome.status, 0);
    EXPECT_NE(outcome.output.find("no section nokit"), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(temporary.path() / "standin/sample/runs"));
}

TEST(StandinCommand, MissingOrGarbledPointsFileFailsBeforeAnyRun)
{
    TemporaryFolder temporary{"wirco_standin"};
    const std::string out = " --out " + temporary.path().string();
    const fs::path missing = temporary.path() / "absent.toml";
    const Outcome absent = run_wirco("standin-sample --sample 0 --points " + missing.string() + out,
                                     temporary.path() / "absent.txt");
    EXPECT_NE(absent.status, 0);
    EXPECT_NE(absent.output.find("absent.toml"), std::string::npos) << absent.output;

    const fs::path garbled = temporary.write("garbled.toml", "[[point]]\nname = \"outside\"\nc_scale = \"1.2\"\n");
    const Outcome bad = run_wirco("standin-sample --sample 0 --ungrouped --points " + garbled.string() + out,
                                  temporary.path() / "garbled.txt");
    EXPECT_NE(bad.status, 0);
    EXPECT_NE(bad.output.find("garbled.toml"), std::string::npos) << bad.output;
    EXPECT_FALSE(fs::exists(temporary.path() / "standin/sample/runs"));
}

// REPLAY
namespace {

// Sample 0 and sample 14 of a made-up file, every type at both points
std::string samples_file(const std::vector<int>& samples, const std::string& garble = "")
{
    std::string text = "# made up for the replay tests\nsample,seed,type,point,period_ps,step_ps,group\n";
    for (int sample : samples)
        for (const std::string type : {"I", "II", "III", "IV"})
            for (const std::string point : {"outside", "inside"})
                text += std::to_string(sample) + "," + std::to_string(1000 + sample) + "," + type + "," + point +
                        ",600.000000,3,1\n";
    return text + garble;
}

}  // namespace

TEST(StandinReplay, GarbledCommittedRowFailsBeforeAnyRun)
{
    TemporaryFolder temporary{"wirco_replay"};
    temporary.write("standins/samples.csv",
                    samples_file({0, 14, 28, 42, 57, 71, 85, 99}, "99,1099,IV,inside,abc,3,1\n"));
    const Outcome outcome = run_wirco("standin-replay --standins " + (temporary.path() / "standins").string() +
                                          " --out " + temporary.path().string(),
                                      temporary.path() / "stdout.txt");
    EXPECT_NE(outcome.status, 0);
    EXPECT_NE(outcome.output.find("samples.csv: line 67: period_ps"), std::string::npos) << outcome.output;
    EXPECT_EQ(outcome.output.find("replay_pct ="), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(temporary.path() / "standin/replay/runs"));
}

TEST(StandinReplay, MissingSampleFailsBeforeAnyRun)
{
    TemporaryFolder temporary{"wirco_replay"};
    temporary.write("standins/samples.csv", samples_file({0, 28, 42, 57, 71, 85, 99}));
    const Outcome outcome = run_wirco("standin-replay --standins " + (temporary.path() / "standins").string() +
                                          " --out " + temporary.path().string(),
                                      temporary.path() / "stdout.txt");
    EXPECT_NE(outcome.status, 0);
    EXPECT_NE(outcome.output.find("no sample 14"), std::string::npos) << outcome.output;
    EXPECT_EQ(outcome.output.find("replay_pct ="), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(temporary.path() / "standin/replay/runs"));
}
