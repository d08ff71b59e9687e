#pragma once

#include <filesystem>

#include "kit/descriptor.h"

namespace wirco::testing {

// The committed sky130hd descriptor, read once
inline const kit::Kit& sky130_kit()
{
    static const kit::Kit kit = kit::Kit::read(std::filesystem::path(WIRCO_SOURCE_DIR) / "kits/sky130hd.toml");
    return kit;
}

}  // namespace wirco::testing
