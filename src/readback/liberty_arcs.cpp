#include "readback/liberty_arcs.h"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <cstring>
#include <deque>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"
#include "common/text.h"

namespace wirco::readback {

namespace {

// LIBERTY TOKENS
enum class TokenKind { word, string, mark, end };

struct Token {
    TokenKind kind = TokenKind::end;
    std::string_view text;
    int line = 0;

    bool is(char mark) const { return kind == TokenKind::mark && text[0] == mark; }
};

bool blank(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; }

bool mark(char c) { return c != '\0' && std::strchr("{}():;,", c) != nullptr; }

class Lexer {
public:
    Lexer(std::string_view text, const std::string& source) : text_(text), source_(source) {}

    const std::string& source() const { return source_; }

    Token next()
    {
        skip_space();
        if (at_ == text_.size())
            return {TokenKind::end, {}, line_};
        const char c = text_[at_];
        if (mark(c))
            return {TokenKind::mark, text_.substr(at_++, 1), line_};
        if (c == '"')
            return quoted();
        const std::size_t start = at_;
        while (at_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[at_])) && !mark(text_[at_]) &&
               text_[at_] != '"' && text_[at_] != '\\' && text_.compare(at_, 2, "/*") != 0)
            ++at_;
        return {TokenKind::word, text_.substr(start, at_ - start), line_};
    }

private:
    void skip_space()
    {
        while (at_ < text_.size()) {
            const char c = text_[at_];
            if (c == '\n') {
                ++line_;
                ++at_;
            } else if (blank(c)) {
                ++at_;
            } else if (c == '\\') {
                std::size_t after = at_ + 1;
                while (after < text_.size() && blank(text_[after]))
                    ++after;
                if (after < text_.size() && text_[after] != '\n')
                    fail("{}:{}: a backslash that does not end its line", source_, line_);
                at_ = after;
            } else if (text_.compare(at_, 2, "/*") == 0) {
                const std::size_t close = text_.find("*/", at_ + 2);
                if (close == std::string_view::npos)
                    fail("{}:{}: comment is not closed", source_, line_);
                line_ += static_cast<int>(std::count(text_.begin() + at_, text_.begin() + close, '\n'));
                at_ = close + 2;
            } else {
                return;
            }
        }
    }

    // A string runs on over a line end only behind a backslash, which is dropped with the line end.
    Token quoted()
    {
        const int start_line = line_;
        const std::size_t start = ++at_;
        bool continued = false;
        while (at_ < text_.size() && text_[at_] != '"') {
            if (text_[at_] == '\n') {
                std::size_t before = at_;
                while (before > start && blank(text_[before - 1]))
                    --before;
                if (before == start || text_[before - 1] != '\\')
                    fail("{}:{}: string is not closed on its line", source_, start_line);
                continued = true;
                ++line_;
            }
            ++at_;
        }
        if (at_ == text_.size())
            fail("{}:{}: string is not closed", source_, start_line);
        const std::string_view raw = text_.substr(start, at_++ - start);
        if (!continued)
            return {TokenKind::string, raw, start_line};

        std::string joined;
        std::size_t from = 0;
        for (std::size_t end = raw.find('\n'); end != std::string_view::npos; end = raw.find('\n', from)) {
            std::string_view piece = raw.substr(from, end - from);
            while (!piece.empty() && blank(piece.back()))
                piece.remove_suffix(1);
            piece.remove_suffix(1);
            joined += piece;
            from = end + 1;
        }
        joined += raw.substr(from);
        joined_.push_back(std::move(joined));
        return {TokenKind::string, joined_.back(), start_line};
    }

    std::string_view text_;
    const std::string& source_;
    std::size_t at_ = 0;
    int line_ = 1;
    std::deque<std::string> joined_;  // deque, so that earlier views stay valid
};

// LIBERTY STATEMENTS
struct Statement {
    enum class Kind { simple, complex, group };
    Kind kind = Kind::simple;
    std::string name;
    std::vector<std::string> values;  // a simple attribute's value, or what stands in the parentheses
    int line = 0;
    std::vector<Statement> body;
};

