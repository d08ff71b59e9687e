#include "readback/ring_report.h"

#include <cmath>
#include <optional>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"
#include "common/text.h"
#include "common/tool_log.h"

namespace wirco::readback {

namespace {

constexpr double ps_per_ns = 1e3;
constexpr double ff_per_pf = 1e3;

}  // namespace

RingReport parse_ring_report(std::string_view output, const std::string& source)
{
    RingReport report;
    bool units = false;
    bool load = false;
    bool slews = false;
    bool traversal = false;
    int passes_seen = 0;
    std::optional<StageArcReport> arc;
    bool annotation = false;
    std::optional<int> annotation_count;     // names still to come in the current list
    std::vector<std::string>* annotation_list = nullptr;
    int annotation_lists = 0;
    std::string step;

    std::istringstream stream{std::string(output)};
    int number = 0;
    for (std::string line; std::getline(stream, line);) {
        ++number;
        const std::string where = fmt::format("{}:{}", source, number);
        if (line.starts_with("Warning") || line.starts_with("Error") || line.starts_with("[WARNING") ||
            line.starts_with("[ERROR"))
            fail("{}: OpenSTA reports{}: {}", where, step.empty() ? "" : " while " + step, line);
        const auto garbled = [&] { fail("{}: line not understood: {}", where, line); };
        if (const std::optional<std::string> activity = step_of(line); activity && !arc) {
            step = *activity;
            continue;
        }

        // ANNOTATION
        if (annotation) {
            static const std::regex found{R"(Found ([0-9]+) (unannotated|partially unannotated) drivers\.)"};
            std::smatch match;
            if (line == "end report_parasitic_annotation") {
                if (annotation_count.value_or(0) != 0 || annotation_lists != 2)
                    fail("{}: the annotation report ends before both of its lists are complete", where);
                annotation = false;
            } else if (annotation_count.value_or(0) > 0 && line.starts_with(" ") && words_of(line).size() == 1) {
                annotation_list->push_back(words_of(line).front());
                --*annotation_count;
            } else if (std::regex_match(line, match, found) && annotation_count.value_or(0) == 0 &&
                       (annotation_lists == 0) == (match[2] == "unannotated")) {
                annotation_list = match[2] == "unannotated" ? &report.unannotated : &report.partially_annotated;
                annotation_count = whole_number(match[1].str());
                if (!annotation_count)
                    garbled();
                ++annotation_lists;
            } else {
                garbled();
            }
            continue;
        }

        // STAGE ARC
        if (arc) {
            if (line == "end report_dcalc") {
                report.arcs.push_back(*arc);
                arc.reset();
            } else {
                arc->text += line + "\n";
            }
            continue;
        }

        const std::vector<std::string> words = words_of(line);
        if (words.empty())
            continue;
        const auto numbers = [&](std::size_t first, std::size_t count) {
            if (words.size() != first + count)
                garbled();
            std::vector<double> values;
            for (std::size_t index = first; index < first + count; ++index) {
                const std::optional<double> value = finite_number(words[index]);
                if (!value)
                    garbled();
                values.push_back(*value);
            }
            return values;
        };
        const auto once = [&](bool& seen) {
            if (seen)
                fail("{}: {} is printed twice", where, words[0]);
            seen = true;
        };

        const std::string& key = words[0];
        if (key == "units") {
            once(units);
            if (words.size() != 5 || words[1] != "time" || words[3] != "capacitance")
                garbled();
            if (words[2] != "ns" || words[4] != "pF")
                fail("{}: OpenSTA works in {} and {}, and the report is read in ns and pF", where, words[2], words[4]);
        } else if (key == "delay_calculator") {
            if (words.size() != 2 || !report.delay_calculator.empty())
                garbled();
            report.delay_calculator = words[1];
        } else if (key == "ring_load") {
            once(load);
            const auto values = numbers(1, 2);
            report.load_rise_ff = values[0] * ff_per_pf;
            report.load_fall_ff = values[1] * ff_per_pf;
        } else if (key == "slew_pass") {
            const auto values = numbers(1, 4);
            if (slews || values[0] != passes_seen + 1)
                garbled();
            ++passes_seen;
        } else if (key == "ring_in_slew") {
            once(slews);
            if (words.size() != 4)
                garbled();
            if (words[1] == "fixed") {
                if (passes_seen != 0)
                    fail("{}: fixed slews follow {} passes of the iteration", where, passes_seen);
            } else if (words[1] != std::to_string(passes_seen) || passes_seen == 0) {
                fail("{}: the iteration settled after {} passes, and {} were printed", where, words[1], passes_seen);
            }
            report.slew_passes = passes_seen;
            const auto values = numbers(2, 2);
            report.slew_rise_ps = values[0] * ps_per_ns;
            report.slew_fall_ps = values[1] * ps_per_ns;
        } else if (key == "traversal") {
            once(traversal);
            const auto values = numbers(1, 2);
            report.traversal_rise_ps = values[0] * ps_per_ns;
            report.traversal_fall_ps = values[1] * ps_per_ns;
        } else if (line == "begin report_parasitic_annotation") {
            if (annotation_lists != 0)
                fail("{}: the annotation report is printed twice", where);
            annotation = true;
        } else if (key == "begin" && words.size() == 4 && words[1] == "report_dcalc") {
            arc = StageArcReport{words[2], words[3], "", number + 1};
        } else {
            garbled();
        }
    }

    // COMPLETENESS
    if (arc)
        fail("{}: the report_dcalc of {} to {} has no end", source, arc->from_pin, arc->to_pin);
    if (annotation)
        fail("{}: the annotation report has no end", source);
    const auto require = [&](bool seen, const char* what) {
        if (!seen)
            fail("{}: OpenSTA's output gives no {}", source, what);
    };
    require(units, "units line");
    require(!report.delay_calculator.empty(), "delay calculator");
    require(load, "ring_out load");
    require(slews, "ring_in slews");
    require(traversal, "traversals");
    require(!report.arcs.empty(), "stage arc");
    require(annotation_lists == 2, "annotation report");
    if (!(report.traversal_rise_ps > 0) || !(report.traversal_fall_ps > 0))
        fail("{}: the traversals {} ps and {} ps are not positive", source, report.traversal_rise_ps,
             report.traversal_fall_ps);
    return report;
}

double ring_path_error_pct(double ring_path_ps, double period_ps)
{
    if (!(period_ps > 0) || !std::isfinite(period_ps))
        fail("the reference period {} ps is not a positive time", period_ps);
    return std::abs(ring_path_ps / (period_ps / 2) - 1) * 100;
}

}  // namespace wirco::readback
