#pragma once
#include <cstddef>
#include <cstdint>
#include <vector>

namespace edesel {

// Fibonacci LFSR for x^7 + x^6 + 1; each call returns the next bit
class Prbs7 {
public:
    explicit Prbs7(uint8_t seed = 0x7f) : state_(seed & 0x7f) {
        if (state_ == 0) state_ = 0x7f;
    }

    int next() {
        int bit = ((state_ >> 6) ^ (state_ >> 5)) & 1;
        state_ = static_cast<uint8_t>(((state_ << 1) | bit) & 0x7f);
        return bit;
    }

    uint8_t state() const { return state_; }

private:
    uint8_t state_;
};

inline std::vector<int> prbs7_sequence(std::size_t count, uint8_t seed = 0x7f) {
    Prbs7 generator(seed);
    std::vector<int> bits(count);
    for (auto& b : bits) b = generator.next();
    return bits;
}

}  // namespace edesel
