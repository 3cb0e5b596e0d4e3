#define CLOCK_SCAN_NO_MAIN
#include "clock_scan.cpp"

#include <sstream>

#include <gtest/gtest.h>
#include "expect_failure.hpp"

namespace {

const double ps = 1e-12;
const double period = 125 * ps;
const double vdd = 0.7;
const double step = period / 16;

struct Pulse {
    double rise;
    double width;
};

struct Run {
    std::vector<int> codes;
    std::vector<double> changes;
    std::vector<Pulse> clkp;
    std::vector<Pulse> clkn;
    double stop;
};

// codes as the bench steps them, with a clock that follows each select change delay later
Run stepping(const std::vector<double>& position, double delay = 200 * ps) {
    Run run;
    for (int k = 0; k <= 15; ++k) run.codes.push_back(k);
    run.codes.push_back(0);
    for (int k = 15; k >= 0; --k) run.codes.push_back(k);
    const double first = 611 * ps, dwell = 523 * ps;
    for (size_t i = 1; i < run.codes.size(); ++i) run.changes.push_back(first + (i - 1) * dwell);
    run.stop = run.changes.back() + 700 * ps;

    for (size_t i = 0; i < run.codes.size(); ++i) {
        double from = i == 0 ? 0 : run.changes[i - 1] + delay;
        double to = i + 1 < run.codes.size() ? run.changes[i] + delay : run.stop;
        double rise = position[run.codes[i]] + 10 * ps;
        while (rise < from) rise += period;
        for (; rise < to; rise += period) {
            run.clkp.push_back({rise, period / 2});
            run.clkn.push_back({rise + period / 2, period / 2});
        }
    }
    return run;
}

std::vector<double> ideal_positions() {
    std::vector<double> position;
    for (int k = 0; k < 16; ++k) position.push_back(k * step);
    return position;
}

// trapezoids with 10 ps edges, overlapping pulses merge as in an or gate
double level(const std::vector<Pulse>& pulses, double t) {
    double v = 0;
    for (const auto& p : pulses) {
        if (t < p.rise - 10 * ps || t > p.rise + p.width + 10 * ps) continue;
        double up = std::clamp((t - p.rise) / (10 * ps) + 0.5, 0.0, 1.0);
        double down = std::clamp((p.rise + p.width - t) / (10 * ps) + 0.5, 0.0, 1.0);
        v = std::max(v, std::min(up, down));
    }
    return vdd * v;
}

edesel::WaveTable table(const Run& run) {
    edesel::WaveTable table;
    table.source = "generated run";
    table.scale_name = "time";
    table.names = {"v(clkp)", "v(clkn)", "v(s0)", "v(s1)", "v(s2)", "v(s3)"};
    table.columns.assign(6, {});
    for (double t = 0; t <= run.stop; t += 0.5 * ps) {
        size_t segment = std::upper_bound(run.changes.begin(), run.changes.end(), t) - run.changes.begin();
        int gray = run.codes[segment] ^ (run.codes[segment] >> 1);
        table.scale.push_back(t);
        table.columns[0].push_back(level(run.clkp, t));
        table.columns[1].push_back(level(run.clkn, t));
        for (int b = 0; b < 4; ++b) table.columns[2 + b].push_back(gray >> b & 1 ? vdd : 0);
    }
    return table;
}

clock_scan::Options options() {
    clock_scan::Options o;
    o.threshold = vdd / 2;
    o.period = period;
    o.settle = 300 * ps;
    o.start = 500 * ps;
    return o;
}

}  // namespace

TEST(ClockScan, clean_wrap_steps_by_one_phase) {
    auto result = clock_scan::scan(table(stepping(ideal_positions())), options());
    EXPECT_NEAR(result.max_step / ps, 7.8125, 0.05) << "max step";
    EXPECT_NEAR(result.min_step / ps, 7.8125, 0.05) << "min step";
    EXPECT_TRUE(result.steps == 32) << "32 steps, got " + std::to_string(result.steps);
    EXPECT_TRUE(result.misordered_steps == 0) << "no misordered step";
    EXPECT_TRUE(result.runt_pulses == 0) << "no runt, got " + std::to_string(result.runt_pulses);
    EXPECT_TRUE(result.missing_pulses == 0) << "no missing pulse, got " + std::to_string(result.missing_pulses);
    EXPECT_NEAR(result.duty_worst, 50, 0.1) << "duty";
    EXPECT_NEAR(result.period_min / ps, 125 - 7.8125, 0.05) << "shortest period";
    EXPECT_NEAR(result.period_max / ps, 125 + 7.8125, 0.05) << "longest period";
}

TEST(ClockScan, fast_step_within_the_reach) {
    // the clock moves 90 ps after each select change; a reach of 80 ps keeps the next code's edges
    // out of the settled window, and the default of one period lets them in
    auto o = options();
    o.reach = 80 * ps;
    auto result = clock_scan::scan(table(stepping(ideal_positions(), 90 * ps)), o);
    EXPECT_NEAR(result.max_step / ps, 7.8125, 0.05) << "max step, reach 80 ps";
    EXPECT_NEAR(result.settle_spread / ps, 0, 0.05) << "settle spread, reach 80 ps";
    auto late = clock_scan::scan(table(stepping(ideal_positions(), 90 * ps)), options());
    EXPECT_TRUE(late.settle_spread > 5 * ps)
        << "spread with the default reach, got " + std::to_string(late.settle_spread / ps) + " ps";
}

