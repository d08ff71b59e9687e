#pragma once

#include <string>
#include <string_view>
#include <vector>

namespace wirco::readback {

struct SpefConnection {
    std::string name;  // instance:pin or port
    bool port = false;
    char direction = 'I';  // I, O or B
};

struct SpefNet {
    std::string name;
    int line = 0;
    double declared_ff = 0.0;  // the *D_NET total
    double cap_sum_ff = 0.0;   // every *CAP to ground
    double res_sum_ohm = 0.0;  // every *RES, which form one chain from the driver
    std::vector<SpefConnection> connections;
};

// A header line, kept to be quoted
struct SpefLine {
    int number = 0;
    std::string text;
};

struct SpefFile {
    std::string source;
    std::string design;
    double ohm_per_unit = 0.0;  // *R_UNIT
    double ff_per_unit = 0.0;   // *C_UNIT
    SpefLine r_unit;
    SpefLine c_unit;
    std::vector<std::string> ports;
    std::vector<SpefNet> nets;
};

// Reads the part of IEEE 1481 that a cut oscillator needs: the header with its units, *PORTS, and *D_NET
// sections with *CONN, ground *CAP and *RES. Every other line fails with its number, as do a net whose
// resistors do not run as one chain from its driver to its other connection, and a coupling capacitance.
SpefFile parse_spef(std::string_view text, std::string_view source);

}  // namespace wirco::readback
