#include <cmath>
#include <fstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "agreement.hpp"
#include "scratch.hpp"

namespace {

// a trapezoid pulse with 10 ps edges gives crossings 5 ps into each bit, so the eye is 200 mV
// tall and open from 5 to 67.5 ps. At data code 2, d0 samples at d0_phase and d1 at d1_phase.
edesel::Characterisation trapezoid(double d0_phase, double d1_phase, double scale = 1.0) {
    edesel::Characterisation c;
    c.pulse.corner = c.slicers.corner = c.clocks.corner = c.common.corner = "tt_0p70v_25c";
    c.pulse.ui_ps = 62.5;
    c.pulse.idle_mv = 7.0;
    c.pulse.launch_ps = 0;
    c.pulse.amplitude_mv = 400;
    c.pulse.t_ps = {0, 10, 62.5, 72.5};
    c.pulse.p_mv = {0, 100 * scale, 100 * scale, 0};
    for (int s = 0; s < 4; ++s) c.slicers.points[s] = {{0, 7.0 + 150}, {64, 7.0}, {127, 7.0 - 150.0 * 63 / 64}};
    // 2.5 mV a code through code 64
    c.common.idle_mv = {{0, 7.0 - 160}, {127, 7.0 + 157.5}};
    c.clocks.period_ps = 125;
    c.clocks.aperture_ps = {3.5, 4.5, 3.5, 4.5};
    for (int code = 0; code < 16; ++code)
        for (int output = 0; output < 4; ++output) c.clocks.edge_ps[output][code] = std::fmod(11 * code + 3 * output, 125);
    c.clocks.edge_ps[edesel::data_p][2] = d0_phase - 3.5;
    c.clocks.edge_ps[edesel::data_n][2] = 62.5 + d1_phase - 4.5;
    return c;
}

const std::array<int, 4> centred_trims{64, 64, 64, 64};

}  // namespace

TEST(ModelAgreement, known_eye) {
    const edesel::Agreement a = edesel::agreement(trapezoid(20, 50), {}, 2500, 11500, 2, centred_trims, 64);
    EXPECT_NEAR(a.eye.height_mv, 200, 0.5) << "height";
    EXPECT_NEAR(a.eye.width_ui, 1.0, 0.01) << "width";
    EXPECT_NEAR(a.eye.left_ps, 5, 0.3) << "left side";
    EXPECT_NEAR(a.eye.right_ps, 67.5, 0.3) << "right side";
    EXPECT_NEAR(a.eye.mid_v * 1e3, 7, 0.1) << "mid level at the idle level";
}

TEST(ModelAgreement, doubled_pulse_doubles_eye) {
    const edesel::Agreement single = edesel::agreement(trapezoid(20, 50), {}, 2500, 11500, 2, centred_trims, 64);
    const edesel::Agreement doubled = edesel::agreement(trapezoid(20, 50, 2.0), {}, 2500, 11500, 2, centred_trims, 64);
    EXPECT_NEAR(doubled.eye.height_mv, 2 * single.eye.height_mv, 1.0) << "height doubles";
    EXPECT_NEAR(doubled.eye.width_ui, single.eye.width_ui, 0.01) << "width stays";
}

// With a flat post-cursor of half the main cursor, the inner levels are the main cursor less the
// post-cursor, taken through the compression in the linear domain. At S = 200 mV that is
// 200 tanh(atanh(0.5) - atanh(0.25)) = 57.1 mV a side against 50 mV linear.
TEST(ModelAgreement, compression_opens_the_inner_levels) {
    auto height = [](double saturation_mv) {
        edesel::Characterisation c = trapezoid(30, 30);
        c.pulse.t_ps = {0, 10, 62.5, 72.5, 125, 135};
        c.pulse.p_mv = {0, 100, 100, 50, 50, 0};
        c.pulse.saturation_mv = saturation_mv;
        return edesel::agreement(c, {}, 2500, 11500, 2, centred_trims, 64).eye.height_mv;
    };
    EXPECT_NEAR(height(INFINITY), 100, 0.5) << "linear";
    EXPECT_NEAR(height(200), 2 * 200 * std::tanh(std::atanh(0.5) - std::atanh(0.25)), 0.5) << "S = 200 mV";
    EXPECT_NEAR(height(400), 2 * 400 * std::tanh(std::atanh(0.25) - std::atanh(0.125)), 0.5) << "S = 400 mV";
}