TEST(ClockScan, quarter_error_in_both_orders) {
    // one code off by 2 ps and another by 3.5 ps, the larger later in the sweep and then earlier;
    // each moved code is off against the code four before it and the code four after it
    for (int order = 0; order < 2; ++order) {
        auto position = ideal_positions();
        position[6] += (order ? 3.5 : 2) * ps;
        position[9] -= (order ? 2 : 3.5) * ps;
        auto result = clock_scan::scan(table(stepping(position)), options());
        EXPECT_NEAR(std::fabs(result.quarter_error) / ps, 3.5, 0.05) << "quarter error, order " + std::to_string(order);
    }
    auto ideal = clock_scan::scan(table(stepping(ideal_positions())), options());
    EXPECT_NEAR(ideal.quarter_error / ps, 0, 0.05) << "quarter error of ideal steps";
}

TEST(ClockScan, largest_step_later_in_the_sweep) {
    auto position = ideal_positions();
    position[4] += 1.2 * ps;
    position[12] += 3.6875 * ps;
    auto result = clock_scan::scan(table(stepping(position)), options());
    EXPECT_NEAR(result.max_step / ps, 11.5, 0.05) << "max step";
    EXPECT_NEAR(result.min_step / ps, 4.125, 0.05) << "min step";
}

TEST(ClockScan, largest_step_earlier_in_the_sweep) {
    auto position = ideal_positions();
    position[4] += 3.6875 * ps;
    position[12] += 1.2 * ps;
    auto result = clock_scan::scan(table(stepping(position)), options());
    EXPECT_NEAR(result.max_step / ps, 11.5, 0.05) << "max step";
    EXPECT_NEAR(result.min_step / ps, 4.125, 0.05) << "min step";
}

TEST(ClockScan, swapped_phases_are_misordered) {
    auto position = ideal_positions();
    std::swap(position[5], position[6]);
    auto result = clock_scan::scan(table(stepping(position)), options());
    EXPECT_TRUE(result.misordered_steps == 2) << "2 misordered steps, got " + std::to_string(result.misordered_steps);
    EXPECT_NEAR(result.max_step / ps, 15.625, 0.05) << "max step";
}

TEST(ClockScan, runt_high_and_low_pulses) {
    auto run = stepping(ideal_positions());
    run.clkn[40].width = 25 * ps;
    run.clkp[60].width = period - 20 * ps;
    auto result = clock_scan::scan(table(run), options());
    EXPECT_TRUE(result.runt_pulses == 2) << "2 runts, got " + std::to_string(result.runt_pulses);
    EXPECT_TRUE(result.missing_pulses == 0) << "no missing pulse";
}

TEST(ClockScan, missing_pulse) {
    auto run = stepping(ideal_positions());
    run.clkp.erase(run.clkp.begin() + 20);
    auto result = clock_scan::scan(table(run), options());
    EXPECT_TRUE(result.missing_pulses == 1) << "1 missing pulse, got " + std::to_string(result.missing_pulses);
    EXPECT_TRUE(result.runt_pulses == 0) << "no runt";
    EXPECT_NEAR(result.period_max / ps, 250, 0.05) << "longest period";
}

TEST(ClockScan, duty_worst_in_both_orders) {
    for (int order = 0; order < 2; ++order) {
        auto run = stepping(ideal_positions());
        for (auto& p : order ? run.clkn : run.clkp) p.width = 0.53 * period;
        for (auto& p : order ? run.clkp : run.clkn) p.width = 0.48 * period;
        auto result = clock_scan::scan(table(run), options());
        EXPECT_NEAR(result.duty_worst, 53, 0.1) << "duty, order " + std::to_string(order);
    }
}

TEST(ClockScan, stopped_clock_fails) {
    auto run = stepping(ideal_positions());
    run.clkp.resize(run.clkp.size() / 2);
    expect_failure([&] { clock_scan::scan(table(run), options()); }, "no settled clkp edge");
}

TEST(ClockScan, static_select_fails) {
    auto run = stepping(ideal_positions());
    std::fill(run.codes.begin(), run.codes.end(), 3);
    expect_failure([&] { clock_scan::scan(table(run), options()); }, "never changes");
}

TEST(ClockScan, garbled_file_fails) {
    expect_failure([] { edesel::read_wrdata("tests/cases/clock_scan_garbled.txt"); }, "is not a number");
}

TEST(ClockScan, truncated_file_fails) {
    expect_failure([] { edesel::read_wrdata("tests/cases/clock_scan_truncated.txt"); }, "fields, header has 7");
}

TEST(ClockScan, missing_file_fails) {
    expect_failure([] { edesel::read_wrdata("tests/cases/clock_scan_absent.txt"); }, "cannot open");
}

TEST(ClockScan, missing_column_fails) {
    std::istringstream in("time v(clkp) v(s0) v(s1) v(s2) v(s3)\n0 0 0 0 0 0\n1e-12 0 0 0 0 0\n");
    auto t = edesel::read_wrdata(in, "text");
    expect_failure([&] { clock_scan::scan(t, options()); }, "clkn");
}

TEST(ClockScan, header_without_rows_fails) {
    std::istringstream in("time v(clkp) v(clkn)\n");
    expect_failure([&] { edesel::read_wrdata(in, "text"); }, "0 rows, at least 2 needed");
}
