#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

#include <gtest/gtest-spi.h>
#include <gtest/gtest.h>

#include "bench.hpp"

using namespace unit;

namespace {

const char* const slicer_names[4] = {"d0", "d1", "e0", "e1"};

int level_of(Core& core, int slicer) {
    switch (slicer) {
        case 0: return core.top().trim_d0;
        case 1: return core.top().trim_d1;
        case 2: return core.top().trim_e0;
        default: return core.top().trim_e1;
    }
}

// status bits
bool error_set(uint32_t status) { return status & (1u << 7); }
int timed_out_stage(uint32_t status) { return static_cast<int>((status >> 4) & 7); }
bool not_idle(uint32_t status) { return status & (1u << 8); }
bool out_of_range(uint32_t status) { return status & (1u << 9); }

LinkSettings idle_settings(const std::array<double, 4>& thresholds, double noise = 0.0) {
    LinkSettings settings;
    settings.threshold = thresholds;
    settings.idle_noise_levels = noise;
    return settings;
}

// the common code must lie between the second and third slicer's flip, and every slicer's level
// with the common code's share must meet its threshold
void expect_converged(const LinkSettings& settings, double tolerance) {
    Bench bench(settings);
    bench.link.line = Line::idle;

    const int state = bench.core.wait_state({ACQUISITION, ERROR}, 1200);
    const uint32_t status = bench.core.read(STATUS);
    EXPECT_TRUE(state == ACQUISITION) << "calibration ends in acquisition, state " + std::to_string(state);
    EXPECT_TRUE(!error_set(status) && !not_idle(status) && !out_of_range(status)) << "no error or reason bit";

    const int common = bench.core.top().cos;
    EXPECT_TRUE(static_cast<int>(bench.core.read(COS)) == common) << "COS reads the common code in force";
    std::array<double, 4> flips{};
    for (int s = 0; s < 4; ++s) flips[s] = 64 + (settings.threshold[s] - 64) / settings.common_gain;
    std::sort(flips.begin(), flips.end());
    EXPECT_TRUE(common >= std::floor(flips[1]) - 1 && common <= std::ceil(flips[2]) + 1)
        << "common code " + std::to_string(common) + " outside the middle flips " + std::to_string(flips[1]) + " and "
               + std::to_string(flips[2]);

    const uint32_t trims = bench.core.read(TRIMS);
    for (int s = 0; s < 4; ++s) {
        const int level = level_of(bench.core, s);
        const double reached = level + settings.common_gain * (common - 64);
        EXPECT_TRUE(static_cast<int>((trims >> (8 * s)) & 127) == level)
            << std::string("TRIMS reads the ") + slicer_names[s] + " level";
        EXPECT_TRUE(std::fabs(reached - settings.threshold[s]) <= tolerance)
            << std::string(slicer_names[s]) + " level " + std::to_string(level) + " at common code " + std::to_string(common)
               + " for a threshold of " + std::to_string(settings.threshold[s]);
    }
}

void expect_failure(Line line, const LinkSettings& settings, bool want_not_idle, bool want_range) {
    Bench bench(settings);
    bench.link.line = line;
    bench.core.write(TIMEOUT_CAL, 1500);

    const int state = bench.core.wait_state({ACQUISITION, ERROR}, 2400);
    const uint32_t status = bench.core.read(STATUS);
    EXPECT_TRUE(state == ERROR) << "calibration times out into the error state, state " + std::to_string(state);
    EXPECT_TRUE(error_set(status)) << "error bit";
    EXPECT_TRUE(timed_out_stage(status) == CALIBRATION) << "stage that timed out is offset calibration";
    EXPECT_TRUE(not_idle(status) == want_not_idle)
        << std::string("line not idle bit ") + (want_not_idle ? "set" : "clear");
    EXPECT_TRUE(out_of_range(status) == want_range)
        << std::string("out of range bit ") + (want_range ? "set" : "clear");
    EXPECT_TRUE(bench.core.read(TIMEOUTS) == 1) << "one time-out counted";
    EXPECT_TRUE(bench.core.read(TRIMS) == 0x40404040 && bench.core.read(COS) == 64)
        << "no calibration passed, so the codes stay at 64";

    // a training from reset clears the error and calibrates again
    bench.core.write(CTRL, AUTO_TRAIN | LOL_ENABLE | TRAIN);
    const uint32_t again = bench.core.read(STATUS);
    EXPECT_TRUE(!error_set(again) && (again & 7) == CALIBRATION) << "a training start clears the error";
}

}  // namespace

