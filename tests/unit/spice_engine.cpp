#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "kit_support.h"
#include "support.h"

#include "common/error.h"
#include "common/text.h"
#include "spice/engine.h"
#include "spice/includes.h"

using namespace wirco;
using namespace wirco::spice;
using wirco::testing::kit_file;
using wirco::testing::TemporaryFolder;

namespace {

const std::filesystem::path root = WIRCO_SOURCE_DIR;

int thread_count()
{
    std::ifstream status("/proc/self/status");
    for (std::string line; std::getline(status, line);)
        if (line.rfind("Threads:", 0) == 0)
            return std::stoi(line.substr(8));
    throw std::runtime_error("/proc/self/status has no Threads line");
}

// One oscillator with its netlist, and an engine whose cache starts empty.
struct Bench {
    tech::TechLef lef = tech::TechLef::read(kit_file("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"));
    CellLibrary library = CellLibrary::read({root / "build/extracted/sky130_fd_sc_hd__nand2_4.spice",
                                             root / "build/extracted/sky130_fd_sc_hd__inv_4.spice"});
    StageModels models = StageModels::read(root / "decks/stage_estimate.toml");
    TemporaryFolder temporary{"wirco_engine"};
    std::filesystem::path folder = temporary.path();
    Oscillator oscillator;
    std::filesystem::path netlist;
    std::unique_ptr<Engine> engine;

    explicit Bench(int type = 1, MeterSettings meter = EngineSettings{}.meter, std::filesystem::path read_cache = {})
    {
        oscillator = Oscillator::read(root / "tests/cases/sky130hd/met1" / ("rosc_type" + std::to_string(type) + ".sp"), lef, wirco::testing::sky130_kit().pin_layer);
        netlist = write_netlist(oscillator, "netlist.sp");

        EngineSettings settings;
        settings.meter = meter;
        settings.deck_template = root / "decks/engine.sp";
        settings.models = kit_file("sky130A/libs.tech/combined/sky130.lib.spice");
        settings.run_folder = folder / "run";
        settings.cache_folder = folder / "cache";
        settings.read_cache = std::move(read_cache);
        settings.key_folders = {{"out", folder}, {"$PDK_ROOT", kit_file("")}};
        engine = std::make_unique<Engine>(settings, library, models);
        engine->select(oscillator, netlist);
    }

    std::filesystem::path write_netlist(const Oscillator& written, const std::string& name) const
    {
        const auto path = folder / name;
        std::ofstream(path) << written.netlist(library);
        return path;
    }

    std::size_t cache_entries() const
    {
        std::size_t count = 0;
        if (std::filesystem::exists(folder / "cache"))
            for (const auto& entry : std::filesystem::directory_iterator(folder / "cache"))
                count += entry.is_regular_file() ? 1 : 0;
        return count;
    }
};

std::size_t first_of(const Oscillator& oscillator, ElementKind kind)
{
    for (std::size_t index = 0; index < oscillator.elements.size(); ++index)
        if (oscillator.elements[index].kind == kind)
            return index;
    throw std::runtime_error("no such element kind");
}

}  // namespace

// CACHE KEY

TEST(EngineKey, ResistorAndCapacitorChangesMoveTheKey)
{
    Bench bench;
    const auto nominal = bench.oscillator.element_values(1.0, 1.0);
    const std::size_t resistor = first_of(bench.oscillator, ElementKind::resistor);
    const std::size_t capacitor = first_of(bench.oscillator, ElementKind::capacitor);

    auto resistor_up = nominal;
    resistor_up[resistor] *= 1.01;
    resistor_up[capacitor] *= 0.99;
    auto capacitor_up = nominal;
    capacitor_up[resistor] *= 0.99;
    capacitor_up[capacitor] *= 1.01;

    const std::string base = bench.engine->key_for(nominal).digest();
    const std::string first = bench.engine->key_for(resistor_up).digest();
    const std::string second = bench.engine->key_for(capacitor_up).digest();
    EXPECT_NE(base, first);
    EXPECT_NE(base, second);
    EXPECT_NE(first, second);
    EXPECT_EQ(base, bench.engine->key_for(nominal).digest());
}

