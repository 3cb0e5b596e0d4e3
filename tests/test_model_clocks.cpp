#include <cmath>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "clocks.hpp"

namespace {

// mux outputs 30 ps after their phase, the clkn side 62.5 ps after clkp, the edge mux 1 ps later
edesel::ClockEdges test_edges(double edge_after_data_ps = 1) {
    edesel::ClockEdges edges;
    edges.period_ps = 125;
    for (int code = 0; code < 16; ++code) {
        const double data = std::fmod(edesel::phase_zero_ps + code * edesel::phase_step_ps + 30, 125);
        edges.edge_ps[edesel::data_p][code] = data;
        edges.edge_ps[edesel::data_n][code] = std::fmod(data + 62.5, 125);
        edges.edge_ps[edesel::edge_p][code] = std::fmod(data + edge_after_data_ps + 125, 125);
        edges.edge_ps[edesel::edge_n][code] = std::fmod(data + 62.5 + edge_after_data_ps + 125, 125);
    }
    return edges;
}

struct Step {
    std::vector<double> data_p, data_n, edge_p, edge_n;
};

// periods of the four clocks with the data code stepping from one code to another at a time
Step run(int from, int to, double change_ps, int periods = 20) {
    const edesel::ClockEdges edges = test_edges();
    edesel::SamplingClocks clocks(edges, from, (from + 4) % 16);
    Step step;
    bool changed = false;
    for (int p = 0; p < periods; ++p) {
        if (!changed && clocks.peek_data_edge() > change_ps) {
            clocks.data_codes().set(change_ps, to);
            clocks.edge_codes().set(change_ps, (to + 4) % 16);
            changed = true;
        }
        const edesel::PeriodEdges e = clocks.next_period();
        step.data_p.push_back(e.data_p);
        step.data_n.push_back(e.data_n);
        step.edge_p.push_back(e.edge_p);
        step.edge_n.push_back(e.edge_n);
    }
    return step;
}

}  // namespace

TEST(ModelClocks, gray_code) {
    for (int code = 0; code < 16; ++code) {
        EXPECT_TRUE(edesel::gray_to_binary(edesel::binary_to_gray(code)) == code)
            << "round trip " + std::to_string(code);
        const int changed = edesel::binary_to_gray(code) ^ edesel::binary_to_gray((code + 1) % 16);
        EXPECT_TRUE(changed && !(changed & (changed - 1))) << "one bit from " + std::to_string(code) + " to the next";
    }
    EXPECT_TRUE(edesel::gray_to_binary(0b1100) == 8) << "gray 1100 is 8";
    EXPECT_TRUE(edesel::binary_to_gray(7) == 0b0100) << "7 is gray 0100";
}

TEST(ModelClocks, circular_mean) {
    EXPECT_TRUE(edesel::nearest_mean_code({15, 0, 1}) == 0) << "about the wrap";
    EXPECT_TRUE(edesel::nearest_mean_code({14, 15, 15, 0}) == 15) << "just below the wrap";
    EXPECT_TRUE(edesel::nearest_mean_code({4, 5, 5}) == 5) << "weighted up";
    EXPECT_TRUE(edesel::nearest_mean_code({4, 3, 3}) == 3) << "weighted down";
    EXPECT_TRUE(edesel::nearest_mean_code({1, 1, 1, 0, 15, 15}) == 0) << "weighted across the wrap";
    EXPECT_THROW(edesel::nearest_mean_code({0, 8}), std::runtime_error) << "opposite codes have no mean";
}

TEST(ModelClocks, steady_code) {
    const edesel::ClockEdges edges = test_edges();
    for (int code : {0, 5, 12, 15}) {
        edesel::SamplingClocks clocks(edges, code, (code + 4) % 16);
        double previous = 0;
        for (int p = 0; p < 10; ++p) {
            const edesel::PeriodEdges e = clocks.next_period();
            EXPECT_NEAR(std::fmod(e.data_p, 125), edges.edge_ps[edesel::data_p][code], 1e-9)
                << "data_p at its table time";
            if (p > 0) {
                EXPECT_NEAR(e.data_p - previous, 125, 1e-9) << "one period";
            }
            EXPECT_NEAR(e.data_n - e.data_p, 62.5, 1e-9) << "clk_dn half a period on";
            EXPECT_NEAR(e.edge_p - e.data_p, 4 * edesel::phase_step_ps + 1, 1e-9) << "clk_ep four steps on";
            EXPECT_NEAR(e.edge_n - e.data_n, 4 * edesel::phase_step_ps + 1, 1e-9) << "clk_en four steps on";
            previous = e.data_p;
        }
    }
}

