#include "readback/cut_verilog.h"

#include <algorithm>
#include <cctype>
#include <optional>
#include <set>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "common/error.h"
#include "common/text.h"

namespace wirco::readback {

namespace {

using Pair = std::pair<std::string, std::string>;

struct Token {
    std::string text;
    int line = 0;
    std::size_t begin = 0;  // offsets in the text without comments
    std::size_t end = 0;
};

struct Statement {
    std::vector<Token> tokens;
    std::string text;  // as written, on one line
    int line = 0;
};

bool word_character(char character)
{
    return std::isalnum(static_cast<unsigned char>(character)) != 0 || character == '_' || character == '$';
}

bool punctuation(char character)
{
    return character == '(' || character == ')' || character == ',' || character == ';' || character == '.';
}

bool identifier(const std::string& word)
{
    static const std::set<std::string> keywords{"module", "endmodule", "input", "output", "inout", "wire",
                                                "reg", "assign", "supply0", "supply1", "tri", "parameter"};
    if (word.empty() || !(std::isalpha(static_cast<unsigned char>(word[0])) != 0 || word[0] == '_'))
        return false;
    return std::ranges::all_of(word, word_character) && !keywords.contains(word);
}

// COMMENTS AND TOKENS
std::vector<Token> tokens_of(std::string_view text, const std::string& source, std::string& clean)
{
    clean = std::string(text);
    for (std::size_t at = clean.find("//"); at != std::string::npos; at = clean.find("//", at)) {
        const std::size_t end = std::min(clean.find('\n', at), clean.size());
        std::fill(clean.begin() + static_cast<std::ptrdiff_t>(at), clean.begin() + static_cast<std::ptrdiff_t>(end),
                  ' ');
    }

    std::vector<Token> tokens;
    int line = 1;
    for (std::size_t at = 0; at < clean.size();) {
        const char character = clean[at];
        if (character == '\n') {
            ++line;
            ++at;
            continue;
        }
        if (std::isspace(static_cast<unsigned char>(character)) != 0) {
            ++at;
            continue;
        }

        std::size_t end = at + 1;
        if (character == '\\') {
            while (end < clean.size() && std::isspace(static_cast<unsigned char>(clean[end])) == 0)
                ++end;
            fail("{}:{}: escaped identifier {} is not read", source, line, clean.substr(at, end - at));
        }
        if (word_character(character))
            while (end < clean.size() && word_character(clean[end]))
                ++end;
        else if (!punctuation(character))
            while (end < clean.size() && !word_character(clean[end]) && !punctuation(clean[end]) &&
                   std::isspace(static_cast<unsigned char>(clean[end])) == 0)
                ++end;
        tokens.push_back({clean.substr(at, end - at), line, at, end});
        at = end;
    }
    return tokens;
}

// STATEMENTS
// endmodule is the one statement without a closing semicolon.
std::vector<Statement> statements_of(const std::vector<Token>& tokens, const std::string& clean,
                                     const std::string& source)
{
    std::vector<Statement> statements;
    Statement current;
    const auto close = [&] {
        const Token& first = current.tokens.front();
        const Token& last = current.tokens.back();
        current.text = fmt::format("{}", fmt::join(words_of(clean.substr(first.begin, last.end - first.begin)), " "));
        current.line = first.line;
        statements.push_back(std::move(current));
        current = {};
    };

    for (const Token& token : tokens) {
        if (token.text == "endmodule") {
            if (!current.tokens.empty()) {
                close();
                fail("{}:{}: '{}' does not end with ;", source, statements.back().line, statements.back().text);
            }
            current.tokens.push_back(token);
            close();
            continue;
        }
        current.tokens.push_back(token);
        if (token.text == ";")
            close();
    }
    if (!current.tokens.empty()) {
        close();
        fail("{}:{}: '{}' does not end with ;", source, statements.back().line, statements.back().text);
    }
    return statements;
}

// The names of a comma list that fills tokens [begin, end), or nothing when it is not one
std::optional<std::vector<std::string>> name_list(const std::vector<Token>& tokens, std::size_t begin,
                                                  std::size_t end)
{
    std::vector<std::string> names;
    for (std::size_t at = begin; at < end; at += 2) {
        if (!identifier(tokens[at].text) || (at + 1 < end && tokens[at + 1].text != ","))
            return std::nullopt;
        names.push_back(tokens[at].text);
    }
    if (names.empty() || tokens[end - 1].text == ",")
        return std::nullopt;
    return names;
}

}  // namespace

CutVerilog parse_cut_verilog(std::string_view text, const std::string& source)
{
    CutVerilog verilog;
    verilog.source = source;

    std::string clean;
    const std::vector<Token> tokens = tokens_of(text, source, clean);
    const std::vector<Statement> statements = statements_of(tokens, clean, source);

    bool ended = false;
    for (const Statement& statement : statements) {
        const std::string where = fmt::format("{}:{}", source, statement.line);
        const std::vector<Token>& words = statement.tokens;
        const std::size_t count = words.size();
        const std::string& key = words[0].text;
        const auto garbled = [&] { fail("{}: not understood: '{}'", where, statement.text); };

        if (ended)
            fail("{}: text after endmodule: '{}'", where, statement.text);

        // MODULE
        if (key == "module") {
            if (!verilog.module.empty())
                fail("{}: a second module, and only {} of line {} is read: '{}'", where, verilog.module,
                     verilog.module_line, statement.text);
            if (count < 6 || !identifier(words[1].text) || words[2].text != "(" || words[count - 2].text != ")")
                garbled();
            const auto ports = name_list(words, 3, count - 2);
            if (!ports)
                garbled();
            verilog.module = words[1].text;
            verilog.module_line = statement.line;
            for (const std::string& port : *ports) {
                if (std::ranges::find(verilog.ports, port) != verilog.ports.end())
                    fail("{}: port {} is listed twice in the header of module {}", where, port, verilog.module);
                verilog.ports.push_back(port);
            }
            continue;
        }
        if (verilog.module.empty())
            fail("{}: '{}' stands before any module", where, statement.text);

        if (key == "endmodule") {
            for (const std::string& port : verilog.ports)
                if (std::ranges::none_of(verilog.directions, [&](const auto& entry) { return entry.first == port; }))
                    fail("{}:{}: port {} of module {} is declared neither input nor output", source,
                         verilog.module_line, port, verilog.module);
            ended = true;
            continue;
        }

        // DECLARATIONS
        if (key == "input" || key == "output" || key == "wire") {
            const auto names = name_list(words, 1, count - 1);
            if (!names)
                garbled();
            for (const std::string& name : *names) {
                const auto earlier = verilog.declared_at.find(name);
                if (earlier != verilog.declared_at.end())
                    fail("{}: {} is declared twice, first at line {}", where, name, earlier->second);
                const bool port = std::ranges::find(verilog.ports, name) != verilog.ports.end();
                if (key == "wire" && port)
                    fail("{}: wire {} has the name of a port of module {}", where, name, verilog.module);
                if (key != "wire" && !port)
                    fail("{}: {} {} is not in the port list of module {}", where, key, name, verilog.module);
                if (key == "wire")
                    verilog.wires.push_back(name);
                else
                    verilog.directions.emplace_back(name, key);
                verilog.declared_at.emplace(name, statement.line);
            }
            continue;
        }

        // INSTANCE
        if (count < 5 || !identifier(key) || !identifier(words[1].text) || words[2].text != "(" ||
            words[count - 2].text != ")")
            garbled();
        if (identifier(words[3].text))
            fail("{}: instance {} connects by position, and only named connections (.PIN(NET)) are read: '{}'",
                 where, words[1].text, statement.text);
        if (count < 10)
            garbled();
        VerilogInstance instance{key, words[1].text, {}, statement.line};
        for (std::size_t at = 3; at < count - 2; at += 6) {
            if (at + 5 > count - 2 || words[at].text != "." || !identifier(words[at + 1].text) ||
                words[at + 2].text != "(" || !identifier(words[at + 3].text) || words[at + 4].text != ")" ||
                (at + 5 < count - 2 && (words[at + 5].text != "," || at + 6 == count - 2)))
                garbled();
            const std::string& pin = words[at + 1].text;
            if (std::ranges::any_of(instance.pins, [&](const auto& entry) { return entry.first == pin; }))
                fail("{}: pin {} of instance {} is given twice", where, pin, instance.name);
            instance.pins.emplace_back(pin, words[at + 3].text);
        }
        const auto earlier = std::ranges::find(verilog.instances, instance.name, &VerilogInstance::name);
        if (earlier != verilog.instances.end())
            fail("{}: instance {} is named twice, first at line {}", where, instance.name, earlier->line);
        verilog.instances.push_back(std::move(instance));
    }

    if (verilog.module.empty())
        fail("{}:1: no module is declared", source);
    if (!ended)
        fail("{}:{}: module {} has no endmodule", source, verilog.module_line, verilog.module);
    return verilog;
}

void require_cut_ring(const CutVerilog& verilog, const writers::CutRing& ring, const std::string& netlist)
{
    const std::string& source = verilog.source;
    const int top = verilog.module_line;

    // MODULE
    if (verilog.module != ring.module)
        fail("{}:{}: the module is named {}, and the oscillator netlist {} gives {}", source, top, verilog.module,
             netlist, ring.module);

    // PORTS
    const std::vector<Pair> ports{
        {writers::enable_port, "input"}, {writers::ring_in_port, "input"}, {writers::ring_out_port, "output"}};
    for (const auto& [port, direction] : ports)
        if (std::ranges::find(verilog.ports, port) == verilog.ports.end())
            fail("{}:{}: port {} of {} is missing (the module declares {})", source, top, port, ring.module,
                 fmt::join(verilog.ports, ", "));
    for (const auto& [port, direction] : verilog.directions) {
        const auto expected = std::ranges::find(ports, port, &Pair::first);
        const int line = verilog.declared_at.contains(port) ? verilog.declared_at.at(port) : top;
        if (expected == ports.end())
            fail("{}:{}: port {} of {} is not one of {}, {} and {}", source, line, port, ring.module,
                 writers::enable_port, writers::ring_in_port, writers::ring_out_port);
        if (expected->second != direction)
            fail("{}:{}: port {} of {} is declared {}, and the cut needs it as an {}", source, line, port,
                 ring.module, direction, expected->second);
    }

    // WIRES
    std::vector<std::string> wires;
    for (const writers::CutNet& net : ring.nets)
        if (!net.to_port)
            wires.push_back(net.name);
    for (const std::string& wire : wires)
        if (std::ranges::find(verilog.wires, wire) == verilog.wires.end())
            fail("{}:{}: wire {} of {} is missing", source, top, wire, ring.module);
    for (const std::string& wire : verilog.wires)
        if (std::ranges::find(wires, wire) == wires.end())
            fail("{}:{}: wire {} is not a stage net of the oscillator netlist {}", source,
                 verilog.declared_at.contains(wire) ? verilog.declared_at.at(wire) : top, wire, netlist);

    // INSTANCES
    for (const writers::CutInstance& expected : ring.instances)
        if (std::ranges::find(verilog.instances, expected.name, &VerilogInstance::name) == verilog.instances.end())
            fail("{}:{}: instance {} of {} is missing, and the oscillator netlist {} gives it a {}", source, top,
                 expected.name, ring.module, netlist, expected.cell);
    for (const VerilogInstance& instance : verilog.instances) {
        const std::string where = fmt::format("{}:{}", source, instance.line);
        const auto expected = std::ranges::find(ring.instances, instance.name, &writers::CutInstance::name);
        if (expected == ring.instances.end())
            fail("{}: instance {} is not in the oscillator netlist {}", where, instance.name, netlist);
        if (instance.cell != expected->cell)
            fail("{}: instance {} is a {}, and the oscillator netlist {} gives it a {}", where, instance.name,
                 instance.cell, netlist, expected->cell);

        for (const auto& [pin, net] : expected->pins) {
            const auto found = std::ranges::find(instance.pins, pin, &Pair::first);
            if (found == instance.pins.end())
                fail("{}: pin {} of instance {} is not connected, and the oscillator netlist {} puts it on net {}",
                     where, pin, instance.name, netlist, net);
            if (found->second != net)
                fail("{}: pin {} of instance {} is on net {}, and the oscillator netlist {} puts it on net {}", where,
                     pin, instance.name, found->second, netlist, net);
        }
        for (const auto& [pin, net] : instance.pins)
            if (std::ranges::find(expected->pins, pin, &Pair::first) == expected->pins.end())
                fail("{}: pin {} of instance {} is on net {}, and the oscillator netlist {} does not connect it",
                     where, pin, instance.name, net, netlist);
    }
}

}  // namespace wirco::readback