TEST(EngineKey, CoversEveryModelFileOfTheDeck)
{
    Bench bench;
    const auto files = included_files_in_text(bench.engine->deck_text(), bench.folder);
    bool has_models = false;
    bool has_netlist = false;
    for (const auto& file : files) {
        has_models |= file.path.filename() == "models_fet.spice";
        has_netlist |= file.path == std::filesystem::canonical(bench.netlist);
    }
    EXPECT_TRUE(has_models);
    EXPECT_TRUE(has_netlist);
}

// ALTER

TEST(EngineAlter, MisspeltElementFailsTheRun)
{
    Bench bench;
    Oscillator misspelt = bench.oscillator;
    misspelt.elements[first_of(misspelt, ElementKind::resistor) + 1].name = "rwrie1_2";
    bench.engine->select(misspelt, bench.netlist);
    try {
        bench.engine->run(1.0, 1.0);
        FAIL() << "the run passed with a misspelt element";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("rwrie1_2"), std::string::npos) << error.what();
    }
    EXPECT_EQ(bench.cache_entries(), 0u);
}

TEST(EngineAlter, CmaxByAlterEqualsAFreshDeck)
{
    Bench bench;
    const double c_scale = 1.17;
    const double r_scale = 0.78;
    const RunResult altered = bench.engine->run(r_scale, c_scale);
    ASSERT_FALSE(altered.cached);

    // The same values written into the elements and loaded anew, with no alter at all
    Oscillator fresh = bench.oscillator;
    const auto values = fresh.element_values(r_scale, c_scale);
    for (std::size_t index = 0; index < values.size(); ++index)
        fresh.elements[index].nominal = values[index];
    const auto fresh_netlist = bench.write_netlist(fresh, "fresh.sp");
    const std::string deck = bench.engine->deck_for(fresh, fresh_netlist);
    const TransientPlan plan = bench.engine->plan(values);

    Session& session = bench.engine->session();
    session.command("remcirc");
    std::vector<std::string> lines;
    std::istringstream stream(deck);
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);
    session.load_circuit(lines);
    PeriodMeter meter(bench.engine->settings().meter);
    session.transient(plan.arguments, Engine::probe, [&meter](double time, double value) { return meter.add(time, value); });
    ASSERT_TRUE(meter.converged());

    const double fresh_period = meter.result().period_s;
    EXPECT_NEAR(altered.period_s / fresh_period - 1, 0.0, 1e-4)
        << "altered " << altered.period_s << " s, fresh " << fresh_period << " s";
}

// VIA STACKS

TEST(EngineVias, MconReadBackUnchangedAfterAnAlter)
{
    Bench bench;
    ASSERT_EQ(bench.oscillator.vias.size(), 10u);
    const RunResult run = bench.engine->run(0.60, 1.20);
    ASSERT_FALSE(run.cached);

    Session& session = bench.engine->session();
    for (const ViaElement& via : bench.oscillator.vias)
        EXPECT_DOUBLE_EQ(session.read_parameter(via.flat_name(Engine::instance), "resistance"), 9.30) << via.name;
    const WireElement& section = bench.oscillator.elements.front();
    EXPECT_NEAR(session.read_parameter(section.flat_name(Engine::instance), "resistance") / section.nominal, 0.60,
                1e-9);
}

TEST(EngineVias, StackThatDiffersFromTheNetlistFailsTheRun)
{
    // The engine holds the LEF's mcon while the loaded netlist carries another value, as an alter that hit
    // the stack would leave it.
    Bench bench;
    Oscillator other = bench.oscillator;
    for (ViaElement& via : other.vias)
        via.ohm = 11.0;
    const auto netlist = bench.write_netlist(other, "other.sp");
    bench.engine->select(bench.oscillator, netlist);
    wirco::testing::expect_error([&] { bench.engine->run(0.60, 1.20); },
                                 {"r.xosc.rvia1_a reads 11 after the alters", "nominal 9.3"});
}