// an up step: the new line is on from its first synchroniser edge, but the old phase is
// earlier and holds the merged edge until the old line goes off at its second
TEST(ModelClocks, up_step_latency) {
    const Step step = run(3, 4, 1000);
    int moved = -1;
    for (std::size_t p = 1; p < step.data_p.size(); ++p) {
        const double period = step.data_p[p] - step.data_p[p - 1];
        if (std::fabs(period - 125) > 1e-6) {
            EXPECT_TRUE(moved < 0) << "one long period";
            EXPECT_NEAR(period, 125 + edesel::phase_step_ps, 1e-9) << "one step later";
            moved = static_cast<int>(p);
        }
    }
    EXPECT_TRUE(moved > 0) << "the edge moved";
    // line 3 is synchronised on ph11, which rises at 1065.9 and 1190.9 ps after the change, so
    // phase 3 passes for the last time at 1128.4 ps and phase 4 alone rises at 1261.25 ps
    EXPECT_NEAR(step.data_p[moved], 1261.25 + 30, 1e-6) << "first edge of phase 4 after line 3 goes off";
}

TEST(ModelClocks, down_step_latency) {
    const Step step = run(4, 3, 1000);
    int moved = -1;
    for (std::size_t p = 1; p < step.data_p.size(); ++p) {
        const double period = step.data_p[p] - step.data_p[p - 1];
        if (std::fabs(period - 125) > 1e-6) {
            EXPECT_TRUE(moved < 0) << "one short period";
            EXPECT_NEAR(period, 125 - edesel::phase_step_ps, 1e-9) << "one step earlier";
            moved = static_cast<int>(p);
        }
    }
    EXPECT_TRUE(moved > 0) << "the edge moved";
    // line 3 turns on at the first ph11 edge after the change, 1065.9 ps, and phase 3 rises next
    // at 1128.4 ps, merged with phase 4 which is still on
    EXPECT_NEAR(step.data_p[moved], 1128.4375 + 30, 1e-6) << "first edge of phase 3 after line 3 goes on";
}

TEST(ModelClocks, wrap_is_an_ordinary_step) {
    for (auto [from, to, sign] : {std::tuple{15, 0, 1}, std::tuple{0, 15, -1}}) {
        const Step step = run(from, to, 1000);
        int moves = 0;
        for (std::size_t p = 1; p < step.data_p.size(); ++p) {
            const double period = step.data_p[p] - step.data_p[p - 1];
            EXPECT_NEAR(step.data_n[p] - step.data_p[p], 62.5, 1e-9) << "clk_dn follows";
            if (std::fabs(period - 125) < 1e-6) continue;
            ++moves;
            EXPECT_NEAR(period, 125 + sign * edesel::phase_step_ps, 1e-9) << "one step across the wrap";
        }
        EXPECT_TRUE(moves == 1) << "one moved period across the wrap from " + std::to_string(from);
    }
}

TEST(ModelClocks, slewing_codes_never_drop_a_pulse) {
    const edesel::ClockEdges edges = test_edges();
    edesel::SamplingClocks clocks(edges, 0, 4);
    int code = 0;
    double previous = -1;
    for (int p = 0; p < 400; ++p) {
        // a step every four periods, up for the first half and down after
        if (p % 4 == 0 && p > 0) {
            code = (code + (p < 200 ? 1 : 15)) % 16;
            const double when = clocks.peek_data_edge() + 50;
            clocks.data_codes().set(when, code);
            clocks.edge_codes().set(when, (code + 4) % 16);
        }
        const edesel::PeriodEdges e = clocks.next_period();
        if (previous > 0) {
            const double period = e.data_p - previous;
            EXPECT_TRUE(std::fabs(period - 125) < edesel::phase_step_ps + 1e-6)
                << "period " + std::to_string(period) + " at " + std::to_string(p);
        }
        EXPECT_TRUE(e.data_p < e.edge_p && e.edge_p < e.data_n && e.data_n < e.edge_n) << "clock order";
        previous = e.data_p;
    }
}

TEST(ModelClocks, edge_table_read_as_its_own_code) {
    edesel::ClockEdges edges = test_edges();
    for (int code = 0; code < 16; ++code)
        edges.edge_ps[edesel::edge_p][code] = std::fmod(edges.edge_ps[edesel::data_p][code] + 31.25, 125);
    EXPECT_THROW(edesel::SamplingClocks clocks(edges, 0, 4), std::runtime_error)
        << "an edge table four steps from the data table fails";
}

// The logic leaves reset with both codes at 0, so for a while the edge mux runs at the data mux's
// code, and where the edge mux is the faster of the two its edge comes just before clk_dp. That
// edge must not push the edge clocks a period ahead of the data clocks for good, in either order.
TEST(ModelClocks, edge_clocks_stay_in_their_period_after_a_start_at_the_data_code) {
    for (double lead : {-0.5, 0.0, 0.5}) {
        const edesel::ClockEdges edges = test_edges(lead);
        edesel::SamplingClocks clocks(edges, 0, 0);
        clocks.edge_codes().set(0, 4);
        for (int p = 0; p < 40; ++p) {
            const edesel::PeriodEdges e = clocks.next_period();
            if (p < 8) continue;
            EXPECT_NEAR(e.edge_p - e.data_p, 4 * edesel::phase_step_ps + lead, 1e-9)
                << "clk_ep four steps after clk_dp, edge mux " + std::to_string(lead) + " ps from the data mux";
            EXPECT_NEAR(e.edge_n - e.data_n, 4 * edesel::phase_step_ps + lead, 1e-9)
                << "clk_en four steps after clk_dn";
        }
    }
}