TEST(ModelAgreement, sampling_margin_both_orders) {
    // d0 early in the eye, d1 late: d0 is 15 ps from the left side, d1 17.5 ps from the right
    const edesel::Agreement a = edesel::agreement(trapezoid(20, 50), {}, 2500, 11500, 2, centred_trims, 64);
    EXPECT_NEAR(a.margin_ps[0], 15, 0.3) << "d0 margin to the left side";
    EXPECT_NEAR(a.margin_ps[1], 17.5, 0.3) << "d1 margin to the right side";
    EXPECT_TRUE(a.worse() == 0) << "d0 is the worse";

    const edesel::Agreement b = edesel::agreement(trapezoid(50, 20), {}, 2500, 11500, 2, centred_trims, 64);
    EXPECT_NEAR(b.margin_ps[0], 17.5, 0.3) << "d0 margin to the right side";
    EXPECT_NEAR(b.margin_ps[1], 15, 0.3) << "d1 margin to the left side";
    EXPECT_TRUE(b.worse() == 1) << "d1 is the worse";

    // the window starting a third of a bit later moves no instant within the eye
    const edesel::Agreement c = edesel::agreement(trapezoid(20, 50), {}, 2520.8, 11500, 2, centred_trims, 64);
    EXPECT_NEAR(c.margin_ps[0], 15, 0.3) << "d0 margin with another window start";
}

// the open interval is a whole bit wide, so an instant 3 ps before the crossing at 5 ps lies
// 3 ps inside the interval of the bit before
TEST(ModelAgreement, sampling_across_the_bit_boundary) {
    const edesel::Agreement a = edesel::agreement(trapezoid(2, 36), {}, 2500, 11500, 2, centred_trims, 64);
    EXPECT_NEAR(a.margin_ps[0], 3, 0.3) << "d0 3 ps from the crossing";
    EXPECT_TRUE(a.worse() == 0) << "d0 is the worse";
}

TEST(ModelAgreement, decisions_against_the_bits) {
    const edesel::Agreement a = edesel::agreement(trapezoid(30, 30), {}, 2500, 11500, 2, centred_trims, 64);
    EXPECT_TRUE(a.bits > 140) << "both slicers over the window, got " + std::to_string(a.bits);
    EXPECT_TRUE(a.errors == 0) << "no error at centred trims, got " + std::to_string(a.errors);

    // a threshold above the upper rail reads every 1 as a 0
    const edesel::Agreement high =
        edesel::agreement(trapezoid(30, 30), {}, 2500, 11500, 2, {0, 64, 64, 64}, 64);
    EXPECT_TRUE(high.errors > 30 && high.errors < 50) << "half of d0's bits wrong, got " + std::to_string(high.errors);
}

// 48 codes of 2.5 mV move v(t) by 120 mV, past the 100 mV half eye, so one of the two data
// values is read wrong at both slicers; the eye itself does not move with an offset
TEST(ModelAgreement, common_code_moves_the_waveform) {
    const edesel::Agreement centred = edesel::agreement(trapezoid(30, 30), {}, 2500, 11500, 2, centred_trims, 64);
    const edesel::Agreement raised = edesel::agreement(trapezoid(30, 30), {}, 2500, 11500, 2, centred_trims, 112);
    const edesel::Agreement lowered = edesel::agreement(trapezoid(30, 30), {}, 2500, 11500, 2, centred_trims, 16);
    EXPECT_TRUE(centred.errors == 0) << "no error at code 64, got " + std::to_string(centred.errors);
    EXPECT_TRUE(raised.errors > 60 && raised.errors < 100) << "every 0 read as 1, got " + std::to_string(raised.errors);
    EXPECT_TRUE(lowered.errors > 60 && lowered.errors < 100) << "every 1 read as 0, got " + std::to_string(lowered.errors);
    EXPECT_NEAR(raised.eye.height_mv, centred.eye.height_mv, 0.01) << "eye height with the offset";

    // 20 codes (50 mV) stay inside the eye, and the raised waveform is 50 mV above the centred one
    edesel::Waveform moved, still;
    edesel::agreement(trapezoid(30, 30), {}, 2500, 11500, 2, centred_trims, 84, &moved);
    edesel::agreement(trapezoid(30, 30), {}, 2500, 11500, 2, centred_trims, 64, &still);
    ASSERT_TRUE(moved.value_mv.size() == still.value_mv.size() && !still.value_mv.empty()) << "same window";
    EXPECT_NEAR(moved.value_mv[100] - still.value_mv[100], 50, 1e-9) << "v(t) raised by the common code";

    EXPECT_THROW(edesel::agreement(trapezoid(30, 30), {}, 2500, 11500, 2, centred_trims, 128), std::runtime_error)
        << "common code 128";
}

