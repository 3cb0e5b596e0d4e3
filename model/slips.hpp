#pragma once
#include <cmath>

namespace edesel {

// a sample at position x of the sent stream (in bits) with its own count k has the offset
// x - k, and a slip moves the whole offset by one bit. The move is taken only past 0.75 bit,
// so a sample that dithers at the crossing counts one slip and not many.
class Alignment {
public:
    int add(double position, long index) {
        const double offset = position - static_cast<double>(index);
        if (!started_) {
            reference_ = std::round(offset);
            started_ = true;
            return 0;
        }
        int slips = 0;
        while (offset - reference_ > 0.75) {
            reference_ += 1;
            ++slips;
        }
        while (offset - reference_ < -0.75) {
            reference_ -= 1;
            ++slips;
        }
        return slips;
    }

    void restart() { started_ = false; }
    bool started() const { return started_; }
    double reference() const { return reference_; }

private:
    bool started_ = false;
    double reference_ = 0;
};

}  // namespace edesel
