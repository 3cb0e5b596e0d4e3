#define LANE_CLOCKS_NO_MAIN
#include "lane_clocks.cpp"

#include <sstream>

#include <gtest/gtest.h>

#include "scratch.hpp"
#include "expect_failure.hpp"

namespace {

const double ps = 1e-12;
const double period = 125 * ps;
const double vdd = 0.7;

struct Clock {
    std::string name;
    double first_rise;
    double high;  // 40 % duty, so a measurement on falling edges gives other figures
    double cycle = period;
};

// trapezoids with 10 ps edges, rising at first_rise + k period
double level(const Clock& clock, double t) {
    double phase = std::fmod(t - clock.first_rise + 10 * clock.cycle, clock.cycle);
    double up = std::clamp(phase / (10 * ps) + 0.5, 0.0, 1.0);
    double down = std::clamp((clock.high - phase) / (10 * ps) + 0.5, 0.0, 1.0);
    double wrap = std::clamp((phase - clock.cycle) / (10 * ps) + 0.5, 0.0, 1.0);
    return vdd * std::max(std::min(up, down), wrap);
}

edesel::WaveTable table(const std::vector<Clock>& clocks, double stop = 3000 * ps) {
    edesel::WaveTable table;
    table.source = "generated clocks";
    table.scale_name = "time";
    for (const auto& clock : clocks) table.names.push_back("v(" + clock.name + ")");
    table.columns.assign(clocks.size(), {});
    for (double t = 0; t <= stop; t += 0.25 * ps) {
        table.scale.push_back(t);
        for (std::size_t i = 0; i < clocks.size(); ++i) table.columns[i].push_back(level(clocks[i], t));
    }
    return table;
}

// data p at 40 ps, data n half a period later plus skew, edges a quarter period after their data
// clocks plus their own spacing error
std::vector<Clock> lane(double skew, double spacing_p, double spacing_n) {
    const double data_p = 40 * ps, data_n = data_p + period / 2 + skew;
    return {{"clk_dp", data_p, 0.4 * period},
            {"clk_dn", data_n, 0.4 * period},
            {"clk_ep", data_p + period / 4 + spacing_p, 0.4 * period},
            {"clk_en", data_n + period / 4 + spacing_n, 0.4 * period}};
}

lane_clocks::Options options() {
    lane_clocks::Options o;
    o.threshold = vdd / 2;
    o.start = 500 * ps;
    return o;
}

}  // namespace

TEST(LaneClocks, ideal_clocks_have_no_error) {
    auto result = lane_clocks::measure(table(lane(0, 0, 0)), options());
    EXPECT_NEAR(result.period / ps, 125, 0.01) << "period";
    EXPECT_NEAR(result.spacing_p.mean / ps, 0, 0.01) << "spacing p";
    EXPECT_NEAR(result.spacing_n.mean / ps, 0, 0.01) << "spacing n";
    EXPECT_NEAR(result.skew.mean / ps, 0, 0.01) << "skew";
    EXPECT_TRUE(result.spacing_p.pairs >= 15) << "pairs " + std::to_string(result.spacing_p.pairs);
}

TEST(LaneClocks, known_spacing_and_skew_with_n_worse) {
    auto result = lane_clocks::measure(table(lane(1.5 * ps, 2 * ps, -3 * ps)), options());
    EXPECT_NEAR(result.spacing_p.mean / ps, 2, 0.01) << "spacing p";
    EXPECT_NEAR(result.spacing_n.mean / ps, -3, 0.01) << "spacing n";
    EXPECT_NEAR(result.spacing_worst / ps, -3, 0.01) << "worst spacing";
    EXPECT_NEAR(result.skew.mean / ps, 1.5, 0.01) << "skew";
}

TEST(LaneClocks, known_spacing_and_skew_with_p_worse) {
    auto result = lane_clocks::measure(table(lane(-1.5 * ps, -3 * ps, 2 * ps)), options());
    EXPECT_NEAR(result.spacing_p.mean / ps, -3, 0.01) << "spacing p";
    EXPECT_NEAR(result.spacing_n.mean / ps, 2, 0.01) << "spacing n";
    EXPECT_NEAR(result.spacing_worst / ps, -3, 0.01) << "worst spacing";
    EXPECT_NEAR(result.skew.mean / ps, -1.5, 0.01) << "skew";
}

TEST(LaneClocks, data_clock_edges_within_the_period) {
    auto result = lane_clocks::measure(table(lane(1.5 * ps, 0, 0)), options());
    EXPECT_NEAR(result.data_p_phase / ps, 40, 0.01) << "clk_dp edge";
    EXPECT_NEAR(result.data_n_phase / ps, 40 + 62.5 + 1.5, 0.01) << "clk_dn edge";
}