// Reads the library group. Of the cells, only the one named is kept; the others are skipped brace by brace,
// which keeps a 13 MB library well under a second.
class Parser {
public:
    Parser(std::string_view text, const std::string& source, std::optional<std::string> kept_cell)
        : lexer_(text, source), kept_cell_(std::move(kept_cell))
    {
    }

    Statement library()
    {
        const Token name = lexer_.next();
        if (name.kind != TokenKind::word || name.text != "library")
            fail("{}:{}: a Liberty begins with a library group", source(), name.line);
        std::optional<Statement> group = statement(name, false);
        if (!group || group->kind != Statement::Kind::group)
            fail("{}:{}: a Liberty begins with a library group", source(), name.line);
        const Token after = lexer_.next();
        if (after.kind != TokenKind::end)
            fail("{}:{}: '{}' after the end of the library group", source(), after.line, after.text);
        return std::move(*group);
    }

private:
    const std::string& source() const { return lexer_.source(); }

    [[noreturn]] void unexpected(const Token& token, std::string_view wanted)
    {
        if (token.kind == TokenKind::end)
            fail("{}:{}: the text ends where {} should be", source(), token.line, wanted);
        fail("{}:{}: '{}' where {} should be", source(), token.line, token.text, wanted);
    }

    // Nothing when the statement is a cell group that is not kept.
    std::optional<Statement> statement(const Token& name, bool in_library)
    {
        Statement result;
        result.name = std::string(name.text);
        result.line = name.line;
        Token token = lexer_.next();

        // SIMPLE ATTRIBUTE
        if (token.is(':')) {
            std::string value;
            for (token = lexer_.next(); token.kind == TokenKind::word || token.kind == TokenKind::string;
                 token = lexer_.next())
                value += (value.empty() ? "" : " ") + std::string(token.text);
            if (value.empty())
                unexpected(token, fmt::format("the value of {}", result.name));
            if (!token.is(';'))
                unexpected(token, fmt::format("the ; that ends {}", result.name));
            result.values.push_back(std::move(value));
            return result;
        }

        // ARGUMENTS
        if (!token.is('('))
            unexpected(token, fmt::format(": or ( after {}", result.name));
        token = lexer_.next();
        if (!token.is(')')) {
            for (;;) {
                if (token.kind != TokenKind::word && token.kind != TokenKind::string)
                    unexpected(token, fmt::format("an argument of {}", result.name));
                result.values.emplace_back(token.text);
                token = lexer_.next();
                if (token.is(')'))
                    break;
                if (!token.is(','))
                    unexpected(token, fmt::format(", or ) in the arguments of {}", result.name));
                token = lexer_.next();
            }
        }

        // COMPLEX ATTRIBUTE OR GROUP
        token = lexer_.next();
        if (token.is(';')) {
            result.kind = Statement::Kind::complex;
            return result;
        }
        if (!token.is('{'))
            unexpected(token, fmt::format("; or {{ after {} (...)", result.name));
        result.kind = Statement::Kind::group;
        if (in_library && result.name == "cell" && (!kept_cell_ || result.values != std::vector{*kept_cell_})) {
            skip_body(result);
            return std::nullopt;
        }
        for (token = lexer_.next(); !token.is('}'); token = lexer_.next()) {
            if (token.kind == TokenKind::end)
                fail("{}:{}: group {} is not closed", source(), result.line, result.name);
            if (token.kind != TokenKind::word)
                unexpected(token, fmt::format("a statement or the }} of {} (line {})", result.name, result.line));
            if (std::optional<Statement> inner = statement(token, result.name == "library"))
                result.body.push_back(std::move(*inner));
        }
        return result;
    }

    void skip_body(const Statement& group)
    {
        for (int depth = 1; depth > 0;) {
            const Token token = lexer_.next();
            if (token.kind == TokenKind::end)
                fail("{}:{}: group {} is not closed", source(), group.line, group.name);
            if (token.is('{'))
                ++depth;
            else if (token.is('}'))
                --depth;
        }
    }

    Lexer lexer_;
    std::optional<std::string> kept_cell_;
};

// LOOKUPS IN A GROUP
std::vector<const Statement*> find_all(const Statement& parent, Statement::Kind kind, std::string_view name)
{
    std::vector<const Statement*> found;
    for (const Statement& statement : parent.body)
        if (statement.kind == kind && statement.name == name)
            found.push_back(&statement);
    return found;
}

