#include <algorithm>
#include <cstdio>
#include <string>

#include <gtest/gtest.h>

#include "bench.hpp"

using namespace unit;

namespace {

// the code from a start on each side of the bit centre, with no jitter
void expect_first_move(int start, int direction) {
    LinkSettings settings;
    settings.centre_code = 4.4;
    Bench bench(settings);
    bench.start_at(start);
    const std::size_t first = bench.core.moves.size();
    const uint32_t early_before = bench.core.read(EARLY_VOTES);
    const uint32_t late_before = bench.core.read(LATE_VOTES);
    bench.core.words(40);
    const uint32_t early = bench.core.read(EARLY_VOTES) - early_before;
    const uint32_t late = bench.core.read(LATE_VOTES) - late_before;

    ASSERT_TRUE(bench.core.moves.size() > first) << "the loop moves the code";
    const int moved = bench.core.moves[first].code;
    EXPECT_TRUE(moved == ((start + direction) & 15))
        << "first move from " + std::to_string(start) + " goes to " + std::to_string(moved);
    EXPECT_TRUE(direction > 0 ? early > late : late > early)
        << "votes early " + std::to_string(early) + ", late " + std::to_string(late);
    EXPECT_TRUE(bench.core.code == 4 || bench.core.code == 5)
        << "settles beside the centre, at " + std::to_string(bench.core.code);
    EXPECT_TRUE(bench.core.rule_breaks == 0) << bench.core.first_break;
}

// a group of alternating data whose first `early` edges vote early and the others late
uint16_t voting_group(int early) {
    uint16_t din = 0xf0;
    for (int k = 0; k < 8; ++k) {
        const int earlier = k & 1, later = 1 - earlier;
        const int edge = k < early ? earlier : later;
        const int bit = (k % 2 == 0) ? 8 + k / 2 : 12 + (k - 1) / 2;
        din |= static_cast<uint16_t>(edge << bit);
    }
    return din;
}

// groups of a given vote sum at kp setting 3 after balanced groups; returns the code moves
long moves_for(int dead_band, int early, int groups) {
    Bench bench;
    bench.link.line = Line::constant;
    bench.start_at(6, static_cast<uint32_t>(3 | (dead_band << 8)));
    bench.core.source = [] { return voting_group(4); };
    bench.core.words(8);
    const std::size_t first = bench.core.moves.size();
    bench.core.source = [early] { return voting_group(early); };
    bench.core.cycles_for(groups);
    bench.core.source = [] { return voting_group(4); };
    bench.core.words(4);
    EXPECT_TRUE(bench.core.rule_breaks == 0) << bench.core.first_break;
    return static_cast<long>(bench.core.moves.size() - first);
}

}  // namespace

TEST(RxCore, dead_band_holds_sums_inside_it) {
    // at 1/8 code a group from half a code, five groups outside the dead band move the code once
    EXPECT_TRUE(moves_for(2, 5, 5) == 0) << "a sum of 2 inside a dead band of 2 moves nothing";
    EXPECT_TRUE(moves_for(2, 6, 5) == 1) << "a sum of 4 outside a dead band of 2 moves once";
    EXPECT_TRUE(moves_for(2, 2, 5) == 1) << "a sum of -4 outside a dead band of 2 moves once";
    EXPECT_TRUE(moves_for(0, 5, 5) == 1) << "a sum of 2 with no dead band moves once";
    EXPECT_TRUE(moves_for(8, 8, 64) == 0) << "a dead band of 8 stops the loop";
}

TEST(RxCore, early_clock_moves_the_code_up) {
    expect_first_move(1, +1);
    expect_first_move(2, +1);
    expect_first_move(3, +1);
}

TEST(RxCore, late_clock_moves_the_code_down) {
    expect_first_move(6, -1);
    expect_first_move(7, -1);
}

// groups with eight early votes after a quiet line; at kp setting 3 (1/8 code) the fourth
// group carries the accumulator from half a code to the next code
TEST(RxCore, loop_latency_within_eight_c2_cycles) {
    Bench bench;
    bench.link.line = Line::constant;
    bench.start_at(6, 3);
    bench.core.words(8);
    EXPECT_TRUE(bench.core.code == 6) << "a quiet line leaves the code";

    int sent = 0;
    uint64_t fourth = 0;
    bench.core.source = [&] {
        if (sent == 3) fourth = bench.core.cycles;
        return static_cast<uint16_t>(sent++ < 4 ? 0xf0f0 : 0x0000);
    };
    const std::size_t first = bench.core.moves.size();
    for (int i = 0; i < 32 && bench.core.moves.size() == first; ++i) bench.core.cycle();
    ASSERT_TRUE(bench.core.moves.size() == first + 1) << "one move";
    EXPECT_TRUE(bench.core.moves[first].code == 7) << "moved up";

    // cycles from the edge that captures the fourth group to the edge that moves sel_data
    const long latency = static_cast<long>(bench.core.moves[first].cycle - fourth);
    std::printf("loop_latency_c2 = %ld\n", latency);
    EXPECT_TRUE(latency <= 8) << "latency of " + std::to_string(latency) + " c2 cycles";
}

TEST(RxCore, locks_from_every_code) {
    long worst = 0;
    for (int start = 0; start < 16; ++start) {
        LinkSettings settings;
        settings.ppm = (start & 1) ? 300.0 : -300.0;
        settings.jitter_ps = 1.0;
        settings.ddj_ps = 8.0;
        settings.seed = 11 + start;
        Bench bench(settings);
        bench.start_at(start);
        const long words = bench.words_to_lock(312);
        EXPECT_TRUE(words >= 0) << "PRBS lock within 10^4 UI from code " + std::to_string(start);
        EXPECT_TRUE(bench.core.wait_state({READY}, 1000) == READY) << "ready from code " + std::to_string(start);
        worst = std::max(worst, words);
    }
    std::printf("lock_words_worst = %ld\n", worst);
}

TEST(RxCore, tracks_300_ppm_for_a_million_bits) {
    for (double ppm : {300.0, -300.0}) {
        LinkSettings settings;
        settings.ppm = ppm;
        settings.jitter_ps = 1.0;
        settings.ddj_ps = 8.0;
        settings.seed = 5;
        Bench bench(settings);
        EXPECT_TRUE(bench.calibrate_then_send() == ACQUISITION) << "calibrated";
        EXPECT_TRUE(bench.core.wait_state({READY}, 1000) == READY) << "ready";
        bench.core.write(PRBS_ERRORS, 0);

        const double worst = bench.worst_phase_error(31250);
        const uint32_t status = bench.core.read(STATUS);
        const uint32_t errors = bench.core.read(PRBS_ERRORS);
        const int frequency = static_cast<int16_t>(bench.core.read(PHASE) >> 16);
        std::printf("ppm %+.0f: worst sample %.3f UI from the centre, %u errors, frequency word %d\n", ppm, worst,
                    errors, frequency);
        EXPECT_TRUE((status & 7) == READY && bench.core.read(LOCK_LOSSES) == 0) << "stays ready";
        EXPECT_TRUE(errors == 0) << std::to_string(errors) + " PRBS errors";
        EXPECT_TRUE(worst < 0.3) << "sampling stays within 0.3 UI of the centre";
    }
}