TEST(LaneClocks, data_clock_edges_across_the_period_boundary) {
    // clk_dp runs 0.1 ps a cycle slow from 123.5 ps, so its edges after the start lie from 123.9 ps
    // through 125 ps into the next period; a plain mean of the folded edges would fall near 62 ps
    auto clocks = lane(0, 0, 0);
    for (auto& clock : clocks) clock.cycle = 125.1 * ps;
    clocks[0].first_rise = 123.5 * ps;
    clocks[1].first_rise = clocks[0].first_rise + clocks[0].cycle / 2;
    clocks[2].first_rise = clocks[0].first_rise + clocks[0].cycle / 4;
    clocks[3].first_rise = clocks[1].first_rise + clocks[0].cycle / 4;
    double sum = 0;
    int count = 0;
    for (double t = clocks[0].first_rise; t < 3000 * ps; t += clocks[0].cycle)
        if (t >= 500 * ps) {
            sum += t - std::floor(t / period + 0.5) * period;  // signed offset from the nearest multiple
            ++count;
        }
    const double expected = std::fmod(sum / count + period, period);
    auto result = lane_clocks::measure(table(clocks), options());
    EXPECT_TRUE(expected < 1 * ps || expected > 124 * ps) << "the case must straddle the boundary";
    EXPECT_NEAR(result.data_p_phase / ps, expected / ps, 0.02) << "clk_dp edge";
}

TEST(LaneClocks, edge_clock_ahead_of_its_data_clock) {
    // 35 ps early puts the edge clock ahead of the data clock, which must fold, not wrap
    auto result = lane_clocks::measure(table(lane(0, -35 * ps, 4 * ps)), options());
    EXPECT_NEAR(result.spacing_p.mean / ps, -35, 0.01) << "spacing p";
    EXPECT_NEAR(result.spacing_worst / ps, -35, 0.01) << "worst spacing";
}

TEST(LaneClocks, swapped_data_clocks_flip_the_skew) {
    auto clocks = lane(2 * ps, 0, 0);
    std::swap(clocks[0].name, clocks[1].name);
    auto result = lane_clocks::measure(table(clocks), options());
    EXPECT_NEAR(result.skew.mean / ps, -2, 0.01) << "skew of swapped clocks";
}

TEST(LaneClocks, divided_clock_fails) {
    auto clocks = lane(0, 0, 0);
    auto t = table(clocks);
    auto& column = t.columns[2];
    for (std::size_t i = 0; i < t.scale.size(); ++i)
        if (std::fmod(t.scale[i] - clocks[2].first_rise + 10 * period, 2 * period) >= period) column[i] = 0;
    expect_failure([&] { lane_clocks::measure(t, options()); }, "clk_ep: interval");
}

TEST(LaneClocks, too_few_edges_fail) {
    auto o = options();
    o.start = 2500 * ps;
    expect_failure([&] { lane_clocks::measure(table(lane(0, 0, 0)), o); }, "rising edges after the start");
}

TEST(LaneClocks, missing_column_fails) {
    auto clocks = lane(0, 0, 0);
    clocks.pop_back();
    expect_failure([&] { lane_clocks::measure(table(clocks), options()); }, "clk_en");
}

TEST(LaneClocks, tool_prints_figures_and_fails_on_garbled_input) {
    scratch::Directory directory;
    const auto t = table(lane(1 * ps, -2 * ps, 3 * ps));
    std::vector<std::string> names = {"time"};
    names.insert(names.end(), t.names.begin(), t.names.end());
    std::vector<std::vector<double>> rows;
    for (std::size_t i = 0; i < t.scale.size(); i += 4) {
        rows.push_back({t.scale[i]});
        for (const auto& column : t.columns) rows.back().push_back(column[i]);
    }
    const auto good = scratch::write_table(directory.file("clocks.txt"), names, rows);
    auto run = scratch::run_tool("lane_clocks", good + " --threshold 0.35 --start 5e-10");
    EXPECT_TRUE(run.status == 0) << "status 0, output: " + run.output;
    EXPECT_NEAR(scratch::printed(run.output, "spacing_error_ps"), 3, 0.01) << "printed worst spacing";
    EXPECT_NEAR(scratch::printed(run.output, "even_odd_skew_ps"), 1, 0.01) << "printed skew";

    rows[50][2] = std::nan("");
    const auto bad = scratch::write_table(directory.file("garbled.txt"), names, rows);
    run = scratch::run_tool("lane_clocks", bad + " --threshold 0.35");
    EXPECT_TRUE(run.status == 2) << "garbled file exits 2, output: " + run.output;
    run = scratch::run_tool("lane_clocks", directory.file("absent.txt") + " --threshold 0.35");
    EXPECT_TRUE(run.status == 2 && scratch::contains(run.output, "cannot open")) << "missing file: " + run.output;
    run = scratch::run_tool("lane_clocks", good);
    EXPECT_TRUE(run.status == 2 && scratch::contains(run.output, "--threshold")) << "no threshold: " + run.output;
}