// The one simple attribute of that name, or nothing; twice fails.
const Statement* simple_attribute(const Statement& parent, std::string_view name, const std::string& source)
{
    const std::vector<const Statement*> found = find_all(parent, Statement::Kind::simple, name);
    if (found.size() > 1)
        fail("{}:{}: {} is given twice in {} (line {})", source, found[1]->line, name, parent.name, parent.line);
    return found.empty() ? nullptr : found.front();
}

const Statement* complex_attribute(const Statement& parent, std::string_view name, const std::string& source)
{
    const std::vector<const Statement*> found = find_all(parent, Statement::Kind::complex, name);
    if (found.size() > 1)
        fail("{}:{}: {} is given twice in {} (line {})", source, found[1]->line, name, parent.name, parent.line);
    return found.empty() ? nullptr : found.front();
}

bool names(const Statement& group, const std::string& name)
{
    return std::find(group.values.begin(), group.values.end(), name) != group.values.end();
}

// The one pin group of that name in the one cell group of that name
const Statement& one_pin(const Statement& library, const std::string& source, const std::string& cell,
                         const std::string& pin)
{
    const std::vector<const Statement*> cells = find_all(library, Statement::Kind::group, "cell");
    if (cells.empty())
        fail("{}: no cell {}", source, cell);
    if (cells.size() > 1)
        fail("{}:{}: cell {} is given twice, first on line {}", source, cells[1]->line, cell, cells[0]->line);

    std::vector<const Statement*> pins;
    for (const Statement* group : find_all(*cells.front(), Statement::Kind::group, "pin"))
        if (names(*group, pin))
            pins.push_back(group);
    if (pins.empty())
        fail("{}:{}: cell {} has no pin {}", source, cells.front()->line, cell, pin);
    if (pins.size() > 1)
        fail("{}:{}: pin {} of cell {} is given twice, first on line {}", source, pins[1]->line, pin, cell,
             pins[0]->line);
    return *pins.front();
}

// INDEX
TableAxis axis_of(const Statement& index, const std::string& variable, const std::string& table,
                  const std::string& source)
{
    std::vector<double> numbers;
    bool garbled = false;
    for (const std::string& value : index.values) {
        std::size_t from = 0;
        for (;;) {
            const std::size_t comma = value.find(',', from);
            std::string_view piece = std::string_view(value).substr(from, comma - from);
            while (!piece.empty() && blank(piece.front()))
                piece.remove_prefix(1);
            while (!piece.empty() && blank(piece.back()))
                piece.remove_suffix(1);
            const std::optional<double> number = finite_number(piece);
            if (!number)
                garbled = true;
            else
                numbers.push_back(*number);
            if (comma == std::string::npos)
                break;
            from = comma + 1;
        }
    }
    for (std::size_t at = 1; at < numbers.size(); ++at)
        garbled = garbled || !(numbers[at] > numbers[at - 1]);
    if (garbled || numbers.empty())
        fail("{}:{}: {} of table {} is not a list of increasing numbers: ({})", source, index.line, index.name,
             table, fmt::join(index.values, ", "));
    return {variable, numbers.front(), numbers.back()};
}

