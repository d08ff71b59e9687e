#pragma once

#include <string>

#include <nlohmann/json.hpp>

namespace wirco::calib {

// JSON FIELDS
// Each reader fails naming where (the file, and the list entry when there is one) and the field.

// The whole text as JSON. A number out of the range of a double names the field that holds it.
nlohmann::json parse_json(const std::string& text, const std::string& source);

const nlohmann::json& field(const nlohmann::json& object, const std::string& key, const std::string& where);
double number_field(const nlohmann::json& object, const std::string& key, const std::string& where);
double positive_field(const nlohmann::json& object, const std::string& key, const std::string& where);
int count_field(const nlohmann::json& object, const std::string& key, const std::string& where);  // 1 or more
std::string string_field(const nlohmann::json& object, const std::string& key, const std::string& where);
const nlohmann::json& array_field(const nlohmann::json& object, const std::string& key, const std::string& where);

}  // namespace wirco::calib
