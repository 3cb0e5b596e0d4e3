#pragma once
#include <cstdint>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vrx_core.h"
#include "verilated.h"

namespace unit {

// register map
enum Address : uint8_t {
    CTRL = 0x00,
    BOOST = 0x01,
    LOOP = 0x02,
    TIMEOUT_CAL = 0x03,
    TIMEOUT_ACQ = 0x04,
    TIMEOUT_PRBS = 0x05,
    PHASE_MANUAL = 0x06,
    TRIM_MANUAL = 0x07,
    LOCK = 0x08,
    COS_MANUAL = 0x09,
    STATUS = 0x10,
    PHASE = 0x11,
    TRIMS = 0x12,
    PRBS_ERRORS = 0x13,
    EARLY_VOTES = 0x14,
    LATE_VOTES = 0x15,
    LOCK_LOSSES = 0x16,
    TIMEOUTS = 0x17,
    COS = 0x18,
};

enum Control : uint32_t {
    TRAIN = 1u << 0,
    RETRAIN = 1u << 1,
    AUTO_TRAIN = 1u << 2,
    MANUAL_PHASE = 1u << 3,
    MANUAL_TRIM = 1u << 4,
    PRBS15 = 1u << 5,
    LOL_ENABLE = 1u << 6,
};

enum State : int { RESET = 0, CALIBRATION = 1, ACQUISITION = 2, PRBS_CHECK = 3, READY = 4, ERROR = 7 };

inline int gray_to_binary(int gray) {
    int binary = gray;
    for (int shift = 1; shift < 4; shift <<= 1) binary ^= binary >> shift;
    return binary & 15;
}

inline int binary_to_gray(int binary) { return (binary ^ (binary >> 1)) & 15; }

// rx_core stepped one c2 cycle at a time, with the phase-code rules checked on every cycle
class Core {
public:
    Core() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vrx_core>(context_.get())) {
        top_->clk_2g = 0;
        top_->rst_n = 1;
        top_->din = 0;
        top_->psel = 0;
        top_->penable = 0;
        top_->pwrite = 0;
        top_->paddr = 0;
        top_->pwdata = 0;
        top_->eval();
    }

    Vrx_core& top() { return *top_; }

    // din for each rising c2 edge
    std::function<uint16_t()> source;

    uint64_t cycles = 0;
    int code = 0;
    long code_moves = 0;
    struct Move {
        uint64_t cycle;
        int code;
    };
    std::vector<Move> moves;
    long rule_breaks = 0;
    std::string first_break;

    void cycle() {
        top_->din = source ? source() : 0;
        top_->clk_2g = 1;
        top_->eval();
        observe();
        top_->clk_2g = 0;
        top_->eval();
        ++cycles;
    }

    void cycles_for(long count) {
        for (long i = 0; i < count; ++i) cycle();
    }

    // until the next rising edge of clk_word has passed
    void word() {
        for (int i = 0; i < 8; ++i) {
            const bool before = top_->clk_word;
            cycle();
            if (!before && top_->clk_word) return;
        }
        throw std::runtime_error("clk_word does not run");
    }

    void words(long count) {
        for (long i = 0; i < count; ++i) word();
    }

    void reset() {
        top_->rst_n = 0;
        cycles_for(8);
        top_->rst_n = 1;
        cycles_for(16);
        code = gray_to_binary(top_->sel_data);
    }

    // one APB transfer: setup word, access word
    void write(uint8_t address, uint32_t data) {
        top_->psel = 1;
        top_->penable = 0;
        top_->pwrite = 1;
        top_->paddr = address;
        top_->pwdata = data;
        word();
        top_->penable = 1;
        word();
        top_->psel = 0;
        top_->penable = 0;
        top_->pwrite = 0;
    }

    uint32_t read(uint8_t address) {
        top_->psel = 1;
        top_->penable = 0;
        top_->pwrite = 0;
        top_->paddr = address;
        word();
        top_->penable = 1;
        top_->eval();
        if (!top_->pready) throw std::runtime_error("no pready during the access phase");
        const uint32_t data = top_->prdata;
        word();
        top_->psel = 0;
        top_->penable = 0;
        return data;
    }

    int state() { return static_cast<int>(read(STATUS) & 7); }

    // reads STATUS until the state is one of those wanted or the word budget is spent
    int wait_state(std::initializer_list<int> wanted, long budget_words) {
        for (long spent = 0; spent < budget_words; spent += 2) {
            const int now = state();
            for (int w : wanted)
                if (now == w) return now;
        }
        return state();
    }

private:
    void observe() {
        const int data = gray_to_binary(top_->sel_data);
        const int edge = gray_to_binary(top_->sel_edge);
        if (edge != ((data + 4) & 15)) record("sel_edge " + std::to_string(edge) + " with sel_data " + std::to_string(data));
        if (data != code) {
            const int step = (data - code) & 15;
            const int flipped = __builtin_popcount(static_cast<unsigned>(top_->sel_data ^ binary_to_gray(code)));
            if ((step != 1 && step != 15) || flipped != 1)
                record("sel_data moved from " + std::to_string(code) + " to " + std::to_string(data) + " in one c2 cycle");
            ++code_moves;
            code = data;
            if (moves.size() < 100000) moves.push_back({cycles, data});
        }
    }

    void record(const std::string& what) {
        if (rule_breaks++ == 0) first_break = what + " at cycle " + std::to_string(cycles);
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrx_core> top_;
};

}  // namespace unit
