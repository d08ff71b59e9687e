#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <string_view>

#include "spice/period_meter.h"
#include "spice/sha256.h"

namespace wirco::spice {

// Every field's name and length go into the hash, so neighbouring fields cannot run together.
class CacheKey {
public:
    void add(std::string_view name, std::string_view value);
    std::string digest() const;                             // hex SHA-256 of text()
    const std::string& text() const { return text_; }

private:
    std::string text_;
};

class RunCache {
public:
    enum class Access { read_write, read_only };

    // A read-write cache makes its folder. A read-only one needs the folder to exist and never changes it.
    explicit RunCache(std::filesystem::path folder, Access access = Access::read_write);

    // A missing entry is nullopt. A torn or unreadable entry is deleted (kept in a read-only cache), its reason
    // is put in discarded when given, and it also loads as nullopt so that the run is repeated.
    std::optional<MeterResult> load(const CacheKey& key, std::string* discarded = nullptr) const;
    void store(const CacheKey& key, const MeterResult& result) const;

    std::filesystem::path entry_path(const CacheKey& key) const;
    const std::filesystem::path& folder() const { return folder_; }
    bool read_only() const { return access_ == Access::read_only; }

private:
    std::filesystem::path folder_;
    Access access_;
};

}  // namespace wirco::spice
