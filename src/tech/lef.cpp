#include "tech/lef.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <iterator>
#include <optional>

#include "common/error.h"

namespace wirco::tech {
namespace {

constexpr double femtofarads_per_picofarad = 1000.0;

struct Token {
    std::string_view text;
    int line;
};

bool is_keyword(const Token& token, std::string_view keyword)
{
    return std::ranges::equal(token.text, keyword, [](char a, char b) {
        return std::toupper(static_cast<unsigned char>(a)) == b;
    });
}

bool is_space(char c)
{
    return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v';
}

std::optional<double> to_number(std::string_view text)
{
    double value = 0.0;
    const char* end = text.data() + text.size();
    auto [stop, status] = std::from_chars(text.data(), end, value, std::chars_format::general);
    if (text.empty() || status != std::errc() || stop != end || !std::isfinite(value)) {
        return std::nullopt;
    }
    return value;
}

// TOKENS
std::vector<Token> tokenize(std::string_view text, std::string_view source)
{
    std::vector<Token> tokens;
    int line = 1;
    std::size_t at = 0;
    while (at < text.size()) {
        const char c = text[at];
        if (c == '\n') {
            ++line;
            ++at;
        } else if (is_space(c)) {
            ++at;
        } else if (c == '#') {
            at = std::min(text.find('\n', at), text.size());
        } else if (c == ';') {
            tokens.push_back({text.substr(at, 1), line});
            ++at;
        } else if (c == '"') {
            // Quoted strings (PROPERTY LEF58_...) hold ';' and '#', so they stay one token.
            const std::size_t close = text.find('"', at + 1);
            if (close == std::string_view::npos) {
                fail("{}:{}: quoted string is not closed", source, line);
            }
            const std::string_view quoted = text.substr(at, close - at + 1);
            tokens.push_back({quoted, line});
            line += static_cast<int>(std::ranges::count(quoted, '\n'));
            at = close + 1;
        } else {
            const std::size_t start = at;
            while (at < text.size() && !is_space(text[at]) && text[at] != ';' && text[at] != '#' &&
                   text[at] != '"') {
                ++at;
            }
            tokens.push_back({text.substr(start, at - start), line});
        }
    }
    return tokens;
}

// LAYER TERMS
struct Term {
    explicit Term(std::string_view name) : label(name) {}

    std::string_view label;
    std::vector<Token> values;
    int line = 0;
    int count = 0;

    void set(std::vector<Token>::const_iterator first, std::vector<Token>::const_iterator last,
             int statement_line)
    {
        values.assign(first, last);
        line = statement_line;
        ++count;
    }
};

struct PendingLayer {
    std::string name;
    int line = 0;
    std::optional<Token> type;
    int type_count = 0;
    Term width{"WIDTH"};
    Term sheet{"RESISTANCE RPERSQ"};
    Term area_cap{"CAPACITANCE CPERSQDIST"};
    Term edge_cap{"EDGECAPACITANCE"};
    Term cut_resistance{"RESISTANCE"};
};

struct ParsedLef {
    std::optional<int> units_line;
    std::optional<double> picofarads;
    std::optional<double> ohms;
    std::vector<RoutingLayer> routing;
    std::vector<CutLayer> cuts;
    std::vector<std::string> order;
};

class Parser {
public:
    Parser(std::string_view text, std::string_view source)
        : source_(source), tokens_(tokenize(text, source))
    {
    }