ArcTable arc_table(const Statement& table, const Statement& library, const std::string& source)
{
    const std::string where = fmt::format("{}:{}", source, table.line);
    if (table.values.size() != 1)
        fail("{}: table {} names {} templates, not one", where, table.name, table.values.size());
    const std::string& template_name = table.values.front();
    if (template_name == "scalar")
        fail("{}: table {} is scalar and has no index", where, table.name);

    // TEMPLATE
    const std::vector<const Statement*> templates = [&] {
        std::vector<const Statement*> found;
        for (const Statement* candidate : find_all(library, Statement::Kind::group, "lu_table_template"))
            if (candidate->values == std::vector{template_name})
                found.push_back(candidate);
        return found;
    }();
    if (templates.empty())
        fail("{}: table {} uses template {}, which the library does not define", where, table.name, template_name);
    if (templates.size() > 1)
        fail("{}:{}: template {} is defined twice", source, templates[1]->line, template_name);
    const Statement& layout = *templates.front();
    if (simple_attribute(layout, "variable_3", source))
        fail("{}:{}: template {} has a third variable, which is not read", source, layout.line, template_name);

    // AXES
    std::optional<TableAxis> slew;
    std::optional<TableAxis> load;
    for (int number = 1; number <= 2; ++number) {
        const Statement* variable = simple_attribute(layout, fmt::format("variable_{}", number), source);
        if (!variable)
            continue;
        const std::string& name = variable->values.front();
        if (name != "input_net_transition" && name != "total_output_net_capacitance")
            continue;
        const std::string index_name = fmt::format("index_{}", number);
        const Statement* index = complex_attribute(table, index_name, source);
        if (!index)
            index = complex_attribute(layout, index_name, source);
        if (!index)
            fail("{}: table {} has no {}, nor has its template {}", where, table.name, index_name, template_name);
        const TableAxis axis = axis_of(*index, name, table.name, source);
        std::optional<TableAxis>& slot = name == "input_net_transition" ? slew : load;
        if (slot)
            fail("{}:{}: template {} names {} twice", source, layout.line, template_name, name);
        slot = axis;
    }
    if (!slew && !load)
        fail("{}:{}: template {} names neither input_net_transition nor total_output_net_capacitance", source,
             layout.line, template_name);
    if (!slew || !load)
        fail("{}:{}: template {} does not name {}", source, layout.line, template_name,
             slew ? "total_output_net_capacitance" : "input_net_transition");
    return {table.name, *slew, *load};
}

// UNITS
std::pair<double, std::string> unit_of(std::string_view text)
{
    std::size_t letter = 0;
    while (letter < text.size() && !std::isalpha(static_cast<unsigned char>(text[letter])))
        ++letter;
    std::string_view number = text.substr(0, letter);
    while (!number.empty() && blank(number.back()))
        number.remove_suffix(1);
    const std::optional<double> factor = number.empty() ? 1.0 : finite_number(number);
    return {factor && *factor > 0 ? *factor : 0.0, lower(std::string(text.substr(letter)))};
}

double prefix_of(const std::string& unit, char base)
{
    static const std::array<std::pair<char, double>, 6> prefixes{
        {{'m', 1e-3}, {'u', 1e-6}, {'n', 1e-9}, {'p', 1e-12}, {'f', 1e-15}, {'k', 1e3}}};
    if (unit.size() == 1 && unit[0] == base)
        return 1.0;
    if (unit.size() == 2 && unit[1] == base)
        for (const auto& [letter, factor] : prefixes)
            if (unit[0] == letter)
                return factor;
    return 0.0;
}

// REPORT_DCALC LINES
const std::string number_field = R"((\S+))";
const std::string variable_field = "(input_net_transition|total_output_net_capacitance)";

double number_in(const std::string& text, const std::string& where)
{
    const std::optional<double> value = finite_number(text);
    if (!value)
        fail("{}: '{}' is not a number", where, text);
    return *value;
}

enum class Step { none, opened, axes, valued, scaled, after_slew };

struct Block {
    int line = 0;
    std::string arc;
    std::string cell;
    std::string from_pin;
    std::string to_pin;
    bool input_rising = false;
    bool output_rising = false;
    std::optional<double> ceff;
    bool conditions = false;  // the P V T line
    int delays = 0;
    int slews = 0;
    std::vector<DcalcLookup> lookups;
};

}  // namespace

