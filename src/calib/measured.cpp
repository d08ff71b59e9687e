#include "calib/measured.h"

#include <algorithm>
#include <array>
#include <charconv>
#include <cmath>
#include <optional>
#include <utility>

#include "calib/periods.h"
#include "calib/table.h"
#include "common/error.h"
#include "common/text.h"

namespace wirco::calib {

namespace {

enum Field { type_field, corner_field, period_field, samples_field };

constexpr std::array<std::string_view, 4> column_names = {"type", "device_corner",
                                                          "median_period_ps or median_period_ns", "samples"};

constexpr std::array<std::pair<std::string_view, Field>, 5> header_names = {
    {{"type", type_field},
     {"device_corner", corner_field},
     {"median_period_ps", period_field},
     {"median_period_ns", period_field},
     {"samples", samples_field}}};

struct Header {
    std::array<std::size_t, 4> position{};  // index in a row of each Field
    std::string period_name;                // median_period_ps or median_period_ns
};

// HEADER
Header parse_header(std::string_view line, const std::string& where)
{
    Header header;
    std::array<bool, 4> seen{};
    const std::vector<std::string_view> fields = split_fields(line, true);
    for (std::size_t index = 0; index < fields.size(); ++index) {
        const std::string_view name = fields[index];
        const auto known = std::find_if(header_names.begin(), header_names.end(),
                                        [&](const auto& entry) { return entry.first == name; });
        if (known == header_names.end() && name.starts_with("median_period"))
            fail("{}: period column '{}' must name the unit (_ps or _ns)", where, name);
        if (known == header_names.end())
            fail("{}: unknown column '{}'", where, name);
        const Field field = known->second;

        if (seen[field])
            fail("{}: '{}' repeats the {} column", where, name, column_names[field]);
        seen[field] = true;
        header.position[field] = index;
        if (field == period_field)
            header.period_name = std::string(name);
    }

    for (std::size_t field = 0; field < seen.size(); ++field)
        if (!seen[field])
            fail("{}: the header has no {} column", where, column_names[field]);
    return header;
}

// ROW FIELDS
double parse_period(std::string_view text, const Header& header, const std::string& where)
{
    double period_ps = parse_number(std::string(text), fmt::format("{}: {}", where, header.period_name));
    if (header.period_name == "median_period_ns")
        period_ps *= 1000.0;
    if (!std::isfinite(period_ps) || period_ps <= 0.0)
        fail("{}: {} '{}' is not a finite period above zero", where, header.period_name, text);
    return period_ps;
}

int parse_samples(std::string_view text, const std::string& where)
{
    const std::optional<int> samples = whole_number(text);
    if (!samples || *samples <= 0)
        fail("{}: samples '{}' is not a positive whole number", where, text);
    return *samples;
}

}  // namespace

const MeasuredPeriod& MeasuredFile::row(int type) const
{
    for (const MeasuredPeriod& period : rows)
        if (period.type == type)
            return period;
    const std::string name = type >= 1 && type <= 4 ? type_numeral(type) : std::to_string(type);
    fail("{}: no measured period for type {}", source, name);
}

MeasuredFile parse_measured(std::string_view text, const std::string& source)
{
    MeasuredFile file;
    file.source = source;
    std::array<std::optional<MeasuredPeriod>, 4> by_type;

    const CommentedTable table = split_commented_table(text, source);
    file.comments = table.comments;
    if (!table.header)
        fail("{}: no header, expected type,device_corner,median_period_ps,samples", source);
    const Header header = parse_header(table.header->content, table.header->where);
    file.period_column = header.period_name;

    for (const TableLine& row : table.rows) {
        const std::string& where = row.where;
        const int line = row.number;
        const std::vector<std::string_view> fields = split_fields(row.content, true);
        if (fields.size() != 4)
            fail("{}: {} fields, expected 4", where, fields.size());

        const std::string_view type_text = fields[header.position[type_field]];
        const std::optional<int> type = parse_type_numeral(type_text);
        if (!type)
            fail("{}: type '{}' is not one of I to IV", where, type_text);

        // The engine runs the kit's tt models, so a period taken at a slow or fast device corner would
        // be fitted as an interconnect shift.
        const std::string_view corner = fields[header.position[corner_field]];
        if (corner != "tt")
            fail("{}: device_corner '{}' is not tt", where, corner);

        std::optional<MeasuredPeriod>& slot = by_type[*type - 1];
        if (slot)
            fail("{}: type {} is given again, first on line {}", where, type_text, slot->line);
        slot = MeasuredPeriod{*type, line, parse_period(fields[header.position[period_field]], header, where),
                              parse_samples(fields[header.position[samples_field]], where)};
    }
    // ALL FOUR TYPES
    for (std::size_t type = 0; type < by_type.size(); ++type) {
        if (!by_type[type])
            fail("{}: no row for type {}", source, type_numeral(static_cast<int>(type) + 1));
        file.rows.push_back(*by_type[type]);
    }
    return file;
}

MeasuredFile read_measured(const std::filesystem::path& path)
{
    return parse_measured(read_text(path), path.string());
}

std::string measured_csv(const std::vector<std::string>& comments, const std::map<int, double>& periods_ps,
                         int samples)
{
    std::string text;
    for (const std::string& comment : comments)
        text += fmt::format("# {}\n", comment);
    text += "type,device_corner,median_period_ps,samples\n";
    for (const auto& [type, period_ps] : periods_ps)
        text += fmt::format("{},tt,{:.4f},{}\n", type_numeral(type), period_ps, samples);
    parse_measured(text, "the written CSV");
    return text;
}

}  // namespace wirco::calib
