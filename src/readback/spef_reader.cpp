#include "readback/spef_reader.h"

#include <cmath>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <tuple>

#include <fmt/format.h>

#include "common/error.h"
#include "common/text.h"

namespace wirco::readback {

namespace {

enum class Section { header, ports, conn, cap, res, between };

// The chain's resistance, or an error when the resistors branch, loop, leave a piece or miss an end.
double chain_resistance(const SpefNet& net, const std::vector<std::tuple<std::string, std::string, double>>& resistors,
                        const std::string& where)
{
    if (net.connections.size() != 2)
        fail("{}: net {} has {} connections, and a stage wire has a driver and one other end", where, net.name,
             net.connections.size());
    const SpefConnection* driver = nullptr;
    const SpefConnection* end = nullptr;
    for (const SpefConnection& connection : net.connections)
        (!connection.port && connection.direction == 'O' && driver == nullptr ? driver : end) = &connection;
    if (driver == nullptr)
        fail("{}: net {} has no driving instance pin (*I with direction O)", where, net.name);
    if (resistors.empty())
        fail("{}: net {} has no *RES", where, net.name);

    std::map<std::string, std::vector<std::size_t>> touching;
    for (std::size_t index = 0; index < resistors.size(); ++index) {
        touching[std::get<0>(resistors[index])].push_back(index);
        touching[std::get<1>(resistors[index])].push_back(index);
    }

    std::set<std::size_t> used;
    std::string node = driver->name;
    double total = 0.0;
    for (;;) {
        const auto found = touching.find(node);
        std::vector<std::size_t> next;
        if (found != touching.end())
            for (std::size_t index : found->second)
                if (!used.contains(index))
                    next.push_back(index);
        if (next.empty())
            break;
        if (next.size() > 1)
            fail("{}: net {} branches at node {}", where, net.name, node);
        const auto& [first, second, ohm] = resistors[next.front()];
        used.insert(next.front());
        total += ohm;
        node = first == node ? second : first;
    }
    if (used.size() != resistors.size() || node != end->name)
        fail("{}: the resistors of net {} do not run as one chain from {} to {}", where, net.name, driver->name,
             end->name);
    return total;
}

}  // namespace

SpefFile parse_spef(std::string_view text, std::string_view source_name)
{
    SpefFile file;
    file.source = std::string(source_name);
    std::istringstream stream{std::string(text)};

    Section section = Section::header;
    bool started = false;
    std::optional<SpefNet> net;
    std::vector<std::tuple<std::string, std::string, double>> resistors;
    std::set<std::string> names;

    int number = 0;
    for (std::string line; std::getline(stream, line);) {
        ++number;
        const std::string where = fmt::format("{}:{}", file.source, number);
        const auto comment = line.find("//");
        if (comment != std::string::npos)
            line.erase(comment);
        const std::vector<std::string> words = words_of(line);
        if (words.empty())
            continue;
        const std::string& key = words[0];
        const auto garbled = [&] { fail("{}: line not understood: {}", where, line); };
        const auto value_at = [&](std::size_t index) {
            const auto value = finite_number(words.at(index));
            if (!value)
                fail("{}: '{}' is not a number", where, words.at(index));
            return *value;
        };

        // HEADER
        if (!started) {
            if (key != "*SPEF")
                fail("{}: a SPEF begins with *SPEF", where);
            started = true;
            continue;
        }
        if (key == "*DESIGN" && words.size() == 2 && section == Section::header) {
            file.design = words[1];
            if (file.design.size() >= 2 && file.design.front() == '"' && file.design.back() == '"')
                file.design = file.design.substr(1, file.design.size() - 2);
            continue;
        }
        if (section == Section::header && (key == "*DATE" || key == "*VENDOR" || key == "*PROGRAM" ||
                                           key == "*VERSION" || key == "*DESIGN_FLOW" || key == "*DIVIDER" ||
                                           key == "*DELIMITER" || key == "*BUS_DELIMITER" || key == "*T_UNIT" ||
                                           key == "*L_UNIT")) {
            if (key == "*DIVIDER" && words != std::vector<std::string>{"*DIVIDER", "/"})
                fail("{}: only the divider / is read", where);
            if (key == "*DELIMITER" && words != std::vector<std::string>{"*DELIMITER", ":"})
                fail("{}: only the delimiter : is read", where);
            continue;
        }
        if (section == Section::header && (key == "*R_UNIT" || key == "*C_UNIT")) {
            if (words.size() != 3)
                garbled();
            const double factor = value_at(1);
            if (!(factor > 0))
                fail("{}: unit factor {} is not positive", where, words[1]);
            (key == "*R_UNIT" ? file.r_unit : file.c_unit) = {number, line};
            if (key == "*R_UNIT" && words[2] == "OHM")
                file.ohm_per_unit = factor;
            else if (key == "*R_UNIT" && words[2] == "KOHM")
                file.ohm_per_unit = factor * 1e3;
            else if (key == "*C_UNIT" && words[2] == "FF")
                file.ff_per_unit = factor;
            else if (key == "*C_UNIT" && words[2] == "PF")
                file.ff_per_unit = factor * 1e3;
            else
                fail("{}: unit {} of {} is not read", where, words[2], key);
            continue;
        }
        if (key == "*NAME_MAP")
            fail("{}: a name map is not read", where);

        // PORTS
        if (key == "*PORTS" && words.size() == 1 && section == Section::header) {
            section = Section::ports;
            continue;
        }
        if (section == Section::ports && key[0] != '*') {
            if (words.size() != 2 || (words[1] != "I" && words[1] != "O" && words[1] != "B"))
                garbled();
            file.ports.push_back(key);
            continue;
        }

        // NETS
        if (key == "*D_NET" && (section == Section::header || section == Section::ports ||
                                section == Section::between)) {
            if (words.size() != 3)
                garbled();
            if (file.ohm_per_unit == 0.0 || file.ff_per_unit == 0.0)
                fail("{}: the header gives no *R_UNIT or no *C_UNIT", where);
            if (!names.insert(words[1]).second)
                fail("{}: net {} is given twice", where, words[1]);
            net = SpefNet{words[1], number, value_at(2) * file.ff_per_unit, 0.0, 0.0, {}};
            resistors.clear();
            section = Section::between;
            continue;
        }
        if (!net || section == Section::header || section == Section::ports)
            garbled();
        if (key == "*CONN" && words.size() == 1 && section == Section::between && net->connections.empty()) {
            section = Section::conn;
        } else if (section == Section::conn && (key == "*I" || key == "*P")) {
            const bool port = key == "*P";
            const bool shape = port ? words.size() == 3 : (words.size() == 3 || (words.size() == 5 && words[3] == "*D"));
            if (!shape || words[2].size() != 1 || std::string("IOB").find(words[2][0]) == std::string::npos)
                garbled();
            if (port == (words[1].find(':') != std::string::npos))
                fail("{}: {} {} must name {}", where, key, words[1], port ? "a port" : "an instance pin");
            net->connections.push_back({words[1], port, words[2][0]});
        } else if (key == "*CAP" && words.size() == 1 && section == Section::conn) {
            section = Section::cap;
        } else if (section == Section::cap && key[0] != '*') {
            if (words.size() == 4)
                fail("{}: net {} holds a coupling capacitance, which a stage wire has none of", where, net->name);
            if (words.size() != 3)
                garbled();
            const double value = value_at(2);
            if (!(value >= 0))
                fail("{}: capacitance {} is negative", where, words[2]);
            net->cap_sum_ff += value * file.ff_per_unit;
        } else if (key == "*RES" && words.size() == 1 && section == Section::cap) {
            section = Section::res;
        } else if (section == Section::res && key[0] != '*') {
            if (words.size() != 4)
                garbled();
            const double value = value_at(3);
            if (!(value > 0))
                fail("{}: resistance {} is not positive", where, words[3]);
            resistors.emplace_back(words[1], words[2], value * file.ohm_per_unit);
        } else if (key == "*END" && words.size() == 1 && section == Section::res) {
            net->res_sum_ohm = chain_resistance(*net, resistors, fmt::format("{}:{}", file.source, net->line));
            file.nets.push_back(std::move(*net));
            net.reset();
            section = Section::between;
        } else {
            garbled();
        }
    }

    if (!started)
        fail("{} is empty", file.source);
    if (net)
        fail("{}:{}: net {} has no *END", file.source, net->line, net->name);
    if (file.nets.empty())
        fail("{} holds no *D_NET", file.source);
    return file;
}

}  // namespace wirco::readback