std::vector<ArcTable> liberty_arc_tables(std::string_view liberty, const std::string& source, const std::string& cell,
                                         const std::string& from_pin, const std::string& to_pin)
{
    const Statement library = Parser(liberty, source, cell).library();

    // CELL, PIN AND TIMING GROUP
    const Statement& pin = one_pin(library, source, cell, to_pin);
    std::vector<const Statement*> timings;
    for (const Statement* timing : find_all(pin, Statement::Kind::group, "timing")) {
        const Statement* related = simple_attribute(*timing, "related_pin", source);
        const Statement* type = simple_attribute(*timing, "timing_type", source);
        if (related == nullptr)
            fail("{}:{}: a timing group of pin {} of cell {} has no related_pin", source, timing->line, to_pin, cell);
        const std::vector<std::string> related_pins = words_of(related->values.front());
        if (std::find(related_pins.begin(), related_pins.end(), from_pin) != related_pins.end() &&
            (type == nullptr || type->values.front() == "combinational"))
            timings.push_back(timing);
    }
    if (timings.empty())
        fail("{}:{}: pin {} of cell {} has no combinational timing group with related_pin {}", source,
             pin.line, to_pin, cell, from_pin);
    if (timings.size() > 1)
        fail("{}:{}: pin {} of cell {} has a second combinational timing group with related_pin {}, the first on "
             "line {}",
             source, timings[1]->line, to_pin, cell, from_pin, timings[0]->line);

    // TABLES
    std::vector<ArcTable> tables;
    for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        const std::vector<const Statement*> found = find_all(*timings.front(), Statement::Kind::group, name);
        if (found.empty())
            fail("{}:{}: the timing group of {} -> {} in cell {} has no {} table", source, timings.front()->line,
                 from_pin, to_pin, cell, name);
        if (found.size() > 1)
            fail("{}:{}: table {} is given twice in the timing group of {} -> {} in cell {}", source, found[1]->line,
                 name, from_pin, to_pin, cell);
        tables.push_back(arc_table(*found.front(), library, source));
    }
    return tables;
}

PinCapacitance liberty_pin_capacitance(std::string_view liberty, const std::string& source, const std::string& cell,
                                       const std::string& pin)
{
    const Statement library = Parser(liberty, source, cell).library();
    const Statement& group = one_pin(library, source, cell, pin);

    const auto value_of = [&](const char* name) {
        const Statement* attribute = simple_attribute(group, name, source);
        if (attribute == nullptr)
            fail("{}:{}: pin {} of cell {} has no {}", source, group.line, pin, cell, name);
        const std::optional<double> value = finite_number(attribute->values.front());
        if (!value || *value <= 0)
            fail("{}:{}: {} of pin {} of cell {} is '{}', not a positive number", source, attribute->line, name, pin,
                 cell, attribute->values.front());
        return *value;
    };
    return {value_of("rise_capacitance"), value_of("fall_capacitance")};
}

LibertyUnits liberty_units(std::string_view liberty, const std::string& source)
{
    const Statement library = Parser(liberty, source, std::nullopt).library();
    LibertyUnits units;

    // TIME
    const Statement* time = simple_attribute(library, "time_unit", source);
    if (time == nullptr)
        fail("{}: the library gives no time_unit", source);
    const auto [time_factor, time_unit] = unit_of(time->values.front());
    const double second = prefix_of(time_unit, 's');
    if (time_factor == 0.0 || second == 0.0)
        fail("{}:{}: time_unit \"{}\" is not read", source, time->line, time->values.front());
    units.time = fmt::format("{}{}", time_factor, time_unit);
    units.second_per_unit = time_factor * second;

    // CAPACITANCE
    const Statement* capacitance = complex_attribute(library, "capacitive_load_unit", source);
    if (capacitance == nullptr)
        fail("{}: the library gives no capacitive_load_unit", source);
    if (capacitance->values.size() != 2)
        fail("{}:{}: capacitive_load_unit takes a factor and a unit", source, capacitance->line);
    const std::optional<double> factor = finite_number(capacitance->values[0]);
    const std::string unit = lower(capacitance->values[1]);
    const double farad = prefix_of(unit, 'f');
    if (!factor || !(*factor > 0) || farad == 0.0)
        fail("{}:{}: capacitive_load_unit ({}) is not read", source, capacitance->line,
             fmt::join(capacitance->values, ", "));
    units.capacitance = fmt::format("{}{}", *factor, unit);
    units.farad_per_unit = *factor * farad;
    return units;
}

