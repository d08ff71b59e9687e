#include "calib/points.h"

#include <cmath>
#include <set>

#include <toml++/toml.hpp>

#include "common/error.h"
#include "common/toml_file.h"

namespace wirco::calib {

std::vector<ScalePoint> read_scale_points(const std::filesystem::path& path)
{
    const toml::table table = read_toml_file(path);

    for (const auto& [key, node] : table)
        if (key.str() != "point")
            fail("{}: unknown key {}", path.string(), key.str());
    const auto* array = table["point"].as_array();
    if (array == nullptr || array->empty())
        fail("{}: no [[point]] is given", path.string());

    std::vector<ScalePoint> points;
    std::set<std::string> names;
    for (const auto& node : *array) {
        const auto* entry = node.as_table();
        if (entry == nullptr)
            fail("{}: a point is not a table", path.string());
        for (const auto& [key, value] : *entry)
            if (key.str() != "name" && key.str() != "c_scale" && key.str() != "r_scale")
                fail("{}: unknown key {} in a point", path.string(), key.str());
        const auto name = (*entry)["name"].value<std::string>();
        const auto c_scale = (*entry)["c_scale"].value<double>();
        const auto r_scale = (*entry)["r_scale"].value<double>();
        if (!name || !c_scale || !r_scale)
            fail("{}: every point needs name, c_scale and r_scale", path.string());
        if (!(*c_scale > 0) || !(*r_scale > 0) || !std::isfinite(*c_scale) || !std::isfinite(*r_scale))
            fail("{}: point {} needs positive finite scales", path.string(), *name);
        if (!names.insert(*name).second)
            fail("{}: point {} is given twice", path.string(), *name);
        points.push_back({*name, *c_scale, *r_scale});
    }
    return points;
}

}  // namespace wirco::calib
