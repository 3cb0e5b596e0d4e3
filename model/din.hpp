#pragma once
#include <array>
#include <cstdint>

#include "characterisation.hpp"

namespace edesel {

// {e1[3:0], e0[3:0], d1[3:0], d0[3:0]}, oldest period in bit 0 of each group. The edge
// samples of a period lie between its data samples and the next period's d0, so they go into
// the places of the period after, as the retiming rank delivers them.
class DinAssembler {
public:
    // decisions[p][slicer] of the four periods of one c2 cycle, oldest first
    uint16_t group(const std::array<std::array<int, 4>, 4>& decisions) {
        uint16_t din = 0;
        for (int p = 0; p < 4; ++p) {
            din |= (decisions[p][d0] & 1) << p;
            din |= (decisions[p][d1] & 1) << (4 + p);
            din |= previous_e0_ << (8 + p);
            din |= previous_e1_ << (12 + p);
            previous_e0_ = decisions[p][e0] & 1;
            previous_e1_ = decisions[p][e1] & 1;
        }
        return din;
    }

private:
    int previous_e0_ = 0, previous_e1_ = 0;
};

}  // namespace edesel
