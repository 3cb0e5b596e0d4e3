#pragma once
#include <cstdio>

#include "core.hpp"
#include "link.hpp"

namespace unit {

// rx_core with an ideal link around it
struct Bench {
    explicit Bench(LinkSettings settings = {}) : link(core, settings) {
        core.source = [this] { return link.next(); };
        core.reset();
    }

    Core core;
    IdealLink link;

    // trims from TRIM_MANUAL and the data code held at start, then the loop released
    void start_at(int code, uint32_t loop = 0xffffffff) {
        core.write(PHASE_MANUAL, static_cast<uint32_t>(code));
        if (loop != 0xffffffff) core.write(LOOP, loop);
        core.write(CTRL, AUTO_TRAIN | LOL_ENABLE | MANUAL_PHASE | MANUAL_TRIM | TRAIN);
        for (int i = 0; i < 16 && core.code != code; ++i) core.word();
        if (core.code != code) throw std::runtime_error("the held code does not reach " + std::to_string(code));
        core.write(CTRL, AUTO_TRAIN | LOL_ENABLE | MANUAL_TRIM);
    }

    // calibration on an idle line after reset, then PRBS-7 from the far end
    int calibrate_then_send(long budget = 4000) {
        link.line = Line::idle;
        const int state = core.wait_state({ACQUISITION, ERROR}, budget);
        link.line = Line::prbs7;
        return state;
    }

    // words until STATUS shows the PRBS checker locked, or -1
    long words_to_lock(long budget) {
        for (long spent = 0; spent < budget; spent += 2)
            if (core.read(STATUS) & (1u << 10)) return spent;
        return -1;
    }

    // largest distance of the data samples from the bit centre over the given words, in UI
    double worst_phase_error(long count) {
        double worst = 0.0;
        for (long i = 0; i < count; ++i) {
            core.word();
            for (long k = link.periods() - 16; k < link.periods(); ++k)
                worst = std::max(worst, std::fabs(link.phase_error_ui(k)));
        }
        return worst;
    }
};

}  // namespace unit
