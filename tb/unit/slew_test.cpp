#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "bench.hpp"

using namespace unit;

namespace {

// steps from one held code to another; every move must come one c2 cycle after the last
void move(Bench& bench, int from, int to) {
    Core& core = bench.core;
    core.write(CTRL, AUTO_TRAIN | LOL_ENABLE | MANUAL_PHASE);
    core.write(PHASE_MANUAL, static_cast<uint32_t>(from));
    core.words(8);
    EXPECT_TRUE(core.code == from) << "held at " + std::to_string(from);

    const int up = (to - from) & 15;
    const int steps = up <= 8 ? up : 16 - up;
    const int direction = up <= 8 ? 1 : -1;

    const std::size_t first = core.moves.size();
    core.write(PHASE_MANUAL, static_cast<uint32_t>(to));
    core.words(8);
    EXPECT_TRUE(core.code == to) << "reached " + std::to_string(to);

    const std::size_t count = core.moves.size() - first;
    EXPECT_TRUE(count == static_cast<std::size_t>(steps))
        << std::to_string(count) + " moves from " + std::to_string(from) + " to " + std::to_string(to) + ", want "
           + std::to_string(steps);
    int previous = from;
    for (std::size_t i = first; i < core.moves.size(); ++i) {
        const Core::Move& m = core.moves[i];
        EXPECT_TRUE(m.code == ((previous + direction) & 15))
            << "step from " + std::to_string(previous) + " to " + std::to_string(m.code);
        if (i > first)
            EXPECT_TRUE(m.cycle == core.moves[i - 1].cycle + 1)
                << "the code rested between " + std::to_string(previous) + " and " + std::to_string(m.code);
        previous = m.code;
    }
    EXPECT_TRUE(core.rule_breaks == 0) << core.first_break;
}

}  // namespace

TEST(RxCore, far_manual_write_moves_one_gray_step_a_cycle) {
    Bench bench;
    move(bench, 0, 8);
    move(bench, 8, 0);
    move(bench, 3, 12);
    move(bench, 12, 3);
    move(bench, 14, 2);
    move(bench, 2, 9);
}

TEST(RxCore, sel_edge_is_four_codes_after_sel_data) {
    Bench bench;
    for (int code = 0; code < 16; ++code) {
        bench.core.write(CTRL, AUTO_TRAIN | LOL_ENABLE | MANUAL_PHASE);
        bench.core.write(PHASE_MANUAL, static_cast<uint32_t>((code * 7) & 15));
        bench.core.words(6);
        const uint32_t phase = bench.core.read(PHASE);
        EXPECT_TRUE(((phase >> 4) & 15) == (((phase & 15) + 4) & 15)) << "PHASE reads sel_edge as sel_data + 4";
        EXPECT_TRUE(static_cast<int>(phase & 15) == bench.core.code) << "PHASE reads the code in force";
    }
    EXPECT_TRUE(bench.core.rule_breaks == 0) << bench.core.first_break;
}

TEST(RxCore, mode_change_slews_from_the_loop_code) {
    LinkSettings settings;
    settings.centre_code = 4.4;
    Bench bench(settings);
    bench.start_at(4);
    bench.core.words(200);
    const int locked = bench.core.code;
    bench.core.write(PHASE_MANUAL, static_cast<uint32_t>((locked + 8) & 15));
    bench.core.write(CTRL, AUTO_TRAIN | LOL_ENABLE | MANUAL_TRIM | MANUAL_PHASE);
    bench.core.words(8);
    EXPECT_TRUE(bench.core.code == ((locked + 8) & 15)) << "manual code reached from the loop";
    EXPECT_TRUE(bench.core.rule_breaks == 0) << bench.core.first_break;
}