// A batch deck written by hand (tests/cases/direct/type1_hand.sp) with met1 and its mcon at (1.20, 0.60), run at
// the engine's step over the engine's last five periods
TEST(EngineVias, TypeOneAgainstAHandWrittenDeck)
{
    Bench bench;
    const RunResult engine = bench.engine->run(0.60, 1.20);
    const TransientPlan plan = bench.engine->plan(bench.oscillator.element_values(0.60, 1.20));

    const std::filesystem::path hand = bench.folder / "hand";
    std::filesystem::create_directories(hand);
    std::string deck = wirco::read_text(root / "tests/cases/direct/type1_hand.sp");
    deck = wirco::replace_all(deck, "@PDK_ROOT@", kit_file("").string());
    deck = wirco::replace_all(deck, "@EXTRACTED@", (root / "build/extracted").string());
    deck = wirco::replace_all(deck, "@STEP@", fmt::format("{:.6g}", engine.step_s));
    deck = wirco::replace_all(deck, "@STOP@", fmt::format("{:.6g}", plan.stop_s));
    wirco::write_text(hand / "hand.sp", deck);
    wirco::write_text(hand / ".spiceinit", "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n");
    const std::string command = "cd " + hand.string() + " && ngspice -b hand.sp > hand.txt 2>&1";
    ASSERT_EQ(std::system(command.c_str()), 0) << wirco::read_text(hand / "hand.txt");
    const std::string log = wirco::read_text(hand / "hand.txt");

    const auto crossing = [&](int rise) {
        const std::regex line{"^rise" + std::to_string(rise) + R"(\s*=\s*([-+0-9.eE]+))", std::regex::multiline};
        std::smatch match;
        return std::regex_search(log, match, line) ? std::stod(match[1]) : NAN;
    };
    const int last = engine.cycles + 1;
    const double hand_s = (crossing(last) - crossing(last - 5)) / 5;
    ASSERT_FALSE(std::isnan(hand_s)) << log;
    std::printf("type I at (1.20, 0.60) with mcon: engine %.4f ps, hand-written deck %.4f ps, %+.5f %%\n",
                engine.period_s * 1e12, hand_s * 1e12, (engine.period_s / hand_s - 1) * 100);
    EXPECT_NEAR(engine.period_s / hand_s, 1.0, 1e-4);
}

// THREADS

TEST(EngineThreads, OneThreadAfterTheFirstTransient)
{
    Bench bench;
    const RunResult run = bench.engine->run(1.0, 1.0);
    ASSERT_FALSE(run.cached);
    EXPECT_EQ(thread_count(), 1);
}

// CACHE

TEST(EngineCache, TornEntryIsRerun)
{
    Bench bench;
    const RunResult first = bench.engine->run(1.0, 1.0);
    ASSERT_FALSE(first.cached);
    EXPECT_TRUE(bench.engine->run(1.0, 1.0).cached);

    const CacheKey key = bench.engine->key_for(bench.oscillator.element_values(1.0, 1.0));
    const auto entry = RunCache(bench.folder / "cache").entry_path(key);
    ASSERT_TRUE(std::filesystem::exists(entry));
    std::filesystem::resize_file(entry, std::filesystem::file_size(entry) / 2);

    const RunResult again = bench.engine->run(1.0, 1.0);
    EXPECT_FALSE(again.cached);
    EXPECT_DOUBLE_EQ(again.period_s, first.period_s);
    EXPECT_TRUE(bench.engine->run(1.0, 1.0).cached);
}