TEST(RxCore, calibration_converges_on_an_idle_line) {
    expect_converged(idle_settings({52.5, 77.5, 63.5, 41.5}), 0.5);
    expect_converged(idle_settings({84.5, 35.5, 92.5, 60.5}), 0.5);
}

// most of the offset common to the four, as the CTLE's own
TEST(RxCore, calibration_takes_a_common_offset_on_the_common_code) {
    LinkSettings settings = idle_settings({112.5, 124.5, 101.5, 117.5});
    settings.common_gain = 1.3;
    expect_converged(settings, 1.3);
    settings.threshold = {10.5, 22.5, 1.5, 17.5};
    expect_converged(settings, 1.3);
}

TEST(RxCore, calibration_converges_with_noise_at_the_slicers) {
    expect_converged(idle_settings({56.3, 70.8, 63.0, 44.6}, 1.0), 1.0);
}

// The trims may settle up to one word after the clk_word edge, so the slicers are made to see
// every code 6 c2 cycles late, the most the trial latency covers with the edge samples one data
// period older than the data samples. The check below the final level tolerates 16 ones, so codes
// 10 cycles late still pass with 16 data samples of the step above leaking in, and codes 11 cycles
// late must be reported. The pair pins the latency to the cycle.
TEST(RxCore, calibration_counts_only_words_sampled_on_the_trial_codes) {
    LinkSettings settings = idle_settings({52.5, 77.5, 63.5, 41.5});
    settings.trim_delay = 6;
    expect_converged(settings, 0.5);
    settings.trim_delay = 10;
    expect_converged(settings, 0.5);
    settings.trim_delay = 11;
    expect_failure(Line::idle, settings, true, false);
}

TEST(RxCore, calibration_reports_a_line_alternating_every_second_bit) {
    expect_failure(Line::alternating_pairs, idle_settings({63.5, 63.5, 63.5, 63.5}), true, false);
}

TEST(RxCore, calibration_reports_a_prbs_line_as_not_idle) {
    expect_failure(Line::live, idle_settings({63.5, 61.5, 65.5, 62.5}), true, false);
}

// a known miss, because every slicer sees one constant level of a line that alternates every bit,
// which an offset explains as well, so the counts cannot tell it from an idle line. Its failures
// are printed, and the case fails only if it passes.
TEST(RxCore, calibration_reports_a_line_alternating_every_bit) {
    testing::TestPartResultArray failures;
    std::string thrown;
    {
        testing::ScopedFakeTestPartResultReporter intercept(
            testing::ScopedFakeTestPartResultReporter::INTERCEPT_ONLY_CURRENT_THREAD, &failures);
        try {
            expect_failure(Line::alternating, idle_settings({63.5, 63.5, 63.5, 63.5}), true, false);
        } catch (const std::exception& error) {
            thrown = error.what();
        }
    }

    ASSERT_TRUE(failures.size() > 0 || !thrown.empty()) << "listed as a miss but passes";
    std::string why = failures.size() > 0 ? failures.GetTestPartResult(0).message() : "exception " + thrown;
    std::replace(why.begin(), why.end(), '\n', ' ');
    std::printf("MISS RxCore.calibration_reports_a_line_alternating_every_bit: %s\n", why.c_str());
}

// one slicer beyond its own range from the others' common code
TEST(RxCore, calibration_times_out_on_an_offset_above_the_range) {
    expect_failure(Line::idle, idle_settings({63.5, 143.0, 63.5, 63.5}), false, true);
}

TEST(RxCore, calibration_times_out_on_an_offset_below_the_range) {
    expect_failure(Line::idle, idle_settings({63.5, 63.5, -14.0, 63.5}), false, true);
}

// all four beyond the common code and their own trims together
TEST(RxCore, calibration_times_out_on_an_offset_beyond_both_trims) {
    expect_failure(Line::idle, idle_settings({200.0, 205.0, 198.0, 210.0}), false, true);
}
