#include <algorithm>
#include <cmath>
#include <fstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "eye.hpp"
#include "prbs.hpp"
#include "scratch.hpp"

namespace {

const double ui = 62.5e-12;
const double ps = 1e-12;

struct Corner {
    double time, value;
};

struct Waveform {
    std::vector<double> time, value;
};

// samples a piecewise-linear waveform on an uneven grid that also holds every
// corner, so linear interpolation reproduces it exactly.
Waveform sample(const std::vector<Corner>& corners) {
    std::vector<double> times;
    for (const Corner& c : corners) times.push_back(c.time);
    const double steps[] = {0.7 * ps, 1.9 * ps, 0.3 * ps, 1.3 * ps};
    int n = 0;
    for (double t = corners.front().time; t < corners.back().time; t += steps[n++ % 4]) times.push_back(t);
    std::sort(times.begin(), times.end());

    Waveform wave;
    std::size_t segment = 0;
    for (double t : times) {
        if (!wave.time.empty() && t <= wave.time.back() + 1e-18) continue;
        while (segment + 2 < corners.size() && corners[segment + 1].time <= t) ++segment;
        const Corner& a = corners[segment];
        const Corner& b = corners[segment + 1];
        const double fraction = b.time > a.time ? std::clamp((t - a.time) / (b.time - a.time), 0.0, 1.0) : 1.0;
        wave.time.push_back(t);
        wave.value.push_back(a.value + fraction * (b.value - a.value));
    }
    return wave;
}

// NRZ of the given bits at +-amplitude around offset. Rising edges start rise_delay
// after the bit boundary, falling edges at the boundary, plus an optional jitter per bit.
Waveform nrz(const std::vector<int>& bits, double amplitude, double offset, double rise, double rise_delay,
             double fall, const std::vector<double>& jitter = {}) {
    auto level = [&](int bit) { return offset + (bit ? amplitude : -amplitude); };
    std::vector<Corner> corners{{0.0, level(bits[0])}};
    for (std::size_t n = 1; n < bits.size(); ++n) {
        if (bits[n] == bits[n - 1]) continue;
        const double shift = jitter.empty() ? 0.0 : jitter[n];
        const double begin = n * ui + shift + (bits[n] ? rise_delay : 0.0);
        const double length = bits[n] ? rise : fall;
        corners.push_back({begin, level(bits[n - 1])});
        corners.push_back({begin + length, level(bits[n])});
    }
    corners.push_back({bits.size() * ui, level(bits.back())});
    return sample(corners);
}

std::vector<int> prbs_bits(int periods, uint8_t seed = 0x7f) { return edesel::prbs7_sequence(127 * periods, seed); }

edesel::Eye measure(const Waveform& wave, int steps = 256) {
    return edesel::EyeScan(wave.time, wave.value, ui, 0.0, steps).measure();
}

// the reference eye: 200 mV, rising edges 20 ps from 4 ps, falling edges 10 ps from 0
Waveform reference(double offset) { return nrz(prbs_bits(4), 0.1, offset, 20 * ps, 4 * ps, 10 * ps); }

// crossings of the mid level at 14 ps (rising) and 5 ps (falling), flat top from 24 ps to the boundary
void expect_reference(const edesel::Eye& eye) {
    EXPECT_TRUE(eye.open) << "eye open";
    EXPECT_NEAR(eye.height_mv, 200.0, 0.5) << "height";
    EXPECT_NEAR(eye.left_ps, 14.0, 0.3) << "left side";
    EXPECT_NEAR(eye.right_ps, 67.5, 0.3) << "right side";
    EXPECT_NEAR(eye.width_ui, (67.5 - 14.0) / 62.5, 0.005) << "width";
    EXPECT_NEAR(eye.best_ps, (24.0 + 62.5) / 2, 0.5) << "best instant";
}

std::string write_wrdata(const std::string& path, const Waveform& wave, double common) {
    std::vector<std::vector<double>> rows;
    for (std::size_t i = 0; i < wave.time.size(); ++i)
        rows.push_back({wave.time[i], common + wave.value[i] / 2, common - wave.value[i] / 2});
    return scratch::write_table(path, {"time", "v(outp)", "v(outn)"}, rows);
}

using scratch::contains;
using scratch::printed;
using scratch::Run;

Run run_tool(const std::string& arguments) { return scratch::run_tool("eye_scan", arguments); }

}  // namespace

TEST(Eye, known_nrz_eye) { expect_reference(measure(reference(0.0))); }

