#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include "support.h"

#include "common/error.h"
#include "spice/run_cache.h"
#include "spice/sha256.h"
#include "common/text.h"

namespace wirco::spice {
namespace {

namespace fs = std::filesystem;
using wirco::testing::TemporaryFolder;

void write_text(const fs::path& path, const std::string& text)
{
    std::ofstream stream(path, std::ios::binary | std::ios::trunc);
    stream << text;
}

CacheKey sample_key()
{
    CacheKey key;
    key.add("deck", "* rosc type I\n.end\n");
    key.add("alter", "alter r.xosc.rwire1_1 = 12.5");
    key.add("threads", "1");
    return key;
}

const MeterResult sample_result{587.3e-12 / 3.0, 12.345678901234, 41};

// Distinct for every writer and round, and the cycle count tells which one it was.
MeterResult stored_value(int writer, int round)
{
    const int serial = writer * 1000 + round + 1;
    return MeterResult{serial * 1e-12, serial * 0.25, serial};
}

int entries_in(const fs::path& folder)
{
    int count = 0;
    for ([[maybe_unused]] const auto& entry : fs::directory_iterator(folder))
        ++count;
    return count;
}

// SHA-256
TEST(Sha256, KnownDigests)
{
    EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    EXPECT_EQ(sha256_hex(std::string(1000000, 'a')),
              "cdc76e5c9914fb9281a1c7e284d73e67f1809a48a497200e046d39ccc7112cd0");
}

TEST(Sha256, FileMatchesString)
{
    TemporaryFolder folder;
    write_text(folder.path() / "empty", "");
    write_text(folder.path() / "abc", "abc");
    write_text(folder.path() / "long", std::string(1000000, 'a'));

    EXPECT_EQ(sha256_file_hex(folder.path() / "empty"), sha256_hex(""));
    EXPECT_EQ(sha256_file_hex(folder.path() / "abc"), sha256_hex("abc"));
    EXPECT_EQ(sha256_file_hex(folder.path() / "long"),
              "cdc76e5c9914fb9281a1c7e284d73e67f1809a48a497200e046d39ccc7112cd0");
}

TEST(Sha256, MissingFileFails)
{
    TemporaryFolder folder;
    EXPECT_THROW(sha256_file_hex(folder.path() / "absent"), Error);
    EXPECT_THROW(sha256_file_hex(folder.path()), Error);
}

TEST(Sha256, UpdateAfterFinishFails)
{
    Sha256 hash;
    hash.update("abc");
    EXPECT_EQ(hash.hex_digest(), sha256_hex("abc"));
    EXPECT_THROW(hash.update("d"), Error);
    EXPECT_THROW(hash.hex_digest(), Error);
}

// KEY
TEST(CacheKey, FieldOrderMatters)
{
    CacheKey first;
    first.add("deck", "x");
    first.add("alter", "y");
    CacheKey second;
    second.add("deck", "y");
    second.add("alter", "x");
    EXPECT_NE(first.digest(), second.digest());
}

TEST(CacheKey, FieldsCannotRunTogether)
{
    CacheKey first;
    first.add("deck", "ab");
    first.add("alter", "c");
    CacheKey second;
    second.add("deck", "a");
    second.add("alter", "bc");
    EXPECT_NE(first.digest(), second.digest());

    CacheKey name_first;
    name_first.add("ab", "c");
    CacheKey name_second;
    name_second.add("a", "bc");
    EXPECT_NE(name_first.digest(), name_second.digest());

    CacheKey newline_first;
    newline_first.add("deck", "a\n1\nb");
    CacheKey newline_second;
    newline_second.add("deck", "a");
    newline_second.add("b", "");
    EXPECT_NE(newline_first.digest(), newline_second.digest());
}

TEST(CacheKey, OneChangedFieldChangesKey)
{
    CacheKey changed;
    changed.add("deck", "* rosc type I\n.end\n");
    changed.add("alter", "alter r.xosc.rwire1_1 = 12.6");
    changed.add("threads", "1");

    EXPECT_EQ(sample_key().digest(), sample_key().digest());
    EXPECT_NE(changed.digest(), sample_key().digest());
    EXPECT_EQ(sample_key().digest().size(), 64u);
}

TEST(CacheKey, BadFieldsFail)
{
    CacheKey key;
    EXPECT_THROW(key.digest(), Error);
    EXPECT_THROW(key.add("", "x"), Error);
    EXPECT_THROW(key.add("two words", "x"), Error);
    EXPECT_THROW(key.add("line\n", "x"), Error);
}

// ENTRIES
TEST(RunCache, StoreThenLoad)
{
    TemporaryFolder folder;
    RunCache cache(folder.path() / "build" / "cache");
    EXPECT_FALSE(cache.load(sample_key()).has_value());

    cache.store(sample_key(), sample_result);
    const auto loaded = cache.load(sample_key());

    ASSERT_TRUE(loaded.has_value());
    EXPECT_EQ(loaded->period_s, sample_result.period_s);
    EXPECT_EQ(loaded->cycles, sample_result.cycles);
    EXPECT_EQ(loaded->spread_ppm, sample_result.spread_ppm);
    EXPECT_EQ(entries_in(cache.folder()), 1);
}

TEST(RunCache, StoreReplacesEntry)
{
    TemporaryFolder folder;
    RunCache cache(folder.path());
    cache.store(sample_key(), sample_result);
    cache.store(sample_key(), MeterResult{1e-9, 3.0, 12});

    EXPECT_EQ(cache.load(sample_key())->cycles, 12);
    EXPECT_EQ(entries_in(folder.path()), 1);
}

TEST(RunCache, EveryTruncationIsDeleted)
{
    TemporaryFolder folder;
    RunCache cache(folder.path());
    cache.store(sample_key(), sample_result);
    const std::string whole = read_text(cache.entry_path(sample_key()));

    for (std::size_t length = 0; length < whole.size(); ++length) {
        write_text(cache.entry_path(sample_key()), whole.substr(0, length));
        std::string discarded;

        EXPECT_FALSE(cache.load(sample_key(), &discarded).has_value()) << "cut at " << length;
        EXPECT_FALSE(fs::exists(cache.entry_path(sample_key()))) << "cut at " << length;
        EXPECT_FALSE(discarded.empty()) << "cut at " << length;
    }
}

TEST(RunCache, GarbledEntryIsDeleted)
{
    TemporaryFolder folder;
    RunCache cache(folder.path());
    cache.store(sample_key(), sample_result);
    const std::string whole = read_text(cache.entry_path(sample_key()));

    std::string changed_digit = whole;
    changed_digit[changed_digit.find("period_s ") + 11] ^= 1;
    const std::string cases[] = {"garbage\n", changed_digit, whole + "extra\n", whole.substr(0, whole.size() - 1) + "\r\n"};

    for (const std::string& text : cases) {
        write_text(cache.entry_path(sample_key()), text);
        std::string discarded;
        EXPECT_FALSE(cache.load(sample_key(), &discarded).has_value()) << text;
        EXPECT_FALSE(fs::exists(cache.entry_path(sample_key()))) << text;
        EXPECT_NE(discarded.find(cache.entry_path(sample_key()).string()), std::string::npos) << discarded;
    }
}

TEST(RunCache, EntryOfAnotherKeyIsDeleted)
{
    TemporaryFolder folder;
    RunCache cache(folder.path());
    CacheKey other;
    other.add("deck", "other");
    cache.store(other, sample_result);
    fs::copy_file(cache.entry_path(other), cache.entry_path(sample_key()));

    EXPECT_FALSE(cache.load(sample_key()).has_value());
    EXPECT_FALSE(fs::exists(cache.entry_path(sample_key())));
    EXPECT_TRUE(cache.load(other).has_value());
}

// READ-ONLY CACHE
TEST(RunCache, ReadOnlyCacheLoadsAndNeverWrites)
{
    TemporaryFolder folder;
    RunCache writer(folder.path() / "main");
    writer.store(sample_key(), sample_result);
    const RunCache reader(folder.path() / "main", RunCache::Access::read_only);

    const auto loaded = reader.load(sample_key());
    ASSERT_TRUE(loaded.has_value());
    EXPECT_EQ(loaded->cycles, sample_result.cycles);
    EXPECT_THROW(reader.store(sample_key(), sample_result), Error);
    CacheKey other;
    other.add("deck", "other");
    EXPECT_THROW(reader.store(other, sample_result), Error);
    EXPECT_FALSE(fs::exists(reader.entry_path(other)));
    EXPECT_EQ(entries_in(folder.path() / "main"), 1);
}

TEST(RunCache, ReadOnlyCacheKeepsATornEntry)
{
    TemporaryFolder folder;
    RunCache writer(folder.path());
    writer.store(sample_key(), sample_result);
    const std::string whole = read_text(writer.entry_path(sample_key()));
    write_text(writer.entry_path(sample_key()), whole.substr(0, whole.size() / 2));

    const RunCache reader(folder.path(), RunCache::Access::read_only);
    std::string discarded;
    EXPECT_FALSE(reader.load(sample_key(), &discarded).has_value());
    EXPECT_NE(discarded.find("kept, because this cache is only read"), std::string::npos) << discarded;
    EXPECT_EQ(read_text(writer.entry_path(sample_key())), whole.substr(0, whole.size() / 2));
}

TEST(RunCache, MissingReadOnlyFolderFails)
{
    TemporaryFolder folder;
    EXPECT_THROW(RunCache(folder.path() / "absent", RunCache::Access::read_only), Error);
    EXPECT_FALSE(fs::exists(folder.path() / "absent"));
    write_text(folder.path() / "file", "x");
    EXPECT_THROW(RunCache(folder.path() / "file", RunCache::Access::read_only), Error);
}

TEST(RunCache, UnreadableEntryIsDeleted)
{
    TemporaryFolder folder;
    RunCache cache(folder.path());
    fs::create_directories(cache.entry_path(sample_key()) / "inner");

    EXPECT_FALSE(cache.load(sample_key()).has_value());
    EXPECT_FALSE(fs::exists(cache.entry_path(sample_key())));
}

TEST(RunCache, ImpossibleResultIsRefused)
{
    TemporaryFolder folder;
    RunCache cache(folder.path());
    const double nan = std::numeric_limits<double>::quiet_NaN();

    EXPECT_THROW(cache.store(sample_key(), MeterResult{0.0, 1.0, 41}), Error);
    EXPECT_THROW(cache.store(sample_key(), MeterResult{nan, 1.0, 41}), Error);
    EXPECT_THROW(cache.store(sample_key(), MeterResult{1e-9, 1.0, 0}), Error);
    EXPECT_THROW(cache.store(sample_key(), MeterResult{1e-9, -1.0, 41}), Error);
    EXPECT_EQ(entries_in(folder.path()), 0);
}

TEST(RunCache, TwoProcessesStoringOneKeyLeaveOneWholeEntry)
{
    TemporaryFolder folder;
    const RunCache cache(folder.path());
    constexpr int rounds = 200;

    // Both writers block on the gate until the parent closes it, so their stores overlap.
    int gate[2];
    ASSERT_EQ(::pipe(gate), 0);
    std::vector<pid_t> writers;
    for (int writer = 0; writer < 2; ++writer) {
        const pid_t pid = ::fork();
        if (pid == 0) {
            ::close(gate[1]);
            char byte;
            int status = ::read(gate[0], &byte, 1) == 0 ? 0 : 2;
            try {
                for (int round = 0; round < rounds && status == 0; ++round)
                    cache.store(sample_key(), stored_value(writer, round));
            } catch (...) {
                status = 1;
            }
            ::_exit(status);
        }
        if (pid > 0)
            writers.push_back(pid);
    }
    ::close(gate[0]);
    ::close(gate[1]);

    // A reader meanwhile never meets a torn entry
    for (int round = 0; round < rounds; ++round) {
        std::string discarded;
        cache.load(sample_key(), &discarded);
        EXPECT_EQ(discarded, "");
    }

    for (const pid_t pid : writers) {
        int status = 0;
        pid_t reaped;
        do
            reaped = ::waitpid(pid, &status, 0);
        while (reaped < 0 && errno == EINTR);
        EXPECT_EQ(reaped, pid);
        EXPECT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 0) << "writer " << pid << " ended with " << status;
    }
    ASSERT_EQ(writers.size(), 2u);

    // The last rename wins, and it is some writer's final round.
    std::string discarded;
    const auto loaded = cache.load(sample_key(), &discarded);
    ASSERT_TRUE(loaded.has_value()) << discarded;
    const int writer = (loaded->cycles - 1) / 1000;
    const int round = (loaded->cycles - 1) % 1000;
    ASSERT_TRUE(writer == 0 || writer == 1) << loaded->cycles;
    EXPECT_EQ(round, rounds - 1);
    EXPECT_EQ(loaded->period_s, stored_value(writer, round).period_s);
    EXPECT_EQ(loaded->spread_ppm, stored_value(writer, round).spread_ppm);
    EXPECT_EQ(entries_in(folder.path()), 1);
}

TEST(RunCache, FolderThatIsAFileFails)
{
    TemporaryFolder folder;
    write_text(folder.path() / "file", "x");
    EXPECT_THROW(RunCache(folder.path() / "file"), Error);
}

}  // namespace
}  // namespace wirco::spice
