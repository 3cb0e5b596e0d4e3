#pragma once
#include <cstdint>
#include <string>
#include <vector>

#include "wrdata.hpp"

namespace edesel {

// one 16-bit group of din as the demuxes deliver it: bit k is din k, so d0[i] is bit i, d1[i]
// bit 4 + i, e0[i] bit 8 + i and e1[i] bit 12 + i
struct DinGroup {
    double time;
    uint16_t bits;

    int bit(int path, int i) const { return (bits >> (4 * path + i)) & 1; }
};

// din sampled where c2p rises through the threshold, from start on
inline std::vector<DinGroup> din_groups(const WaveTable& table, double threshold, double start, double delay = 0.0) {
    const std::vector<double>& clock = table.column("c2p");
    std::vector<const std::vector<double>*> din;
    for (int k = 0; k < 16; ++k) din.push_back(&table.column("din" + std::to_string(k)));

    const std::vector<double>& time = table.scale;
    std::vector<DinGroup> groups;
    for (const Crossing& crossing : level_crossings(time, clock, threshold)) {
        if (!crossing.rising || crossing.time < start) continue;
        const double instant = crossing.time + delay;
        if (instant < time.front() || instant > time.back()) continue;
        DinGroup group{crossing.time, 0};
        for (int k = 0; k < 16; ++k)
            if (value_at(time, *din[k], instant) > threshold) group.bits = static_cast<uint16_t>(group.bits | 1u << k);
        groups.push_back(group);
    }
    return groups;
}

}  // namespace edesel
