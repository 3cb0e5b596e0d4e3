#include <cmath>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "line.hpp"
#include "prbs.hpp"
#include "slips.hpp"

namespace {

// an asymmetric pulse with a negative post-cursor, its corners on the model's grid of 256
// points a unit interval, so linear interpolation on that grid is exact
edesel::PulseResponse test_pulse(double scale = 1.0) {
    edesel::PulseResponse pulse;
    pulse.corner = "tt_0p70v_25c";
    pulse.ui_ps = 62.5;
    pulse.idle_mv = 4.0;
    pulse.launch_ps = 300.0;
    pulse.amplitude_mv = 400;
    const double steps[] = {0, 6, 10, 12, 14, 17, 19, 22, 26, 33, 41};
    const double values[] = {0, 0, 30, 90, 120, 95, 40, -12, -20, -3, 0};
    for (int i = 0; i < 11; ++i) {
        pulse.t_ps.push_back(steps[i] * 7.8125);
        pulse.p_mv.push_back(values[i] * scale);
    }
    return pulse;
}

// a far end that sends one symbol, at bit n, and idles otherwise
void single_symbol(edesel::FarEnd& far_end, long n) {
    far_end.set_pattern(edesel::Pattern::idle);
    far_end.symbol(n - 1);
    far_end.set_pattern(edesel::Pattern::prbs7);  // the first PRBS-7 bit from 0x7f is a 0
    far_end.symbol(n);
    far_end.set_pattern(edesel::Pattern::idle);
}

}  // namespace

TEST(ModelLine, single_symbol_reproduces_pulse) {
    const edesel::PulseResponse pulse = test_pulse();
    edesel::FarEnd far_end;
    single_symbol(far_end, 0);
    edesel::Line line(pulse, far_end);
    for (std::size_t i = 0; i < pulse.t_ps.size(); ++i)
        EXPECT_NEAR(line.value_mv(pulse.launch_ps + pulse.t_ps[i]), pulse.idle_mv - pulse.p_mv[i], 1e-3)
            << "v at t = " + std::to_string(pulse.t_ps[i]);
    // between rows, linear in the record
    EXPECT_NEAR(line.value_mv(pulse.launch_ps + 11 * 7.8125), pulse.idle_mv - 60, 1e-3) << "between rows";
    EXPECT_NEAR(line.value_mv(pulse.launch_ps - 10), pulse.idle_mv, 1e-12) << "before the launch";
    EXPECT_NEAR(line.value_mv(pulse.launch_ps + 400), pulse.idle_mv, 1e-12) << "after the span";
    EXPECT_NEAR(line.pulse().cursor(), 14 * 7.8125, 1e-12) << "main cursor";
}

TEST(ModelLine, symbols_add_at_their_bit_times) {
    const edesel::PulseResponse pulse = test_pulse();
    edesel::FarEnd far_end;
    far_end.set_pattern(edesel::Pattern::prbs7);
    edesel::Line line(pulse, far_end);
    const std::vector<int> bits = edesel::prbs7_sequence(40);
    const double t = pulse.launch_ps + 20 * 62.5 + 17.0;
    double want = pulse.idle_mv;
    for (int n = 0; n < 40; ++n) {
        const double x = t - pulse.launch_ps - n * 62.5;
        want += (bits[n] ? 1 : -1) * edesel::value_at(pulse.t_ps, pulse.p_mv, x) * (x >= 0 && x <= pulse.t_ps.back());
    }
    EXPECT_NEAR(line.value_mv(t), want, 2e-3) << "sum of shifted pulses";
}

TEST(ModelLine, frequency_offset_moves_bit_timing) {
    const edesel::PulseResponse pulse = test_pulse();
    edesel::FarEnd far_end;
    single_symbol(far_end, 1000);
    edesel::Line line(pulse, far_end);
    line.set_frequency_offset(300e-6);
    // bit 1000 begins 1000 x 62.5 ps x 300 ppm = 18.75 ps late; the pulse is read between its
    // corners, where the grid interpolates it exactly whatever the shift
    const double begin = pulse.launch_ps + 1000 * 62.5 + 18.75;
    for (double t : {86.0, 101.5, 140.0, 190.0})
        EXPECT_NEAR(line.value_mv(begin + t), pulse.idle_mv - edesel::value_at(pulse.t_ps, pulse.p_mv, t), 1e-3)
            << "shifted pulse at " + std::to_string(t);
    EXPECT_NEAR(line.bit_position(begin + 14 * 7.8125), 1000, 1e-9) << "the cursor of bit 1000";
    line.set_frequency_offset(-300e-6);
    EXPECT_NEAR(line.bit_position(begin + 14 * 7.8125 - 37.5), 1000, 1e-9) << "the cursor of bit 1000 at -300 ppm";
}

