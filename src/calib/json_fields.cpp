#include "calib/json_fields.h"

#include <cmath>

#include "common/error.h"

namespace wirco::calib {

using nlohmann::json;

// The parser stops on a number out of the range of a double before any field is read, so the last key seen
// is kept to name the field.
json parse_json(const std::string& text, const std::string& source)
{
    std::string last_key;
    const json::parser_callback_t track = [&last_key](int, json::parse_event_t event, json& parsed) {
        if (event == json::parse_event_t::key)
            last_key = parsed.get<std::string>();
        return true;
    };
    try {
        return json::parse(text, track);
    } catch (const json::out_of_range& error) {
        fail("{}: field {} holds a number out of the range of a double ({})", source, last_key, error.what());
    } catch (const json::exception& error) {
        fail("{} is not valid JSON ({})", source, error.what());
    }
}

const json& field(const json& object, const std::string& key, const std::string& where)
{
    if (!object.is_object() || !object.contains(key))
        fail("{}: field {} is missing", where, key);
    return object.at(key);
}

double number_field(const json& object, const std::string& key, const std::string& where)
{
    const json& value = field(object, key, where);
    if (!value.is_number())
        fail("{}: field {} is not a number ({})", where, key, value.dump());
    const double number = value.get<double>();
    if (!std::isfinite(number))
        fail("{}: field {} is not finite", where, key);
    return number;
}

double positive_field(const json& object, const std::string& key, const std::string& where)
{
    const double number = number_field(object, key, where);
    if (!(number > 0))
        fail("{}: field {} is {}, not above zero", where, key, number);
    return number;
}

int count_field(const json& object, const std::string& key, const std::string& where)
{
    const json& value = field(object, key, where);
    if (!value.is_number_integer() || value.get<long long>() < 1)
        fail("{}: field {} is not a whole number of at least 1 ({})", where, key, value.dump());
    return value.get<int>();
}

std::string string_field(const json& object, const std::string& key, const std::string& where)
{
    const json& value = field(object, key, where);
    if (!value.is_string())
        fail("{}: field {} is not a string ({})", where, key, value.dump());
    return value.get<std::string>();
}

const json& array_field(const json& object, const std::string& key, const std::string& where)
{
    const json& value = field(object, key, where);
    if (!value.is_array())
        fail("{}: field {} is not a list", where, key);
    return value;
}

}  // namespace wirco::calib
