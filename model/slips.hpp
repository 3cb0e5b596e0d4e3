#pragma once
#include <cmath>

namespace edesel {

// Alignment of recovered data samples with the sent bits. A sample at position x (in bits of
// the sent stream, from its sampling instant) with its own count k has the offset x - k. The
// alignment is the whole offset, and a slip is a change of it by one bit. The change is taken
// only when the offset lies more than 0.75 bit from the alignment, so that a sample which
// dithers at the crossing counts one slip and not many.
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