TEST(ModelLine, sinusoidal_jitter_moves_bits) {
    const edesel::PulseResponse pulse = test_pulse();
    edesel::FarEnd far_end;
    edesel::Line line(pulse, far_end);
    line.set_jitter(0.4, 20e6, 1000);
    EXPECT_NEAR(line.jitter_ps(500), 0, 1e-12) << "nothing before the start";
    EXPECT_NEAR(line.jitter_ps(1000 + 12500), 0.2 * 62.5, 1e-9) << "peak a quarter period after the start";
    EXPECT_NEAR(line.jitter_ps(1000 + 37500), -0.2 * 62.5, 1e-9) << "trough three quarters on";
    // a late far end puts a given instant earlier in the bit stream
    EXPECT_NEAR(line.bit_position(1000 + 12500) - (1000 + 12500 - pulse.launch_ps - 14 * 7.8125) / 62.5, -0.2, 1e-9)
        << "position moved by the jitter";
}

TEST(ModelLine, doubled_pulse_doubles_response) {
    edesel::FarEnd one, two;
    one.set_pattern(edesel::Pattern::prbs15);
    two.set_pattern(edesel::Pattern::prbs15);
    edesel::Line single(test_pulse(1.0), one), doubled(test_pulse(2.0), two);
    for (double t = 2000; t < 2500; t += 7.3)
        EXPECT_NEAR(doubled.value_mv(t) - 4.0, 2 * (single.value_mv(t) - 4.0), 1e-3)
            << "doubled at " + std::to_string(t);
}

TEST(ModelLine, compression_after_the_sum) {
    // a lone symbol gives back the characterised pulse; two symbols add in the linear domain, where
    // the pulse is S atanh(p / S), and the sum goes through S tanh(x / S)
    const double saturation = 300;
    edesel::PulseResponse compressed = test_pulse();
    compressed.saturation_mv = saturation;
    edesel::FarEnd lone;
    single_symbol(lone, 0);
    edesel::Line line(compressed, lone);
    for (std::size_t i = 0; i < compressed.t_ps.size(); ++i)
        EXPECT_NEAR(line.value_mv(compressed.launch_ps
                    + compressed.t_ps[i]), compressed.idle_mv - compressed.p_mv[i], 2e-3)
            << "lone symbol at t = " + std::to_string(compressed.t_ps[i]);

    // bit 1 at its main cursor (120 mV) and bit 0 on the post-cursor row of -12 mV, both -1
    const double t = compressed.launch_ps + 62.5 + 14 * 7.8125;
    auto pair_value = [&](double saturation_mv) {
        edesel::PulseResponse pulse = test_pulse();
        pulse.saturation_mv = saturation_mv;
        edesel::FarEnd far_end;
        far_end.set_pattern(edesel::Pattern::prbs7);  // 0, 0: two -1 symbols a bit apart
        edesel::Line pair(pulse, far_end);
        return pair.value_mv(t);
    };
    auto expected = [&](double s) {
        return compressed.idle_mv - s * std::tanh((s * std::atanh(120 / s) + s * std::atanh(-12 / s)) / s);
    };
    EXPECT_NEAR(pair_value(saturation), expected(saturation), 2e-3) << "two symbols compressed together";
    EXPECT_NEAR(pair_value(saturation / 2), expected(saturation / 2), 2e-3) << "at half the saturation";
    EXPECT_TRUE(std::fabs(pair_value(saturation / 2) - pair_value(saturation)) > 1) << "the saturation matters";
    EXPECT_NEAR(pair_value(INFINITY), compressed.idle_mv - 108, 2e-3) << "no saturation, linear sum";
}

