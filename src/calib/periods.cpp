#include "calib/periods.h"

#include <array>
#include <charconv>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <utility>

#include "common/error.h"
#include "common/text.h"

namespace wirco::calib {

namespace {

constexpr std::array<std::string_view, 4> numerals = {"I", "II", "III", "IV"};

std::vector<std::string_view> split_fields(std::string_view line)
{
    std::vector<std::string_view> fields;
    std::size_t start = 0;
    while (true) {
        std::size_t comma = line.find(',', start);
        if (comma == std::string_view::npos) {
            fields.push_back(line.substr(start));
            return fields;
        }
        fields.push_back(line.substr(start, comma - start));
        start = comma + 1;
    }
}

template <typename Number>
std::optional<Number> parse_number(std::string_view text)
{
    Number value{};
    auto [end, status] = std::from_chars(text.data(), text.data() + text.size(), value);
    if (status != std::errc() || end != text.data() + text.size())
        return std::nullopt;
    return value;
}

// ROW RULES
void check_row(const CornerPeriod& row, const std::string& where)
{
    if (row.type < 1 || row.type > 4)
        fail("{}: type {} is not one of I to IV", where, row.type);
    if (row.corner.empty() || row.corner.find_first_of(", \t\r\n\"") != std::string::npos)
        fail("{}: corner name '{}' is empty or holds a separator", where, row.corner);
    if (!std::isfinite(row.c_scale) || row.c_scale <= 0.0)
        fail("{}: c_scale {} is not positive and finite", where, row.c_scale);
    if (!std::isfinite(row.r_scale) || row.r_scale <= 0.0)
        fail("{}: r_scale {} is not positive and finite", where, row.r_scale);
    if (!std::isfinite(row.period_ps) || row.period_ps <= 0.0)
        fail("{}: period_ps {} is not positive and finite", where, row.period_ps);
    if (row.cycles <= 0)
        fail("{}: cycles {} is not positive", where, row.cycles);
    if (!std::isfinite(row.spread_ppm) || row.spread_ppm < 0.0)
        fail("{}: spread_ppm {} is not finite and non-negative", where, row.spread_ppm);
}

void check_unique(std::set<std::pair<int, std::string>>& seen, const CornerPeriod& row,
                  const std::string& where)
{
    if (!seen.emplace(row.type, row.corner).second)
        fail("{}: duplicate row for type {} at corner '{}'", where, type_numeral(row.type), row.corner);
}

template <typename Number>
Number parse_field(std::string_view text, std::string_view column, const std::string& where)
{
    auto value = parse_number<Number>(text);
    if (!value)
        fail("{}: {} '{}' is not a number", where, column, text);
    return *value;
}

}  // namespace

std::string type_numeral(int type)
{
    if (type < 1 || type > 4)
        fail("oscillator type {} is not one of I to IV", type);
    return std::string(numerals[type - 1]);
}

std::optional<int> parse_type_numeral(std::string_view text)
{
    for (std::size_t index = 0; index < numerals.size(); ++index) {
        if (text == numerals[index])
            return static_cast<int>(index) + 1;
    }
    return std::nullopt;
}

void write_corner_periods(const std::filesystem::path& path, const std::vector<CornerPeriod>& rows)
{
    const std::string file = path.string();
    if (rows.empty())
        fail("{}: no corner periods to write", file);

    std::set<std::pair<int, std::string>> seen;
    std::string text = fmt::format("{}\n", corner_periods_header);
    for (std::size_t index = 0; index < rows.size(); ++index) {
        const CornerPeriod& row = rows[index];
        const std::string where = fmt::format("{}: row {}", file, index + 1);
        check_row(row, where);
        check_unique(seen, row, where);
        text += fmt::format("{},{},{},{},{},{},{}\n", type_numeral(row.type), row.corner, row.c_scale,
                            row.r_scale, row.period_ps, row.cycles, row.spread_ppm);
    }

    write_text(path, text);
}

std::vector<CornerPeriod> read_corner_periods(const std::filesystem::path& path)
{
    const std::string file = path.string();
    std::ifstream in(path, std::ios::binary);
    if (!in)
        fail("{}: cannot open file", file);
    std::stringstream buffer;
    buffer << in.rdbuf();
    const std::string text = buffer.str();
    if (text.empty())
        fail("{}: empty file, expected header '{}'", file, corner_periods_header);

    // A last line without its newline is rejected, because a cut-off number would still parse.
    std::vector<std::string_view> lines;
    std::string_view rest = text;
    while (!rest.empty()) {
        std::size_t newline = rest.find('\n');
        if (newline == std::string_view::npos)
            fail("{}: line {}: no newline at the end, the file may be cut off", file, lines.size() + 1);
        lines.push_back(rest.substr(0, newline));
        rest.remove_prefix(newline + 1);
    }

    if (lines.front() != corner_periods_header)
        fail("{}: line 1: header '{}' is not '{}'", file, lines.front(), corner_periods_header);
    if (lines.size() == 1)
        fail("{}: no rows after the header", file);

    std::vector<CornerPeriod> rows;
    std::set<std::pair<int, std::string>> seen;
    for (std::size_t index = 1; index < lines.size(); ++index) {
        const std::string where = fmt::format("{}: line {}", file, index + 1);
        const std::vector<std::string_view> fields = split_fields(lines[index]);
        if (fields.size() != 7)
            fail("{}: {} columns, expected 7", where, fields.size());

        CornerPeriod row;
        auto type = parse_type_numeral(fields[0]);
        if (!type)
            fail("{}: type '{}' is not one of I to IV", where, fields[0]);
        row.type = *type;
        row.corner = std::string(fields[1]);
        row.c_scale = parse_field<double>(fields[2], "c_scale", where);
        row.r_scale = parse_field<double>(fields[3], "r_scale", where);
        row.period_ps = parse_field<double>(fields[4], "period_ps", where);
        row.cycles = parse_field<int>(fields[5], "cycles", where);
        row.spread_ppm = parse_field<double>(fields[6], "spread_ppm", where);

        check_row(row, where);
        check_unique(seen, row, where);
        rows.push_back(std::move(row));
    }
    return rows;
}

}  // namespace wirco::calib