// The netlist lies in each output folder, so only a key without that folder's path lets the second find the
// first one's entry.
TEST(EngineCache, SecondFolderFindsTheFirstsEntryAndAByteChangeMisses)
{
    Bench main;
    const RunResult first = main.engine->run(1.0, 1.0);
    ASSERT_FALSE(first.cached);
    const auto values = main.oscillator.element_values(1.0, 1.0);
    main.engine.reset();  // a process holds one ngspice session

    // COPIED IN
    Bench copied;
    std::filesystem::copy(main.folder / "cache", copied.folder / "cache");
    const std::optional<RunResult> found = copied.engine->cached(values);
    ASSERT_TRUE(found.has_value());
    EXPECT_FALSE(found->from_read_cache);
    EXPECT_EQ(found->period_s, first.period_s);
    copied.engine.reset();

    // READ IN PLACE
    Bench reading(1, EngineSettings{}.meter, main.folder / "cache");
    const RunResult read = reading.engine->run(1.0, 1.0);
    EXPECT_TRUE(read.cached);
    EXPECT_TRUE(read.from_read_cache);
    EXPECT_EQ(read.period_s, first.period_s);
    EXPECT_EQ(reading.cache_entries(), 0u);
    EXPECT_EQ(main.cache_entries(), 1u);

    // ONE BYTE OF THE NETLIST
    std::string text = read_text(reading.netlist);
    const std::size_t comment = text.find("* rosc_type1");
    ASSERT_EQ(comment, 0u);
    text[2] = 'R';
    std::ofstream(reading.netlist, std::ios::trunc) << text;
    ASSERT_EQ(std::filesystem::file_size(reading.netlist), std::filesystem::file_size(main.netlist));
    reading.engine->select(reading.oscillator, reading.netlist);
    EXPECT_FALSE(reading.engine->cached(values).has_value());
    const RunResult again = reading.engine->run(1.0, 1.0);
    EXPECT_FALSE(again.cached);
    EXPECT_EQ(again.period_s, first.period_s);
    EXPECT_EQ(reading.cache_entries(), 1u);
    EXPECT_EQ(main.cache_entries(), 1u);
}

TEST(EngineCache, FailedRunIsNotCached)
{
    // A bound no real ring meets, so the run ends at its cycle limit
    MeterSettings strict = EngineSettings{}.meter;
    strict.convergence_ppm = 1e-6;
    strict.cycle_limit = strict.startup_cycles + strict.window + 2;
    Bench bench(1, strict);
    EXPECT_THROW(bench.engine->run(1.0, 1.0), Error);
    EXPECT_EQ(bench.cache_entries(), 0u);
}

TEST(EngineCache, LookUpRunsNothing)
{
    Bench bench;
    const auto values = bench.oscillator.element_values(1.17, 0.78);
    EXPECT_FALSE(bench.engine->cached(values).has_value());
    EXPECT_FALSE(std::filesystem::exists(bench.folder / "run" / (bench.oscillator.name + ".sp")));
    EXPECT_EQ(bench.cache_entries(), 0u);

    const RunResult run = bench.engine->run_values(values);
    ASSERT_FALSE(run.cached);
    std::filesystem::path entry;
    const auto found = bench.engine->cached(values, &entry);
    ASSERT_TRUE(found.has_value());
    EXPECT_EQ(entry, RunCache(bench.folder / "cache").entry_path(bench.engine->key_for(values)));
    EXPECT_TRUE(std::filesystem::is_regular_file(entry));
    EXPECT_TRUE(found->cached);
    EXPECT_EQ(found->period_s, run.period_s);
    EXPECT_EQ(found->cycles, run.cycles);
    EXPECT_FALSE(bench.engine->cached(bench.oscillator.element_values(1.0, 1.0)).has_value());

    // The look-up by scales takes the run's element values, in the same order.
    const auto by_scales = bench.engine->cached(1.17, 0.78);
    ASSERT_TRUE(by_scales.has_value());
    EXPECT_EQ(by_scales->period_s, run.period_s);
    EXPECT_FALSE(bench.engine->cached(0.78, 1.17).has_value());
}