    ParsedLef run()
    {
        bool closed = false;
        while (!at_end()) {
            const Token& token = take();
            if (is_keyword(token, "UNITS")) {
                units(token);
            } else if (is_keyword(token, "LAYER")) {
                layer(token);
            } else if (is_keyword(token, "END")) {
                const Token& what = take_after(token);
                if (!is_keyword(what, "LIBRARY")) {
                    fail("{}:{}: END {} closes nothing", source_, what.line, what.text);
                }
                if (!at_end()) {
                    const Token& after = take();
                    fail("{}:{}: {} after END LIBRARY", source_, after.line, after.text);
                }
                closed = true;
                break;
            } else if (is_keyword(token, "BEGINEXT")) {
                skip_to(token, "ENDEXT", Close::keyword);
            } else if (is_named_block(token)) {
                skip_to(token, take_after(token).text, Close::end_name);
            } else if (const std::string_view keyword = block_keyword(token); !keyword.empty()) {
                skip_to(token, keyword, Close::end_keyword);
            } else {
                statement(token);
            }
        }

        // A file without a single token is left to the UNITS check in parse(), which reports it
        // as having no UNITS block.
        if (!closed && !tokens_.empty()) {
            fail("{}:{}: file ends before END LIBRARY", source_, tokens_.back().line);
        }
        return std::move(parsed_);
    }

private:
    std::string_view source_;
    std::vector<Token> tokens_;
    std::size_t next_ = 0;
    ParsedLef parsed_;

    bool at_end() const { return next_ >= tokens_.size(); }

    const Token& take() { return tokens_[next_++]; }

    const Token& take_after(const Token& previous)
    {
        if (at_end()) {
            fail("{}:{}: file ends after {}", source_, previous.line, previous.text);
        }
        return take();
    }

    static bool is_named_block(const Token& token)
    {
        return is_keyword(token, "VIA") || is_keyword(token, "VIARULE") || is_keyword(token, "SITE") ||
               is_keyword(token, "MACRO") || is_keyword(token, "NONDEFAULTRULE") ||
               is_keyword(token, "ARRAY");
    }

    static std::string_view block_keyword(const Token& token)
    {
        for (const std::string_view keyword :
             {"PROPERTYDEFINITIONS", "SPACING", "IRDROP", "NOISETABLE", "CORRECTIONTABLE"}) {
            if (is_keyword(token, keyword)) {
                return keyword;
            }
        }
        return {};
    }

    // Tokens after `first` up to the closing ';', which is consumed.
    std::pair<std::vector<Token>::const_iterator, std::vector<Token>::const_iterator> statement(
        const Token& first)
    {
        const auto begin = tokens_.cbegin() + static_cast<std::ptrdiff_t>(next_);
        if (first.text == ";") {
            return {begin, begin};
        }
        while (!at_end()) {
            if (take().text == ";") {
                return {begin, tokens_.cbegin() + static_cast<std::ptrdiff_t>(next_ - 1)};
            }
        }
        fail("{}:{}: statement {} is not closed by ';'", source_, first.line, first.text);
    }

    enum class Close { end_name, end_keyword, keyword };

    void skip_to(const Token& opener, std::string_view closer, Close close)
    {
        while (!at_end()) {
            const Token& token = take();
            if (close == Close::keyword) {
                if (is_keyword(token, closer)) {
                    return;
                }
            } else if (is_keyword(token, "END") && !at_end()) {
                const Token& what = tokens_[next_];
                const bool closes = close == Close::end_name ? what.text == closer
                                                             : is_keyword(what, closer);
                if (closes) {
                    ++next_;
                    return;
                }
            }
        }
        fail("{}:{}: {} {} is not closed", source_, opener.line, opener.text, closer);
    }

    // UNITS
    void units(const Token& opener)
    {
        if (parsed_.units_line) {
            fail("{}:{}: second UNITS block (first on line {})", source_, opener.line,
                 *parsed_.units_line);
        }
        parsed_.units_line = opener.line;

        while (true) {
            if (at_end()) {
                fail("{}:{}: UNITS block has no END UNITS", source_, opener.line);
            }
            const Token& token = take();
            if (is_keyword(token, "END")) {
                const Token& what = take_after(token);
                if (!is_keyword(what, "UNITS")) {
                    fail("{}:{}: END {} inside the UNITS block", source_, what.line, what.text);
                }
                return;
            }
            const auto [first, last] = statement(token);
            if (is_keyword(token, "CAPACITANCE")) {
                unit_factor(token, first, last, "PICOFARADS", parsed_.picofarads);
            } else if (is_keyword(token, "RESISTANCE")) {
                unit_factor(token, first, last, "OHMS", parsed_.ohms);
            }
        }
    }

