#pragma once

namespace edesel {

// the 4-bit Gray code of the phase selects
inline int binary_to_gray(int binary) { return (binary ^ (binary >> 1)) & 15; }

inline int gray_to_binary(int gray) {
    int binary = gray & 15;
    for (int shift = 1; shift < 4; shift <<= 1) binary ^= binary >> shift;
    return binary & 15;
}

}  // namespace edesel