TEST(Eye, dc_offset_moves_nothing) {
    const edesel::Eye plain = measure(reference(0.0));
    const edesel::Eye shifted = measure(reference(0.35));
    expect_reference(shifted);
    EXPECT_NEAR(shifted.height_mv, plain.height_mv, 1e-6) << "height with offset";
    EXPECT_NEAR(shifted.width_ui, plain.width_ui, 1e-6) << "width with offset";
    EXPECT_NEAR(shifted.best_ps, plain.best_ps, 1e-6) << "best instant with offset";
    EXPECT_NEAR(shifted.mid_v - plain.mid_v, 0.35, 1e-6) << "mid level follows the offset";
}

// Each bit is 100 mV times its sign plus 5 mV times the sum of the 14 signs before it, flat
// after a 10 ps edge. Over 288 bits after 32 of the previous period, PRBS-15 from its seed has a
// one after 14 zeros and a zero after 14 ones, so its inner eye is 200 - 5 x 28 = 60 mV, and
// PRBS-7 130 mV (sums of -8 and +6). Only 32 % of those PRBS-15 bits are ones, which puts the
// mean of the waveform below the inner zero rail.
Waveform tail_levels(const std::vector<int>& period) {
    const long count = static_cast<long>(period.size());
    auto sign = [&](long n) { return period[((n - 32) % count + count) % count] ? 1.0 : -1.0; };
    auto level = [&](long n) {
        double sum = 0;
        for (int k = 1; k <= 14; ++k) sum += sign(n - k);
        return 0.1 * sign(n) + 0.005 * sum;
    };
    std::vector<Corner> corners{{0.0, level(32)}};
    for (long n = 33; n < 320; ++n) {
        const double begin = (n - 32) * ui;
        corners.push_back({begin, level(n - 1)});
        corners.push_back({begin + 10 * ps, level(n)});
    }
    corners.push_back({288 * ui, level(319)});
    return sample(corners);
}

TEST(Eye, unbalanced_pattern) {
    const edesel::Eye sparse = measure(tail_levels(edesel::prbs15_sequence(32767)));
    EXPECT_NEAR(sparse.height_mv, 60.0, 0.5) << "PRBS-15 height";
    const edesel::Eye balanced = measure(tail_levels(edesel::prbs7_sequence(127)));
    EXPECT_NEAR(balanced.height_mv, 130.0, 0.5) << "PRBS-7 height";
    EXPECT_NEAR(sparse.mid_v, 0.0, 1e-6) << "mid level between the inner rails";
}

TEST(Eye, edges_swapped_in_time) {
    // rise and fall times exchanged: crossings at 9 ps (rising) and 10 ps (falling)
    const edesel::Eye eye = measure(nrz(prbs_bits(4), 0.1, 0.0, 10 * ps, 4 * ps, 20 * ps));
    EXPECT_NEAR(eye.height_mv, 200.0, 0.5) << "height";
    EXPECT_NEAR(eye.left_ps, 10.0, 0.3) << "left side";
    EXPECT_NEAR(eye.right_ps, 71.5, 0.3) << "right side";
    EXPECT_NEAR(eye.width_ui, 61.5 / 62.5, 0.005) << "width";
    EXPECT_NEAR(eye.best_ps, (20.0 + 62.5) / 2, 0.5) << "best instant";
}

// two half-UI eyes per UI, the first of +-first, the second of +-second, 6 ps edges
Waveform two_eyes(double first, double second) {
    const std::vector<int> a = prbs_bits(3, 0x7f);
    const std::vector<int> b = prbs_bits(3, 0x15);
    std::vector<Corner> corners;
    double previous = 0;
    for (std::size_t n = 0; n < a.size(); ++n) {
        const double levels[2] = {a[n] ? first : -first, b[n] ? second : -second};
        for (int half = 0; half < 2; ++half) {
            const double begin = n * ui + half * ui / 2;
            corners.push_back({begin, previous});
            corners.push_back({begin + 6 * ps, levels[half]});
            previous = levels[half];
        }
    }
    corners.push_back({a.size() * ui + 6 * ps, previous});
    return sample(corners);
}