    void unit_factor(const Token& keyword, std::vector<Token>::const_iterator first,
                     std::vector<Token>::const_iterator last, std::string_view unit,
                     std::optional<double>& factor)
    {
        if (factor) {
            fail("{}:{}: UNITS gives {} twice", source_, keyword.line, keyword.text);
        }
        if (last - first != 2 || !is_keyword(*first, unit)) {
            fail("{}:{}: UNITS {} must read '{} {} factor ;'", source_, keyword.line, keyword.text,
                 keyword.text, unit);
        }
        const std::optional<double> value = to_number(first[1].text);
        if (!value || *value <= 0.0) {
            fail("{}:{}: UNITS {} {} factor '{}' is not a positive number", source_, keyword.line,
                 keyword.text, unit, first[1].text);
        }
        factor = value;
    }

    // LAYER
    void layer(const Token& opener)
    {
        PendingLayer pending;
        pending.name = std::string(take_after(opener).text);
        pending.line = opener.line;
        if (pending.name == ";") {
            fail("{}:{}: LAYER has no name", source_, opener.line);
        }

        while (true) {
            if (at_end()) {
                fail("{}:{}: layer {} has no END {}", source_, pending.line, pending.name,
                     pending.name);
            }
            const Token& token = take();
            if (is_keyword(token, "END")) {
                const Token& what = take_after(token);
                if (what.text != pending.name) {
                    fail("{}:{}: END {} does not close layer {} (line {})", source_, what.line,
                         what.text, pending.name, pending.line);
                }
                break;
            }

            // SPACINGTABLE rows, PROPERTY strings and ANTENNA tables end at their own ';', so
            // their WIDTH and RESISTANCE words never reach the checks below.
            const auto [first, last] = statement(token);
            const auto count = last - first;
            if (is_keyword(token, "TYPE")) {
                if (count != 1) {
                    fail("{}:{}: layer {}: TYPE takes one keyword", source_, token.line,
                         pending.name);
                }
                pending.type = *first;
                ++pending.type_count;
            } else if (is_keyword(token, "WIDTH")) {
                pending.width.set(first, last, token.line);
            } else if (is_keyword(token, "RESISTANCE") && count >= 1 && is_keyword(*first, "RPERSQ")) {
                pending.sheet.set(first + 1, last, token.line);
            } else if (is_keyword(token, "CAPACITANCE") && count >= 1 &&
                       is_keyword(*first, "CPERSQDIST")) {
                pending.area_cap.set(first + 1, last, token.line);
            } else if (is_keyword(token, "RESISTANCE")) {
                pending.cut_resistance.set(first, last, token.line);
            } else if (is_keyword(token, "EDGECAPACITANCE")) {
                pending.edge_cap.set(first, last, token.line);
            }
        }

        finish_layer(pending);
    }

    void finish_layer(const PendingLayer& pending)
    {
        if (std::ranges::find(parsed_.order, pending.name) != parsed_.order.end()) {
            fail("{}:{}: layer {} is defined twice", source_, pending.line, pending.name);
        }
        if (pending.type_count == 0) {
            fail("{}:{}: layer {} has no TYPE", source_, pending.line, pending.name);
        }
        if (pending.type_count > 1) {
            fail("{}:{}: layer {} gives TYPE twice", source_, pending.line, pending.name);
        }
        parsed_.order.push_back(pending.name);

        if (is_keyword(*pending.type, "CUT")) {
            std::optional<double> ohm_per_cut;
            if (pending.cut_resistance.count > 0) {
                ohm_per_cut = term_number(pending, pending.cut_resistance, "cut");
            }
            parsed_.cuts.push_back({.name = pending.name, .ohm_per_cut = ohm_per_cut, .line = pending.line});
            return;
        }
        if (!is_keyword(*pending.type, "ROUTING")) {
            return;
        }

        parsed_.routing.push_back({
            .name = pending.name,
            .min_width_um = term_value(pending, pending.width),
            .sheet_ohm = term_value(pending, pending.sheet),
            .area_cap_pf_per_um2 = term_value(pending, pending.area_cap),
            .edge_cap_pf_per_um = term_value(pending, pending.edge_cap),
            .line = pending.line,
        });
    }

