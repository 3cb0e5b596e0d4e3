#pragma once
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

#include <verilated.h>

#include "Vphase_detector.h"

namespace edesel {

struct Votes {
    long early = 0;
    long late = 0;
    long groups = 0;
};

// Runs rtl/phase_detector.sv on groups of din, one a c2 cycle, and sums its word totals.
// The first group only primes the detector's last data bits, because its first two edge bits
// belong to data older than the record, and its votes fall in a word that is not read. The
// rest are counted in whole words of four groups, and a partial last word is left out.
inline Votes detector_votes(const std::vector<uint16_t>& groups) {
    const long words = (static_cast<long>(groups.size()) - 1) / 4;
    if (words < 1)
        throw std::runtime_error("the detector needs at least five groups, got " + std::to_string(groups.size()));

    VerilatedContext context;
    Vphase_detector detector(&context);
    detector.clk_2g = 0;
    detector.clk_word = 0;
    detector.word_load = 0;
    detector.group = 0;
    detector.rst_2g_n = 0;
    detector.rst_word_n = 0;
    detector.eval();
    detector.rst_2g_n = 1;
    detector.rst_word_n = 1;
    detector.eval();

    // Group f is presented before c2 edge f and its votes reach the word total loaded at the
    // next edge 4m + 2 at least two edges later. clk_word rises after edges 4m + 1, as in
    // clock_reset, so the total read after edge 4m + 9 holds groups 4m + 1 to 4m + 4.
    Votes votes;
    const long last_edge = 4 * words + 5;
    for (long edge = 0; edge <= last_edge; ++edge) {
        detector.group = edge < static_cast<long>(groups.size()) ? groups[static_cast<std::size_t>(edge)] : 0;
        detector.word_load = edge % 4 == 2;
        detector.clk_2g = 1;
        detector.eval();
        detector.clk_2g = 0;
        detector.eval();
        if (edge % 4 == 1) {
            detector.clk_word = 1;
            detector.eval();
            if (edge >= 9) {
                votes.early += detector.word_early;
                votes.late += detector.word_late;
                votes.groups += 4;
            }
        } else if (edge % 4 == 3) {
            detector.clk_word = 0;
            detector.eval();
        }
    }
    detector.final();
    return votes;
}

}  // namespace edesel