TEST(ModelAgreement, lane_sequence) {
    edesel::LaneSequence sequence;
    const std::vector<int> symbols = sequence.symbols();
    const std::vector<int> bits = edesel::prbs7_sequence(127);
    ASSERT_TRUE(symbols.size() == 192) << "32 idle and 160 bits";
    for (int k = 0; k < 160; ++k)
        EXPECT_TRUE(symbols[32 + k] == (bits[k % 127] ? 1 : -1)) << "bit " + std::to_string(k);
    for (int k = 0; k < 32; ++k)
        EXPECT_TRUE(symbols[k] == (bits[95 + k] ? 1 : -1)) << "idle stretch " + std::to_string(k);

    // the lane's own generator writes the same compared bits
    scratch::Directory folder;
    const scratch::Run run = scratch::run_tool("prbs_pwl", "--bits 160 --output " + folder.file("far.inc") +
                                                               " --bit-file " + folder.file("bits.txt"));
    EXPECT_TRUE(run.status == 0) << "prbs_pwl ran: " + run.output;
    std::ifstream file(folder.file("bits.txt"));
    std::string written;
    file >> written;
    ASSERT_TRUE(written.size() == 160) << "160 bits written";
    for (int k = 0; k < 160; ++k)
        EXPECT_TRUE((written[k] == '1') == (symbols[32 + k] > 0)) << "prbs_pwl bit " + std::to_string(k);
}

TEST(ModelAgreement, prbs15_lane_sequence) {
    edesel::LaneSequence sequence;
    sequence.pattern = "prbs15";
    sequence.bits = 300;
    const std::vector<int> symbols = sequence.symbols();
    const std::vector<int> period = edesel::prbs15_sequence(32767);
    ASSERT_TRUE(symbols.size() == 332) << "32 idle and 300 bits";
    for (int k = 0; k < 300; ++k)
        EXPECT_TRUE(symbols[32 + k] == (period[k] ? 1 : -1)) << "bit " + std::to_string(k);
    for (int k = 0; k < 32; ++k)
        EXPECT_TRUE(symbols[k] == (period[32767 - 32 + k] ? 1 : -1)) << "idle stretch " + std::to_string(k);

    scratch::Directory folder;
    const scratch::Run run = scratch::run_tool(
        "prbs_pwl", "--pattern prbs15 --bits 300 --output " + folder.file("far.inc") + " --bit-file " + folder.file("bits.txt"));
    EXPECT_TRUE(run.status == 0) << "prbs_pwl ran: " + run.output;
    std::ifstream file(folder.file("bits.txt"));
    std::string written;
    file >> written;
    ASSERT_TRUE(written.size() == 300) << "300 bits written";
    for (int k = 0; k < 300; ++k)
        EXPECT_TRUE((written[k] == '1') == (symbols[32 + k] > 0)) << "prbs_pwl bit " + std::to_string(k);

    sequence.pattern = "random";
    EXPECT_THROW(sequence.symbols(), std::runtime_error) << "a pattern the lane has no far end for";
}

// With 15 ps rms jitter, d0 at 15 ps after the crossing before it and 47.5 ps before the one
// after it reads the previous bit with probability Q(1) where that bit differs, and the next bit
// with Q(3.17) where that one differs; d1 at 33 and 29.5 ps likewise. Over 8000 bits the expected
// count is about 390, so a factor of 2 in the jitter or a distance taken from the wrong side fails.
TEST(ModelAgreement, jitter_errors_known_rate) {
    edesel::LaneSequence sequence;
    sequence.bits = 8100;
    const std::vector<int> symbols = sequence.symbols();
    auto tail = [](double distance) { return 0.5 * std::erfc(distance / 15.0 / std::sqrt(2.0)); };
    double want = 0;
    for (long n = 40; n < 32 + 8000; ++n) {
        const double phase = n % 2 == 0 ? 20 : 38;
        if (symbols[n - 1] != symbols[n]) want += tail(phase - 5);
        if (symbols[n + 1] != symbols[n]) want += tail(67.5 - phase);
    }

    const double stop = (32 + 8000) * 62.5 - 1;
    const edesel::Agreement a =
        edesel::agreement(trapezoid(20, 38), sequence, 2500, stop, 2, centred_trims, 64, nullptr, 15, 1);
    EXPECT_TRUE(a.bits == 7992) << "decisions, got " + std::to_string(a.bits);
    EXPECT_NEAR(a.errors, want, 0.1 * want) << "errors, expected " + std::to_string(want);
    const edesel::Agreement still = edesel::agreement(trapezoid(20, 38), sequence, 2500, stop, 2, centred_trims, 64);
    EXPECT_TRUE(still.errors == 0) << "no errors without jitter, got " + std::to_string(still.errors);
    EXPECT_NEAR(still.eye.height_mv, a.eye.height_mv, 1e-9) << "the eye does not see the jitter";

    EXPECT_THROW(edesel::agreement(trapezoid(20, 38), sequence, 2500, stop, 2, centred_trims, 64, nullptr, -1, 1),
                 std::runtime_error)
        << "negative jitter";
}

TEST(ModelAgreement, closed_or_bad_window_fails) {
    EXPECT_THROW(edesel::agreement(trapezoid(20, 50), {}, 2500, 2400, 2, centred_trims, 64), std::runtime_error)
        << "a window that ends before it starts";

    EXPECT_THROW(edesel::agreement(trapezoid(20, 50), {}, 2500, 11500, 16, centred_trims, 64), std::runtime_error)
        << "code 16";
}