    double term_value(const PendingLayer& pending, const Term& term) const
    {
        if (term.count == 0) {
            fail("{}:{}: routing layer {} has no {}", source_, pending.line, pending.name,
                 term.label);
        }
        return term_number(pending, term, "routing");
    }

    double term_number(const PendingLayer& pending, const Term& term, std::string_view kind) const
    {
        if (term.count > 1) {
            fail("{}:{}: {} layer {} gives {} twice", source_, term.line, kind, pending.name,
                 term.label);
        }
        if (term.values.size() != 1) {
            fail("{}:{}: layer {}: {} takes one number, found {} words", source_, term.line,
                 pending.name, term.label, term.values.size());
        }
        const std::string_view text = term.values.front().text;
        const std::optional<double> value = to_number(text);
        if (!value) {
            fail("{}:{}: layer {}: {} value '{}' is not a number", source_, term.line, pending.name,
                 term.label, text);
        }
        if (*value <= 0.0) {
            fail("{}:{}: layer {}: {} value {} must be positive", source_, term.line, pending.name,
                 term.label, text);
        }
        return *value;
    }
};

}  // namespace

// TECH LEF
TechLef TechLef::read(const std::filesystem::path& path)
{
    std::error_code status;
    if (!std::filesystem::is_regular_file(path, status)) {
        fail("{}: cannot be read (not a regular file)", path.string());
    }
    std::ifstream stream(path, std::ios::binary);
    if (!stream) {
        fail("{}: cannot be read", path.string());
    }
    const std::string text{std::istreambuf_iterator<char>(stream), std::istreambuf_iterator<char>()};
    if (stream.bad()) {
        fail("{}: read error", path.string());
    }
    return parse(text, path.string());
}

// The UNITS factors only give the database precision. The LEF reference reads one LEF
// capacitance unit as 1 pF and one resistance unit as 1 ohm whatever the factor, and OpenROAD
// does the same, so the values are never divided by them.
TechLef TechLef::parse(std::string_view text, std::string_view source)
{
    ParsedLef parsed = Parser(text, source).run();

    if (!parsed.units_line) {
        fail("{}: no UNITS block", source);
    }
    if (!parsed.picofarads) {
        fail("{}:{}: UNITS block has no CAPACITANCE PICOFARADS", source, *parsed.units_line);
    }
    if (!parsed.ohms) {
        fail("{}:{}: UNITS block has no RESISTANCE OHMS", source, *parsed.units_line);
    }
    if (parsed.routing.empty()) {
        fail("{}: no layer of TYPE ROUTING", source);
    }

    TechLef lef;
    lef.source_ = std::string(source);
    lef.units_ = {.picofarads = *parsed.picofarads, .ohms = *parsed.ohms};
    lef.routing_layers_ = std::move(parsed.routing);
    lef.cut_layers_ = std::move(parsed.cuts);
    lef.layer_order_ = std::move(parsed.order);
    return lef;
}

const RoutingLayer& TechLef::layer(std::string_view name) const
{
    const auto found = std::ranges::find(routing_layers_, name, &RoutingLayer::name);
    if (found != routing_layers_.end()) {
        return *found;
    }
    if (std::ranges::find(layer_order_, name) != layer_order_.end()) {
        fail("{}: layer {} is not a routing layer", source_, name);
    }
    fail("{}: no layer {}", source_, name);
}

WireRc TechLef::wire(std::string_view name, double width_um) const
{
    const RoutingLayer& routing = layer(name);
    if (!std::isfinite(width_um)) {
        fail("{}: layer {}: width {} um is not a finite number", source_, routing.name, width_um);
    }
    if (width_um < routing.min_width_um) {
        fail("{}: layer {}: width {} um is below the minimum width {} um", source_, routing.name,
             width_um, routing.min_width_um);
    }
    const double pf_per_um = routing.area_cap_pf_per_um2 * width_um + 2.0 * routing.edge_cap_pf_per_um;
    return {.ohm_per_um = routing.sheet_ohm / width_um,
            .ff_per_um = pf_per_um * femtofarads_per_picofarad};
}

WireRc TechLef::wire_at_min_width(std::string_view name) const
{
    return wire(name, layer(name).min_width_um);
}

// VIA STACK
ViaStack TechLef::via_stack(std::string_view pin_layer, std::string_view wire_layer) const
{
    const RoutingLayer& pin = layer(pin_layer);
    const RoutingLayer& wire = layer(wire_layer);
    const auto bottom = std::ranges::find(layer_order_, pin.name);
    const auto top = std::ranges::find(layer_order_, wire.name);
    if (top < bottom) {
        fail("{}: wire layer {} lies below the pin layer {}", source_, wire.name, pin.name);
    }

    ViaStack stack{.cuts = {}, .ohm = 0.0};
    const std::string* lower = &pin.name;
    std::vector<const CutLayer*> between;
    for (auto name = std::next(bottom); name <= top; ++name) {
        const auto cut = std::ranges::find(cut_layers_, *name, &CutLayer::name);
        if (cut != cut_layers_.end()) {
            between.push_back(&*cut);
            continue;
        }
        if (std::ranges::find(routing_layers_, *name, &RoutingLayer::name) == routing_layers_.end()) {
            continue;
        }

        if (between.size() != 1) {
            fail("{}: routing layers {} and {} have {} cut layers between them, not one", source_,
                 *lower, *name, between.size());
        }
        const CutLayer& via = *between.front();
        if (!via.ohm_per_cut) {
            fail("{}:{}: cut layer {} has no RESISTANCE, which the via stack up to {} needs",
                 source_, via.line, via.name, wire.name);
        }
        stack.cuts.push_back(via.name);
        stack.ohm += *via.ohm_per_cut;
        between.clear();
        lower = &*name;
    }
    return stack;
}

// REFERENCE COMPARISON
LayerRcComparison compare_layer_rc(const std::vector<LayerRc>& ours,
                                   const std::vector<LayerRc>& reference, double limit)
{
    if (!(limit >= 0.0) || !std::isfinite(limit)) {
        fail("layer RC comparison: limit {} is not a finite non-negative number", limit);
    }
    if (ours.empty() || reference.empty()) {
        fail("layer RC comparison: {} of our layers against {} reference layers", ours.size(),
             reference.size());
    }

    const auto count_of = [](const std::vector<LayerRc>& set, const std::string& name) {
        return std::ranges::count(set, name, &LayerRc::layer);
    };
    for (const LayerRc& entry : reference) {
        if (count_of(reference, entry.layer) != 1) {
            fail("layer RC comparison: reference lists layer {} more than once", entry.layer);
        }
        if (count_of(ours, entry.layer) == 0) {
            fail("layer RC comparison: reference layer {} is missing from ours", entry.layer);
        }
    }

    LayerRcComparison worst{.layer = {}, .quantity = {}, .relative_error = -1.0, .passed = false};
    for (const LayerRc& entry : ours) {
        if (count_of(ours, entry.layer) != 1) {
            fail("layer RC comparison: our set lists layer {} more than once", entry.layer);
        }
        const auto match = std::ranges::find(reference, entry.layer, &LayerRc::layer);
        if (match == reference.end()) {
            fail("layer RC comparison: layer {} is missing from the reference", entry.layer);
        }

        const std::pair<const char*, std::pair<double, double>> quantities[] = {
            {"R", {entry.ohm_per_um, match->ohm_per_um}},
            {"C", {entry.ff_per_um, match->ff_per_um}},
        };
        for (const auto& [quantity, values] : quantities) {
            const auto [value, expected] = values;
            if (!std::isfinite(value) || !std::isfinite(expected) || !(expected > 0.0)) {
                fail("layer RC comparison: layer {} {} is {} against reference {}", entry.layer,
                     quantity, value, expected);
            }
            const double error = std::abs(value / expected - 1.0);
            if (error > worst.relative_error) {
                worst = {.layer = entry.layer, .quantity = quantity, .relative_error = error,
                         .passed = false};
            }
        }
    }
    worst.passed = worst.relative_error <= limit;
    return worst;
}

}  // namespace wirco::tech
