#include <filesystem>
#include <string>

#include <gtest/gtest.h>

#include "cli_support.h"
#include "support.h"

namespace {

namespace fs = std::filesystem;
using wirco::testing::Outcome;
using wirco::testing::run_wirco;
using wirco::testing::TemporaryFolder;

// An empty tt section leaves the cells' transistors without a model, so ngspice rejects the deck.
TEST(WorkerErrors, EmptyModelSectionQuotesTheNgspiceError)
{
    TemporaryFolder folder{"wirco_worker_errors"};
    const fs::path models = folder.write("empty.lib.spice", ".lib tt\n.endl tt\n");
    const fs::path out = folder.path() / "out";
    const Outcome outcome = run_wirco("--models " + models.string() + " --out " + out.string() +
                                          " sweep --types I --jobs 1",
                                      folder.path() / "stdout.txt");
    ASSERT_EQ(outcome.status, 1) << outcome.output;

    const std::string run_log = (out / "runs/0/run.log").string();
    const std::string front = "worker job type I (folder " + (out / "runs/0").string() + ") exited with status 1";
    const std::size_t start = outcome.output.find(front);
    ASSERT_NE(start, std::string::npos) << outcome.output;
    const std::string quote = outcome.output.substr(start + front.size());
    EXPECT_EQ(quote.rfind(", first error in " + run_log + ": \"Error: unknown subckt: ", 0), 0u) << outcome.output;
    EXPECT_NE(quote.find("sky130_fd_pr__nfet_01v8"), std::string::npos) << outcome.output;
}

}  // namespace