TEST(ModelLine, prbs_patterns) {
    edesel::FarEnd far_end;
    far_end.set_pattern(edesel::Pattern::prbs7);
    const std::vector<int> reference = edesel::prbs7_sequence(300);
    for (int n = 0; n < 300; ++n)
        EXPECT_TRUE(far_end.symbol(n) == (reference[n] ? 1 : -1)) << "PRBS-7 bit " + std::to_string(n);

    edesel::Lfsr prbs15(15, 0x7fff);
    std::vector<int> bits(70000);
    for (int& b : bits) b = prbs15.next();
    for (std::size_t n = 15; n < bits.size(); ++n)
        EXPECT_TRUE(bits[n] == (bits[n - 15] ^ bits[n - 14])) << "PRBS-15 recurrence at " + std::to_string(n);
    for (int n = 0; n < 100; ++n) EXPECT_TRUE(bits[n] == bits[n + 32767]) << "PRBS-15 period";
    bool shorter = true;
    for (int n = 0; n < 100 && shorter; ++n) shorter = bits[n] == bits[n + 16383];
    EXPECT_TRUE(!shorter) << "PRBS-15 does not repeat at half its period";
}

TEST(ModelLine, one_flipped_bit) {
    edesel::FarEnd clean, flipped;
    clean.set_pattern(edesel::Pattern::prbs7);
    flipped.set_pattern(edesel::Pattern::prbs7);
    flipped.symbol(99);
    flipped.flip_next();
    int differences = 0;
    for (int n = 0; n < 1000; ++n) differences += clean.symbol(n) != flipped.symbol(n);
    EXPECT_TRUE(differences == 1) << "exactly one bit differs, got " + std::to_string(differences);
    EXPECT_TRUE(clean.symbol(100) == -flipped.symbol(100)) << "bit 100 is the flipped one";
}

TEST(ModelLine, idle_is_zero_and_old_bits_go) {
    edesel::FarEnd far_end(1024);
    EXPECT_TRUE(far_end.symbol(-5) == 0 && far_end.symbol(10) == 0) << "idle";
    far_end.set_pattern(edesel::Pattern::random);
    far_end.symbol(5000);
    EXPECT_THROW(far_end.symbol(100), std::runtime_error) << "a bit older than the history fails";
}

TEST(ModelLine, jitter_normal) {
    edesel::Random a(7), b(7), c(8);
    double sum = 0, squares = 0;
    const int count = 200000;
    bool same = true, other = false;
    for (int i = 0; i < count; ++i) {
        const double x = a.normal();
        same = same && x == b.normal();
        other = other || x != c.normal();
        sum += x;
        squares += x * x;
    }
    EXPECT_TRUE(same) << "one seed, one stream";
    EXPECT_TRUE(other) << "another seed, another stream";
    EXPECT_NEAR(sum / count, 0, 0.01) << "mean";
    EXPECT_NEAR(std::sqrt(squares / count), 1, 0.01) << "rms";
}

TEST(ModelLine, slips_on_a_shifted_stream) {
    edesel::Alignment alignment;
    int slips = 0;
    long k = 0;
    // locked at 0.2 bit, then the recovered stream shifts one bit late and later one bit back
    for (; k < 1000; ++k) slips += alignment.add(k + 7.2, k);
    EXPECT_TRUE(slips == 0) << "no slip while aligned";
    for (; k < 2000; ++k) slips += alignment.add(k + 6.2, k);
    EXPECT_TRUE(slips == 1) << "one slip at the shift, got " + std::to_string(slips);
    for (; k < 3000; ++k) slips += alignment.add(k + 7.2, k);
    EXPECT_TRUE(slips == 2) << "a second at the shift back, got " + std::to_string(slips);

    // a slow drift of 2.5 bits gives two slips, either way
    for (double drift = 0; drift < 2.5; drift += 0.01, ++k) slips += alignment.add(k + 7.2 + drift, k);
    EXPECT_TRUE(slips == 4) << "two slips on a drift of 2.5 bits, got " + std::to_string(slips);
    for (double drift = 2.5; drift > 0; drift -= 0.01, ++k) slips += alignment.add(k + 7.2 + drift, k);
    EXPECT_TRUE(slips == 6) << "two more on the way back, got " + std::to_string(slips);
}

TEST(ModelLine, dither_at_the_crossing_is_no_slip) {
    edesel::Alignment alignment;
    int slips = 0;
    for (long k = 0; k < 1000; ++k) slips += alignment.add(k + 0.5 + (k % 2 ? 0.2 : -0.2), k);
    EXPECT_TRUE(slips == 0) << "dither about half a bit, got " + std::to_string(slips);
    alignment.restart();
    slips = alignment.add(10.4, 0);
    slips += alignment.add(10.6 + 1, 1);
    EXPECT_TRUE(slips == 0) << "a restart takes the new alignment";
}
