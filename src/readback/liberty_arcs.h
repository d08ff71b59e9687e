#pragma once

#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace wirco::readback {

// LIBERTY TABLES
struct TableAxis {
    std::string variable;  // input_net_transition or total_output_net_capacitance
    double first = 0.0;    // first index value
    double last = 0.0;     // last index value
};

struct ArcTable {
    std::string name;  // cell_rise, cell_fall, rise_transition or fall_transition
    TableAxis slew;
    TableAxis load;
};

struct LibertyUnits {
    std::string time;         // "1ns"
    std::string capacitance;  // "1pf"
    double second_per_unit = 0.0;
    double farad_per_unit = 0.0;
};

// The four delay and transition tables of the combinational arc from_pin -> to_pin of a cell, in the order
// cell_rise, cell_fall, rise_transition, fall_transition. Each axis is mapped to its variable through the
// table's template, and a table's own index replaces the template's.
std::vector<ArcTable> liberty_arc_tables(std::string_view liberty, const std::string& source, const std::string& cell,
                                         const std::string& from_pin, const std::string& to_pin);

// rise_capacitance and fall_capacitance of an input pin, in the library's capacitance unit
struct PinCapacitance {
    double rise = 0.0;
    double fall = 0.0;
};
PinCapacitance liberty_pin_capacitance(std::string_view liberty, const std::string& source, const std::string& cell,
                                       const std::string& pin);

// time_unit and capacitive_load_unit of the library group
LibertyUnits liberty_units(std::string_view liberty, const std::string& source);

// REPORT_DCALC
struct DcalcLookup {
    std::string cell;
    std::string from_pin;  // as printed: "B"
    std::string to_pin;    // "Y"
    bool input_rising = false;
    bool output_rising = false;   // "B ^ -> Y v" is an input rising and an output falling
    std::string kind;             // delay or slew
    double input_slew = 0.0;
    double load = 0.0;
    double value = 0.0;           // the Delay or Slew line, after the PVT scale
    std::optional<double> ceff;   // from the Pi model line, which lumped loads and some calculators leave out
    int line = 0;                 // where the lookup begins
};

// Every table lookup that OpenSTA's report_dcalc printed. Each arc block needs one delay and one slew lookup.
// A warning or error of OpenSTA and any line that is not understood fail with the source and line.
std::vector<DcalcLookup> parse_dcalc_report(std::string_view text, const std::string& source);

// The table that a lookup reads: cell_rise for the delay to a rising output, fall_transition for the slew of
// a falling one, and so on
const ArcTable& table_of(const std::vector<ArcTable>& tables, const DcalcLookup& lookup);

// VERDICT
enum class AxisVerdict { inside, below, above };

// Both ends of the index count as inside.
AxisVerdict axis_verdict(double value, const TableAxis& axis);

std::string_view verdict_name(AxisVerdict verdict);

}  // namespace wirco::readback