TEST(Eye, larger_eye_first) {
    const Waveform wave = two_eyes(0.1, 0.04);
    const edesel::EyeScan scan(wave.time, wave.value, ui, 0.0);
    const edesel::Eye eye = scan.measure();
    EXPECT_NEAR(eye.height_mv, 200.0, 0.5) << "height";
    EXPECT_TRUE(eye.best_ps > 6.0 && eye.best_ps < 31.25) << "best instant in the first half";
    EXPECT_NEAR(scan.opening(18.6 * ps, eye.mid_v), 0.2, 5e-4) << "opening of the first eye";
    EXPECT_NEAR(scan.opening(49.9 * ps, eye.mid_v), 0.08, 5e-4) << "opening of the second eye";
    EXPECT_NEAR(eye.width_ui, 0.5, 0.06) << "width";
}

TEST(Eye, larger_eye_second) {
    const Waveform wave = two_eyes(0.04, 0.1);
    const edesel::EyeScan scan(wave.time, wave.value, ui, 0.0);
    const edesel::Eye eye = scan.measure();
    EXPECT_NEAR(eye.height_mv, 200.0, 0.5) << "height";
    EXPECT_TRUE(eye.best_ps > 37.25 && eye.best_ps < 62.5) << "best instant in the second half";
    EXPECT_NEAR(scan.opening(18.6 * ps, eye.mid_v), 0.08, 5e-4) << "opening of the first eye";
    EXPECT_NEAR(scan.opening(49.9 * ps, eye.mid_v), 0.2, 5e-4) << "opening of the second eye";
}

TEST(Eye, closed_by_jitter) {
    // 1.4 UIpp of slow sinusoidal jitter spreads the crossings over every phase
    const std::vector<int> bits = prbs_bits(40);
    std::vector<double> jitter(bits.size());
    for (std::size_t n = 0; n < bits.size(); ++n) jitter[n] = 0.7 * ui * std::sin(2 * M_PI * n / 97.3);
    const edesel::Eye eye = measure(nrz(bits, 0.1, 0.0, 6 * ps, 0.0, 6 * ps, jitter));
    EXPECT_TRUE(!eye.open) << "eye reported closed";
    EXPECT_NEAR(eye.height_mv, 0.0, 0.0) << "height";
    EXPECT_NEAR(eye.width_ui, 0.0, 0.0) << "width";
}

TEST(Eye, flat_line_is_closed) {
    const Waveform wave = sample({{0.0, 0.3}, {40 * ui, 0.3}});
    const edesel::Eye eye = measure(wave);
    EXPECT_TRUE(!eye.open) << "eye reported closed";
    EXPECT_NEAR(eye.height_mv, 0.0, 0.0) << "height";
    EXPECT_NEAR(eye.width_ui, 0.0, 0.0) << "width";
}

TEST(Eye, sampling_margin) {
    edesel::Eye eye;
    eye.ui_ps = 62.5;
    eye.left_ps = 14.0;
    eye.right_ps = 67.5;
    EXPECT_NEAR(edesel::sampling_margin_ps(eye, 30.0), 16.0, 1e-9) << "nearer the left side";
    EXPECT_NEAR(edesel::sampling_margin_ps(eye, 60.0), 7.5, 1e-9) << "nearer the right side";
    EXPECT_NEAR(edesel::sampling_margin_ps(eye, 2.0), 3.0, 1e-9) << "inside, past the end of the UI";
    EXPECT_NEAR(edesel::sampling_margin_ps(eye, 12.0), -2.0, 1e-9) << "outside, nearer the left side";
    EXPECT_NEAR(edesel::sampling_margin_ps(eye, 6.0), -1.0, 1e-9) << "outside, nearer the right side";
    EXPECT_NEAR(edesel::sampling_margin_ps(eye, 30.0 + 62.5), 16.0, 1e-9) << "phase given a UI late";
}

TEST(Eye, sampling_margin_of_measured_eye) {
    const edesel::Eye eye = measure(reference(0.2));
    EXPECT_NEAR(edesel::sampling_margin_ps(eye, 30.0), 16.0, 0.3) << "nearer the left side";
    EXPECT_NEAR(edesel::sampling_margin_ps(eye, 60.0), 7.5, 0.3) << "nearer the right side";
}

