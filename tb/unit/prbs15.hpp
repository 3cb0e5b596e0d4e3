#pragma once
#include <cstdint>

namespace unit {

// x^15 + x^14 + 1: bit n = bit n-15 xor bit n-14
class Prbs15 {
public:
    int next() {
        const int bit = ((state_ >> 14) ^ (state_ >> 13)) & 1;
        state_ = static_cast<uint16_t>(((state_ << 1) | bit) & 0x7fff);
        return bit;
    }

private:
    uint16_t state_ = 0x7fff;
};

}  // namespace unit