std::vector<DcalcLookup> parse_dcalc_report(std::string_view text, const std::string& source)
{
    static const std::regex library_line{R"(Library: \S+)"};
    static const std::regex cell_line{R"(Cell: (\S+))"};
    static const std::regex sense_line{R"(Arc sense: \S+)"};
    static const std::regex type_line{R"(Arc type: \S+)"};
    static const std::regex arc_line{R"((\S+) ([\^v]) -> (\S+) ([\^v]))"};
    static const std::regex pi_line{"Pi model C2=" + number_field + " Rpi=" + number_field +
                                    " C1=" + number_field + ", Ceff=" + number_field};
    static const std::regex conditions_line{"P = " + number_field + " V = " + number_field + " T = " + number_field};
    static const std::regex first_line{"------- " + variable_field + " = " + number_field};
    static const std::regex second_line{R"(\|\s+)" + variable_field + " = " + number_field};
    static const std::regex head_line{R"(\|((\s+\S+)+))"};
    static const std::regex rule_line{R"(v\s+-+)"};
    static const std::regex row_line{R"((\S+) \|((\s+\S+)+))"};
    static const std::regex value_line{R"((Table value|PVT scale factor|Delay|Slew|Driver waveform slew) = (\S+))"};
    static const std::regex dots_line{R"(\.+)"};

    std::vector<DcalcLookup> result;
    std::string cell;
    int header = 0;  // lines of the Library, Cell, Arc sense, Arc type header read
    std::optional<Block> block;
    std::optional<DcalcLookup> lookup;
    Step step = Step::none;
    std::string opened_with;  // the variable on the lookup's first line

    const auto close_block = [&](const std::string& where) {
        if (step != Step::none && step != Step::after_slew)
            fail("{}: the lookup of line {} has no Delay or Slew line", where, lookup->line);
        if (block->delays != 1 || block->slews != 1)
            fail("{}: the block of {} (line {}) has {} Delay and {} Slew lines, not one of each", where, block->arc,
                 block->line, block->delays, block->slews);
        for (DcalcLookup& done : block->lookups) {
            done.ceff = block->ceff;
            result.push_back(std::move(done));
        }
        block.reset();
        step = Step::none;
    };

    std::istringstream stream{std::string(text)};
    int line_number = 0;
    for (std::string line; std::getline(stream, line);) {
        ++line_number;
        const std::string where = fmt::format("{}:{}", source, line_number);
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (line.starts_with("Warning") || line.starts_with("Error"))
            fail("{}: OpenSTA reports: {}", where, line);
        const auto garbled = [&] { fail("{}: line not understood: {}", where, line); };
        std::smatch match;

        // BETWEEN LOOKUPS
        const bool in_lookup = step != Step::none && step != Step::after_slew;
        if (line.empty() && in_lookup)
            fail("{}: blank line inside the lookup of line {}, before its Delay or Slew line", where, lookup->line);
        if (line.empty()) {
            step = Step::none;
            continue;
        }
        if (std::regex_match(line, dots_line) && block) {
            close_block(where);
            continue;
        }
        if (std::regex_match(line, library_line) && !block && (header == 0 || header == 4)) {
            header = 1;
            continue;
        }
        if (std::regex_match(line, match, cell_line) && header == 1) {
            cell = match[1].str();
            header = 2;
            continue;
        }
        if (std::regex_match(line, sense_line) && header == 2) {
            header = 3;
            continue;
        }
        if (std::regex_match(line, type_line) && header == 3) {
            header = 4;
            continue;
        }
        if (std::regex_match(line, match, arc_line) && !block && header == 4) {
            block = Block{line_number, line, cell, match[1].str(), match[3].str(), match[2] == "^", match[4] == "^",
                          std::nullopt, false, 0, 0, {}};
            continue;
        }
        if (line.starts_with("Library: ") && block)
            fail("{}: the block of {} (line {}) ends without its line of dots", where, block->arc, block->line);
        if (std::regex_match(line, match, arc_line) && block)
            fail("{}: the block of {} (line {}) ends without its line of dots", where, block->arc, block->line);
        if (!block)
            garbled();
        if (std::regex_match(line, match, pi_line) && !block->ceff && !block->conditions && block->lookups.empty() &&
            step == Step::none) {
            for (int group = 1; group <= 3; ++group)
                number_in(match[group], where);
            block->ceff = number_in(match[4], where);
            continue;
        }
        if (std::regex_match(line, match, conditions_line) && !block->conditions && block->lookups.empty() &&
            step == Step::none) {
            for (int group = 1; group <= 3; ++group)
                number_in(match[group], where);
            block->conditions = true;
            continue;
        }

        // ONE LOOKUP
        if (std::regex_match(line, match, first_line)) {
            if (in_lookup)
                fail("{}: the lookup of line {} has no Delay or Slew line", where, lookup->line);
            lookup = DcalcLookup{};
            lookup->cell = block->cell;
            lookup->from_pin = block->from_pin;
            lookup->to_pin = block->to_pin;
            lookup->input_rising = block->input_rising;
            lookup->output_rising = block->output_rising;
            lookup->line = line_number;
            opened_with = match[1].str();
            (opened_with == "input_net_transition" ? lookup->input_slew : lookup->load) = number_in(match[2], where);
            step = Step::opened;
            continue;
        }
        if (std::regex_match(line, match, second_line) && step == Step::opened && match[1] != opened_with) {
            (match[1] == "input_net_transition" ? lookup->input_slew : lookup->load) = number_in(match[2], where);
            step = Step::axes;
            continue;
        }
        if (step == Step::axes && std::regex_match(line, rule_line))
            continue;
        if (step == Step::axes && std::regex_match(line, match, head_line)) {
            for (const std::string& word : words_of(match[1].str()))
                number_in(word, where);
            continue;
        }
        if (step == Step::axes && std::regex_match(line, match, row_line)) {
            number_in(match[1], where);
            for (const std::string& word : words_of(match[2].str()))
                number_in(word, where);
            continue;
        }
        if (std::regex_match(line, match, value_line)) {
            const std::string label = match[1];
            const double value = number_in(match[2], where);
            if (label == "Table value" && step == Step::axes) {
                step = Step::valued;
                continue;
            }
            if (label == "PVT scale factor" && step == Step::valued) {
                step = Step::scaled;
                continue;
            }
            if ((label == "Delay" || label == "Slew") && step == Step::scaled) {
                lookup->kind = label == "Delay" ? "delay" : "slew";
                lookup->value = value;
                ++(label == "Delay" ? block->delays : block->slews);
                block->lookups.push_back(std::move(*lookup));
                lookup.reset();
                step = label == "Slew" ? Step::after_slew : Step::none;
                continue;
            }
            if (label == "Driver waveform slew" && step == Step::after_slew) {
                step = Step::none;
                continue;
            }
            if ((label == "Delay" || label == "Slew") && !in_lookup)
                fail("{}: {} line outside a table lookup", where, label);
            if (step == Step::scaled)
                fail("{}: the lookup of line {} has no Delay or Slew line", where, lookup->line);
        }
        garbled();
    }

    if (block)
        fail("{}:{}: the block of {} ends without its line of dots", source, block->line, block->arc);
    if (header != 0 && header < 4)
        fail("{}: the report ends inside an arc header", source);
    if (result.empty())
        fail("{}: OpenSTA printed no table lookup", source);
    return result;
}

