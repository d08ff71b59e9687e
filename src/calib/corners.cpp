#include "calib/corners.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <set>
#include <string_view>

#include <Eigen/Dense>
#include <toml++/toml.hpp>

#include "calib/projection.h"
#include "common/error.h"
#include "common/toml_file.h"

namespace wirco::calib {

namespace {

constexpr std::array<std::string_view, 5> corner_names = {"nominal", "Cmax", "Cmin", "RCmax", "RCmin"};

// Rank is judged at 1e-9 of the largest singular value, well between the committed spec (3.4e-3) and five scales
// typed onto one curve, which round to about 1e-17.
constexpr double rank_tolerance = 1e-9;

std::string quoted_list(const std::vector<std::string>& names)
{
    std::string list;
    for (std::size_t index = 0; index < names.size(); ++index) {
        if (index > 0)
            list += index + 1 == names.size() ? " and " : ", ";
        list += fmt::format("'{}'", names[index]);
    }
    return list;
}

std::string corner_label(const toml::table& table, std::size_t index)
{
    if (auto name = table["name"].value<std::string>(); name && !name->empty())
        return fmt::format("corner '{}'", *name);
    return fmt::format("corner {}", index + 1);
}

std::string read_text(const toml::table& table, std::string_view key, const std::string& where)
{
    const toml::node* node = table.get(key);
    if (!node)
        fail("{}: missing key '{}'", where, key);
    auto text = node->value_exact<std::string>();
    if (!text || text->empty())
        fail("{}: '{}' must be a non-empty string", where, key);
    return *text;
}

double read_scale(const toml::table& table, std::string_view key, const std::string& where)
{
    const toml::node* node = table.get(key);
    if (!node)
        fail("{}: missing key '{}'", where, key);
    if (!node->is_number())
        fail("{}: '{}' must be a number", where, key);
    double scale = node->value<double>().value();
    if (!std::isfinite(scale) || scale <= 0.0)
        fail("{}: '{}' must be positive and finite, got {}", where, key, scale);

    // The projection never leaves this box, so a corner outside it is taken as a slip (11.7 typed for 1.17).
    const ProjectionSettings box;
    if (scale < box.lower || scale > box.upper)
        fail("{}: '{}' is {}, outside the projection's box of {} to {} x nominal", where, key, scale, box.lower,
             box.upper);
    return scale;
}

}  // namespace

std::vector<Corner> read_corner_spec(const std::filesystem::path& path)
{
    const std::string file = path.string();

    const toml::table root = read_toml_file(path);

    for (const auto& [key, node] : root) {
        if (key.str() != "corner")
            fail("{}: unknown key '{}'", file, key.str());
    }
    const toml::array* tables = root["corner"].as_array();
    if (!tables || tables->empty())
        fail("{}: no [[corner]] tables", file);

    static const std::set<std::string_view> known_keys = {"name", "c_scale", "r_scale", "reason"};

    std::vector<Corner> corners;
    std::set<std::string> names;
    for (std::size_t index = 0; index < tables->size(); ++index) {
        const toml::table* table = (*tables)[index].as_table();
        if (!table)
            fail("{}: corner {} is not a table", file, index + 1);
        const std::string where = fmt::format("{}: {}", file, corner_label(*table, index));

        for (const auto& [key, node] : *table) {
            if (!known_keys.contains(key.str()))
                fail("{}: unknown key '{}'", where, key.str());
        }

        Corner corner;
        corner.name = read_text(*table, "name", where);
        corner.c_scale = read_scale(*table, "c_scale", where);
        corner.r_scale = read_scale(*table, "r_scale", where);
        corner.reason = read_text(*table, "reason", where);

        if (std::find(corner_names.begin(), corner_names.end(), corner.name) == corner_names.end())
            fail("{}: unknown corner name, expected nominal, Cmax, Cmin, RCmax or RCmin", where);
        if (!names.insert(corner.name).second)
            fail("{}: duplicate corner", where);
        corners.push_back(std::move(corner));
    }

    // ALL FIVE NAMES
    std::vector<std::string> missing;
    for (const std::string_view name : corner_names) {
        if (!names.contains(std::string(name)))
            missing.emplace_back(name);
    }
    if (!missing.empty())
        fail("{}: {} {} {} missing (the spec must hold nominal, Cmax, Cmin, RCmax and RCmin)", file,
             missing.size() == 1 ? "corner" : "corners", quoted_list(missing), missing.size() == 1 ? "is" : "are");

    // DISTINCT POINTS
    for (std::size_t first = 0; first < corners.size(); ++first) {
        for (std::size_t second = first + 1; second < corners.size(); ++second) {
            if (corners[first].c_scale == corners[second].c_scale && corners[first].r_scale == corners[second].r_scale)
                fail("{}: corners '{}' and '{}' sit at one point (C, R) = ({}, {})", file, corners[first].name,
                     corners[second].name, corners[first].c_scale, corners[first].r_scale);
        }
    }

    // NOMINAL
    const auto nominal = std::find_if(corners.begin(), corners.end(), [](const Corner& corner) {
        return corner.name == "nominal";
    });
    if (nominal->c_scale != 1.0 || nominal->r_scale != 1.0)
        fail("{}: corner 'nominal' sits at (C, R) = ({}, {}) but must sit at (1, 1), the tech LEF's nominal values",
             file, nominal->c_scale, nominal->r_scale);

    // LEVERAGE
    std::vector<double> leverages;
    try {
        leverages = corner_leverages(corners);
    } catch (const Error& error) {
        fail("{}: {}", file, error.what());
    }
    const auto worst = static_cast<std::size_t>(
        std::distance(leverages.begin(), std::max_element(leverages.begin(), leverages.end())));
    if (leverages[worst] > leverage_limit) {
        std::vector<std::string> others;
        for (const Corner& corner : corners) {
            if (corner.name != corners[worst].name)
                others.push_back(corner.name);
        }
        fail("{}: corner '{}' has leverage {:.9f}, above the limit of {}, because {} lie on or next to one curve "
             "k1 R + k2 C + k3 R C + k4 = 0, so the fit passes through '{}' whatever its period",
             file, corners[worst].name, leverages[worst], leverage_limit, quoted_list(others), corners[worst].name);
    }
    return corners;
}

std::vector<double> corner_leverages(const std::vector<Corner>& corners)
{
    constexpr Eigen::Index coefficient_count = 4;
    if (corners.size() < coefficient_count)
        fail("leverages need at least {} corners, got {}", coefficient_count, corners.size());

    // DESIGN MATRIX
    const auto rows = static_cast<Eigen::Index>(corners.size());
    Eigen::MatrixXd design(rows, coefficient_count);
    for (Eigen::Index row = 0; row < rows; ++row) {
        const Corner& corner = corners[static_cast<std::size_t>(row)];
        design.row(row) << corner.r_scale, corner.c_scale, corner.r_scale * corner.c_scale, 1.0;
    }

    // RANK
    const Eigen::JacobiSVD<Eigen::MatrixXd> svd(design, Eigen::ComputeThinU);
    const Eigen::VectorXd& singular = svd.singularValues();
    if (!(singular(coefficient_count - 1) > rank_tolerance * singular(0))) {
        std::vector<std::string> names;
        for (const Corner& corner : corners)
            names.push_back(corner.name);
        fail("corners {} all lie on one curve k1 R + k2 C + k3 R C + k4 = 0, so the fit is rank deficient "
             "(smallest singular value {:.3g} of the largest)",
             quoted_list(names), singular(coefficient_count - 1) / singular(0));
    }

    // HAT DIAGONAL
    std::vector<double> leverages;
    for (Eigen::Index row = 0; row < rows; ++row)
        leverages.push_back(svd.matrixU().row(row).squaredNorm());
    return leverages;
}

}  // namespace wirco::calib
