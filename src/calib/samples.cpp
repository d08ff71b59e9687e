#include "calib/samples.h"

#include <algorithm>
#include <array>
#include <charconv>
#include <cmath>
#include <limits>
#include <utility>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "calib/periods.h"
#include "calib/table.h"
#include "common/error.h"
#include "common/text.h"

namespace wirco::calib {

namespace {

constexpr std::size_t column_count = 7;

// Rows of one point by sample number, one slot per type
using SampleSlots = std::map<int, std::array<const SampleRow*, 4>>;

// ROW FIELDS
int parse_sample(std::string_view text, const std::string& where)
{
    const std::optional<int> sample = whole_number(text);
    if (!sample || *sample > std::numeric_limits<int>::max() - first_seed)
        fail("{}: sample '{}' is not a whole number from 0", where, text);
    return *sample;
}

int parse_seed(std::string_view text, int sample, const std::string& where)
{
    const int expected = first_seed + sample;
    if (text != std::to_string(expected))
        fail("{}: seed '{}' is not {} + sample {} ({})", where, text, first_seed, sample, expected);
    return expected;
}

int parse_group(std::string_view text, const std::string& where)
{
    const std::optional<int> group = whole_number(text);
    if (!group || *group < 1)
        fail("{}: group '{}' is not a whole number from 1", where, text);
    return *group;
}

double parse_positive(std::string_view text, std::string_view column, const std::string& where)
{
    double value = 0.0;
    const auto [end, status] = std::from_chars(text.data(), text.data() + text.size(), value);
    if (text.empty() || status != std::errc() || end != text.data() + text.size())
        fail("{}: {} '{}' is not a number", where, column, text);
    if (!std::isfinite(value) || value <= 0.0)
        fail("{}: {} '{}' is not a finite value above zero", where, column, text);
    return value;
}

// GROUPING BY POINT
// Each point's samples must carry all four types, because a resample draws a sample whole.
std::map<std::string, SampleSlots> group_by_point(const SamplesFile& file)
{
    std::map<std::string, SampleSlots> points;
    for (const SampleRow& row : file.rows) {
        if (row.type < 1 || row.type > 4)
            fail("{}: line {}: type {} is not one of I to IV", file.source, row.line, row.type);
        const SampleRow*& slot = points[row.point][row.sample][row.type - 1];
        if (slot != nullptr)
            fail("{}: line {}: sample {}, type {} at point {} is given again, first on line {}", file.source,
                 row.line, row.sample, type_numeral(row.type), row.point, slot->line);
        slot = &row;
    }

    for (const auto& [point, samples] : points) {
        for (const auto& [sample, slots] : samples) {
            const auto present = std::find_if(slots.begin(), slots.end(), [](const SampleRow* row) { return row; });
            for (std::size_t type = 0; type < slots.size(); ++type)
                if (slots[type] == nullptr)
                    fail("{}: line {}: sample {} at point {} has no row for type {}", file.source, (*present)->line,
                         sample, point, type_numeral(static_cast<int>(type) + 1));
        }
    }
    return points;
}

}  // namespace

SamplesFile parse_samples(std::string_view text, const std::string& source)
{
    SamplesFile file;
    file.source = source;
    const CommentedTable table = split_commented_table(text, source);
    file.comments = table.comments;
    if (!table.header)
        fail("{}: no header, expected {}", source, samples_header);
    if (table.header->content != samples_header)
        fail("{}: header '{}' is not {}", table.header->where, table.header->content, samples_header);

    for (const TableLine& line : table.rows) {
        const std::string& where = line.where;
        // ROW
        const std::vector<std::string_view> fields = split_fields(line.content, false);
        if (fields.size() != column_count)
            fail("{}: {} fields, expected {}", where, fields.size(), column_count);

        SampleRow row;
        row.line = line.number;
        row.sample = parse_sample(fields[0], where);
        row.seed = parse_seed(fields[1], row.sample, where);

        const std::optional<int> type = parse_type_numeral(fields[2]);
        if (!type)
            fail("{}: type '{}' is not one of I to IV", where, fields[2]);
        row.type = *type;

        if (fields[3].empty())
            fail("{}: the point is empty", where);
        row.point = std::string(fields[3]);

        row.period_ps = parse_positive(fields[4], "period_ps", where);
        row.step_ps = parse_positive(fields[5], "step_ps", where);
        row.group = parse_group(fields[6], where);
        file.rows.push_back(row);
    }
    if (file.rows.empty())
        fail("{}: no sample rows after the header", source);

    // ONE STEP A GROUP
    std::map<std::pair<int, int>, const SampleRow*> groups;
    for (const SampleRow& row : file.rows) {
        const auto [first, added] = groups.emplace(std::pair{row.sample, row.group}, &row);
        if (!added && first->second->step_ps != row.step_ps)
            fail("{}: line {}: group {} of sample {} ran at step {} ps on line {}, not {} ps", source, row.line,
                 row.group, row.sample, first->second->step_ps, first->second->line, row.step_ps);
    }

    group_by_point(file);
    return file;
}

SamplesFile read_samples(const std::filesystem::path& path)
{
    return parse_samples(read_text(path), path.string());
}

std::string samples_csv(const std::vector<std::string>& comments, const std::vector<SampleRow>& rows)
{
    std::string text;
    for (const std::string& comment : comments)
        text += fmt::format("# {}\n", comment);
    text += std::string(samples_header) + "\n";
    for (const SampleRow& row : rows)
        text += fmt::format("{},{},{},{},{:.6f},{:.6g},{}\n", row.sample, row.seed, type_numeral(row.type), row.point,
                            row.period_ps, row.step_ps, row.group);
    return text;
}

PointSamples point_samples(const SamplesFile& file, std::string_view point)
{
    const std::map<std::string, SampleSlots> points = group_by_point(file);
    const auto found = points.find(std::string(point));
    if (found == points.end()) {
        std::vector<std::string> names;
        for (const auto& [name, samples] : points)
            names.push_back(name);
        fail("{}: no samples at point '{}' (the file has {})", file.source, point, fmt::join(names, ", "));
    }

    PointSamples result;
    result.point = found->first;
    for (const auto& [sample, slots] : found->second) {
        result.samples.push_back(sample);
        for (const SampleRow* row : slots)
            result.periods_ps[row->type].push_back(row->period_ps);
    }
    return result;
}

double median(std::vector<double> values)
{
    if (values.empty())
        fail("the median of an empty list is not defined");
    const std::size_t middle = values.size() / 2;
    std::nth_element(values.begin(), values.begin() + static_cast<std::ptrdiff_t>(middle), values.end());
    const double upper = values[middle];
    if (values.size() % 2 == 1)
        return upper;
    const double lower = *std::max_element(values.begin(), values.begin() + static_cast<std::ptrdiff_t>(middle));
    return (lower + upper) / 2;
}

std::map<int, double> point_medians(const PointSamples& samples)
{
    std::map<int, double> medians;
    for (const auto& [type, periods] : samples.periods_ps)
        medians[type] = median(periods);
    return medians;
}

std::map<int, double> point_medians(const SamplesFile& file, std::string_view point)
{
    return point_medians(point_samples(file, point));
}

}  // namespace wirco::calib