TEST(Eye, tool_reads_pair) {
    const scratch::Directory directory;
    const std::string path = write_wrdata(directory.file("eye.txt"), reference(0.0), 0.45);
    const auto run = run_tool(path + " --ui 62.5e-12 --at 45,2 --sample 30");
    EXPECT_TRUE(run.status == 0) << "exit status 0, got " + std::to_string(run.status) + ": " + run.output;
    EXPECT_NEAR(printed(run.output, "eye_height_mv"), 200.0, 0.5) << "height printed";
    EXPECT_NEAR(printed(run.output, "eye_width_ui"), 53.5 / 62.5, 0.005) << "width printed";
    EXPECT_NEAR(printed(run.output, "eye_best_ps"), 43.25, 0.5) << "best instant printed";
    EXPECT_NEAR(printed(run.output, "opening_mv at 45.000 ps"), 200.0, 0.5) << "opening on the flat top";
    EXPECT_NEAR(printed(run.output, "opening_mv at 2.000 ps"), 160.0, 0.5) << "opening on a falling edge";
    EXPECT_NEAR(printed(run.output, "sampling_margin_ps at 30.000 ps"), 16.0, 0.3) << "margin printed";
}

TEST(Eye, tool_reads_one_column) {
    const scratch::Directory directory;
    const Waveform wave = reference(-0.2);
    std::vector<std::vector<double>> rows;
    for (std::size_t i = 0; i < wave.time.size(); ++i) rows.push_back({wave.time[i], wave.value[i]});
    const std::string path = scratch::write_table(directory.file("single.txt"), {"time", "vdiff"}, rows);
    const auto run = run_tool(path + " --signal 'v(vdiff)' --start 0");
    EXPECT_TRUE(run.status == 0) << "exit status 0: " + run.output;
    EXPECT_NEAR(printed(run.output, "eye_height_mv"), 200.0, 0.5) << "height printed";
    EXPECT_NEAR(printed(run.output, "eye_left_ps"), 14.0, 0.3) << "left side printed";
    EXPECT_NEAR(printed(run.output, "eye_right_ps"), 67.5, 0.3) << "right side printed";
}

TEST(Eye, tool_prints_closed_eye) {
    const scratch::Directory directory;
    const std::string path = write_wrdata(directory.file("flat.txt"), sample({{0.0, 0.0}, {10 * ui, 0.0}}), 0.45);
    const auto run = run_tool(path);
    EXPECT_TRUE(run.status == 0) << "exit status 0: " + run.output;
    EXPECT_NEAR(printed(run.output, "eye_height_mv"), 0.0, 0.0) << "height 0";
    EXPECT_NEAR(printed(run.output, "eye_width_ui"), 0.0, 0.0) << "width 0";
}

void expect_failure(const std::string& name, const std::string& text, const std::string& arguments,
                    const std::string& message) {
    const scratch::Directory directory;
    const std::string path = directory.file(name);
    std::ofstream(path) << text;
    const auto run = run_tool(path + " " + arguments);
    EXPECT_TRUE(run.status != 0) << name + " must fail: " + run.output;
    EXPECT_TRUE(contains(run.output, message)) << name + " message '" + message + "' in: " + run.output;
}

const std::string good_rows =
    " 0.0e+00 0.5 0.4\n 1.0e-11 0.5 0.4\n 2.0e-11 0.4 0.5\n 1.0e-10 0.4 0.5\n 2.0e-10 0.5 0.4\n";

TEST(Eye, garbled_number_fails) {
    expect_failure("garbled.txt", " time v(outp) v(outn)\n" + good_rows + " 2.1e-10 0.5 0.4x\n", "",
                   "is not a number");
}

TEST(Eye, truncated_row_fails) {
    expect_failure("truncated.txt", " time v(outp) v(outn)\n" + good_rows + " 2.1e-10 0.5\n", "", "fields");
}

TEST(Eye, missing_column_fails) {
    expect_failure("missing.txt", " time v(outp) v(outm)\n" + good_rows, "", "no column named outn");
}

TEST(Eye, time_going_back_fails) {
    expect_failure("backwards.txt", " time v(outp) v(outn)\n" + good_rows + " 1.5e-10 0.5 0.4\n", "",
                   "time does not increase");
}

TEST(Eye, header_missing_fails) { expect_failure("bare.txt", good_rows, "", "not vector names"); }

TEST(Eye, empty_file_fails) { expect_failure("empty.txt", "", "", "empty file"); }

TEST(Eye, missing_file_fails) {
    const auto run = run_tool("/nonexistent/eye.txt");
    EXPECT_TRUE(run.status != 0) << "missing file must fail";
    EXPECT_TRUE(contains(run.output, "cannot open")) << "message: " + run.output;
}

TEST(Eye, record_too_short_fails) {
    expect_failure("short.txt", " time v(outp) v(outn)\n" + good_rows, "--ui 62.5e-12 --start 1e-10",
                   "fewer than 2 unit intervals");
}
