#pragma once
#include <cstddef>
#include <cstdint>
#include <stdexcept>
#include <string>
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

// x^15 + x^14 + 1 in the same form, the new bit being state bit 14 xor bit 13
inline std::vector<int> prbs15_sequence(std::size_t count, uint16_t seed = 0x7fff) {
    uint32_t state = seed & 0x7fffu;
    if (state == 0) state = 0x7fff;
    std::vector<int> bits(count);
    for (auto& b : bits) {
        b = static_cast<int>(((state >> 14) ^ (state >> 13)) & 1u);
        state = ((state << 1) | static_cast<uint32_t>(b)) & 0x7fffu;
    }
    return bits;
}

// one whole period of PRBS-7 or PRBS-15 by its name
inline std::vector<int> prbs_period(const std::string& pattern, uint32_t seed) {
    if (pattern == "prbs7") return prbs7_sequence(127, static_cast<uint8_t>(seed));
    if (pattern == "prbs15") return prbs15_sequence(32767, static_cast<uint16_t>(seed));
    throw std::runtime_error("unknown pattern '" + pattern + "' (prbs7, prbs15)");
}

inline uint32_t prbs_default_seed(const std::string& pattern) { return pattern == "prbs15" ? 0x7fff : 0x7f; }

}  // namespace edesel
