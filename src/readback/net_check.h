#pragma once

#include <string>
#include <vector>

namespace wirco::readback {

struct WrittenNet {
    std::string design;
    std::string net;
    double ohm = 0.0;          // every *RES of the net
    double ff = 0.0;           // OpenSTA's wire capacitance
    double declared_ff = 0.0;  // the *D_NET total
    double cap_sum_ff = 0.0;   // every *CAP of the net
};

struct ExpectedNet {
    std::string design;
    std::string net;
    double ohm = 0.0;  // length x the per-um value at the wire's width x R_si
    double ff = 0.0;   // the same with C_si
};

struct NetComparison {
    std::string design;      // worst net
    std::string net;
    std::string quantity;    // R, C, or total for the *D_NET total against its *CAP
    double relative_error;
    bool passed;             // relative_error <= limit
};

// Every net must appear exactly once on both sides. The first net in written order wins a tie.
NetComparison compare_nets(const std::vector<WrittenNet>& written, const std::vector<ExpectedNet>& expected,
                           double limit);

}  // namespace wirco::readback
