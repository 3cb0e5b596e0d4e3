#include <array>
#include <string>

#include <gtest/gtest.h>

#include "din.hpp"

namespace {

using Decisions = std::array<std::array<int, 4>, 4>;

Decisions one(int period, int slicer) {
    Decisions decisions{};
    decisions[period][slicer] = 1;
    return decisions;
}

}  // namespace

TEST(ModelDin, data_bits_in_their_own_period) {
    for (int p = 0; p < 4; ++p) {
        edesel::DinAssembler assembler;
        EXPECT_TRUE(assembler.group(one(p, edesel::d0)) == 1u << p) << "d0 of period " + std::to_string(p);
        edesel::DinAssembler other;
        EXPECT_TRUE(other.group(one(p, edesel::d1)) == 1u << (4 + p)) << "d1 of period " + std::to_string(p);
    }
}

TEST(ModelDin, edge_bits_one_period_later) {
    // e0 of period p lies between d0[p] and d1[p], so it is e0[p + 1] of din
    for (int p = 0; p < 3; ++p) {
        edesel::DinAssembler assembler;
        EXPECT_TRUE(assembler.group(one(p, edesel::e0)) == 1u << (8 + p + 1)) << "e0 of period " + std::to_string(p);
        edesel::DinAssembler other;
        EXPECT_TRUE(other.group(one(p, edesel::e1)) == 1u << (12 + p + 1)) << "e1 of period " + std::to_string(p);
    }
}

TEST(ModelDin, last_edge_bits_open_the_next_group) {
    edesel::DinAssembler assembler;
    Decisions decisions = one(3, edesel::e0);
    decisions[3][edesel::e1] = 1;
    EXPECT_TRUE(assembler.group(decisions) == 0) << "nothing in this group";
    EXPECT_TRUE(assembler.group(Decisions{}) == ((1u << 8) | (1u << 12))) << "e0[0] and e1[0] of the next group";
}

TEST(ModelDin, whole_group) {
    edesel::DinAssembler assembler;
    Decisions decisions{};
    // d0 1010 d1 0110 e0 1100 e1 0011, oldest period first
    const int bits[4][4] = {{1, 0, 1, 0}, {0, 1, 1, 0}, {1, 1, 0, 0}, {0, 0, 1, 1}};
    for (int s = 0; s < 4; ++s)
        for (int p = 0; p < 4; ++p) decisions[p][s] = bits[s][p];
    // e0 and e1 of periods 0 to 2 move up one place, and the slot of period 0 holds the group before
    EXPECT_TRUE(assembler.group(decisions) == ((0b1000u << 12) | (0b0110u << 8) | 0x65)) << "first group";
    EXPECT_TRUE(assembler.group(decisions) == ((0b1001u << 12) | (0b0110u << 8) | 0x65)) << "second group";
}