const ArcTable& table_of(const std::vector<ArcTable>& tables, const DcalcLookup& lookup)
{
    const std::string edge = lookup.output_rising ? "rise" : "fall";
    std::string name;
    if (lookup.kind == "delay")
        name = "cell_" + edge;
    else if (lookup.kind == "slew")
        name = edge + "_transition";
    else
        fail("lookup of line {} is neither a delay nor a slew: {}", lookup.line, lookup.kind);
    const auto found =
        std::find_if(tables.begin(), tables.end(), [&](const ArcTable& table) { return table.name == name; });
    if (found == tables.end())
        fail("no table {} for the {} lookup of {} -> {} in cell {}", name, lookup.kind, lookup.from_pin, lookup.to_pin,
             lookup.cell);
    return *found;
}

AxisVerdict axis_verdict(double value, const TableAxis& axis)
{
    if (!std::isfinite(value) || !std::isfinite(axis.first) || !std::isfinite(axis.last) || axis.first > axis.last)
        fail("cannot place {} on the {} index from {} to {}", value, axis.variable, axis.first, axis.last);
    if (value < axis.first)
        return AxisVerdict::below;
    if (value > axis.last)
        return AxisVerdict::above;
    return AxisVerdict::inside;
}

std::string_view verdict_name(AxisVerdict verdict)
{
    switch (verdict) {
    case AxisVerdict::inside:
        return "inside";
    case AxisVerdict::below:
        return "below";
    case AxisVerdict::above:
        return "above";
    }
    return "unknown";
}

}  // namespace wirco::readback
