#include <string>

#include <gtest/gtest.h>

#include "bench.hpp"

using namespace unit;

namespace {

LinkSettings live_link() {
    LinkSettings settings;
    settings.ppm = 300.0;
    settings.jitter_ps = 1.0;
    settings.ddj_ps = 8.0;
    settings.threshold = {54.5, 72.5, 67.5, 59.5};
    return settings;
}

}  // namespace

TEST(RxCore, boost_takes_effect_only_at_a_training_start_from_reset) {
    Bench bench(live_link());
    EXPECT_TRUE(bench.core.top().boost == 6) << "boost after reset";
    EXPECT_TRUE(bench.calibrate_then_send() == ACQUISITION) << "calibrated";
    EXPECT_TRUE(bench.core.wait_state({READY}, 1000) == READY) << "ready";

    bench.core.write(BOOST, 3);
    bench.core.words(64);
    EXPECT_TRUE(bench.core.top().boost == 6) << "a write while ready leaves the boost";
    bench.core.write(CTRL, AUTO_TRAIN | LOL_ENABLE | RETRAIN);
    EXPECT_TRUE(bench.core.wait_state({READY}, 1000) == READY) << "ready after a retraining";
    EXPECT_TRUE(bench.core.top().boost == 6) << "a retraining leaves the boost";

    bench.core.write(CTRL, AUTO_TRAIN | LOL_ENABLE | TRAIN);
    bench.core.words(4);
    EXPECT_TRUE(bench.core.top().boost == 3) << "a training from reset takes the boost";
    EXPECT_TRUE((bench.core.read(STATUS) & 7) == CALIBRATION) << "and calibrates again";
}

TEST(RxCore, loss_of_lock_restarts_at_acquisition_with_the_trims_kept) {
    Bench bench(live_link());
    EXPECT_TRUE(bench.calibrate_then_send() == ACQUISITION) << "calibrated";
    EXPECT_TRUE(bench.core.wait_state({READY}, 1000) == READY) << "ready";
    const uint32_t trims = bench.core.read(TRIMS);
    EXPECT_TRUE(trims != 0) << "calibration moved the trims";

    // the far end stops toggling
    bench.link.line = Line::constant;
    const int state = bench.core.wait_state({ACQUISITION, CALIBRATION, RESET, ERROR}, 400);
    EXPECT_TRUE(state == ACQUISITION) << "loss of lock leads to acquisition, state " + std::to_string(state);
    EXPECT_TRUE(bench.core.read(LOCK_LOSSES) == 1) << "one loss of lock counted";
    EXPECT_TRUE(bench.core.read(TRIMS) == trims) << "trims kept";

    bench.link.line = Line::prbs7;
    EXPECT_TRUE(bench.core.wait_state({READY}, 1000) == READY) << "ready again";
    EXPECT_TRUE(bench.core.read(TRIMS) == trims) << "trims still kept";
}

TEST(RxCore, payload_after_ready_keeps_lock) {
    Bench bench(live_link());
    EXPECT_TRUE(bench.calibrate_then_send() == ACQUISITION) << "calibrated";
    EXPECT_TRUE(bench.core.wait_state({READY}, 1000) == READY) << "ready";
    bench.link.line = Line::random;
    bench.core.words(20000);
    EXPECT_TRUE((bench.core.read(STATUS) & 7) == READY) << "still ready with payload";
    EXPECT_TRUE(bench.core.read(LOCK_LOSSES) == 0) << "no loss of lock";
}

TEST(RxCore, retrain_command_keeps_the_trims) {
    Bench bench(live_link());
    EXPECT_TRUE(bench.calibrate_then_send() == ACQUISITION) << "calibrated";
    EXPECT_TRUE(bench.core.wait_state({READY}, 1000) == READY) << "ready";
    const uint32_t trims = bench.core.read(TRIMS);
    bench.core.write(CTRL, AUTO_TRAIN | LOL_ENABLE | RETRAIN);
    EXPECT_TRUE((bench.core.read(STATUS) & 7) == ACQUISITION) << "retraining starts at acquisition";
    EXPECT_TRUE(bench.core.read(TRIMS) == trims) << "trims kept";
    EXPECT_TRUE(bench.core.wait_state({READY}, 1000) == READY) << "ready again";
}

TEST(RxCore, trims_and_common_code_sit_at_64_after_reset) {
    Bench bench(live_link());
    EXPECT_TRUE(bench.core.top().cos == 64) << "cos after reset";
    EXPECT_TRUE(bench.core.top().trim_d0 == 64 && bench.core.top().trim_d1 == 64 && bench.core.top().trim_e0 == 64
                && bench.core.top().trim_e1 == 64)
        << "trim levels after reset";
    EXPECT_TRUE(bench.core.read(TRIM_MANUAL) == 0x40404040) << "TRIM_MANUAL reset";
    EXPECT_TRUE(bench.core.read(COS_MANUAL) == 64) << "COS_MANUAL reset";
}

TEST(RxCore, manual_trim_skips_calibration) {
    Bench bench(live_link());
    bench.core.write(TRIM_MANUAL, 0xea952b01);
    bench.core.write(COS_MANUAL, 0xffffff9c);
    EXPECT_TRUE(bench.core.read(TRIM_MANUAL) == 0x6a152b01) << "TRIM_MANUAL keeps 7 bits a slicer";
    EXPECT_TRUE(bench.core.read(COS_MANUAL) == 0x1c) << "COS_MANUAL keeps 7 bits";
    bench.core.write(CTRL, AUTO_TRAIN | LOL_ENABLE | MANUAL_TRIM | TRAIN);
    const uint32_t status = bench.core.read(STATUS);
    EXPECT_TRUE((status & 7) == ACQUISITION || (status & 7) == PRBS_CHECK) << "training goes to acquisition";
    EXPECT_TRUE(bench.core.read(TRIMS) == 0x6a152b01) << "trims from TRIM_MANUAL";
    EXPECT_TRUE(bench.core.read(COS) == 0x1c) << "common code from COS_MANUAL";
    EXPECT_TRUE(bench.core.top().trim_d0 == 0x01 && bench.core.top().trim_d1 == 0x2b
                && bench.core.top().trim_e0 == 0x15 && bench.core.top().trim_e1 == 0x6a)
        << "trim outputs from TRIM_MANUAL";
    EXPECT_TRUE(bench.core.top().cos == 0x1c) << "cos output from COS_MANUAL";
}
