#define LOOP_LATENCY_NO_MAIN
#include "loop_latency.cpp"

#include <cmath>
#include <functional>

#include <gtest/gtest.h>

#include "prbs.hpp"
#include "scratch.hpp"
#include "expect_failure.hpp"

namespace {

const double ps = 1e-12;
const double vdd = 0.7;

// A lane whose clk_dp rises at 40 ps + m 125 ps, whose d0 decides 20 ps after its clock, and
// whose c2p rises 60 ps after a clk_dp rise. din0..din3 of the group at a c2p rise hold the d0
// bits of the clocks lag + 3 down to lag before the last clk_dp rise. The edge code moves one
// step at each of the two c2p rises after `after`, logic ps later, its predecode line decode ps
// after the pins, and the edge clocks take the new phase switch ps after the predecode line.
struct Lane {
    long lag = 5;
    int first_code = 7;
    int direction = -1;
    double after = 3000 * ps;
    double logic = 229 * ps;
    double decode = 20 * ps;
    double switch_first = 100 * ps;
    double switch_second = 100 * ps;
    double stop = 6000 * ps;
};

double clock_edge(long m) { return 40 * ps + m * 125 * ps; }
double c2_edge(long g) { return 100 * ps + g * 500 * ps; }

double square(double first_rise, double cycle, double high, double t) {
    double phase = std::fmod(t - first_rise + 100 * cycle, cycle);
    if (phase < 10 * ps) return vdd * phase / (10 * ps);
    if (phase < high) return vdd;
    if (phase < high + 10 * ps) return vdd * (1 - (phase - high) / (10 * ps));
    return 0;
}

struct Record {
    std::vector<std::string> names;
    std::vector<std::vector<double>> rows;
    std::vector<double> pin_changes;
    std::vector<double> new_edges;
    std::vector<double> step_c2;
};

Record record(const Lane& lane) {
    const std::vector<int> bits = edesel::prbs7_sequence(127);
    auto bit = [&](long m) { return bits[static_cast<std::size_t>(((m % 127) + 127) % 127)]; };

    Record out;
    // the c2p rises after `after`, the pin changes, the predecode arrivals and the clock switches
    long first_group = static_cast<long>(std::ceil((lane.after - 100 * ps) / (500 * ps)));
    std::vector<int> codes = {lane.first_code, (lane.first_code + lane.direction + 16) % 16,
                              (lane.first_code + 2 * lane.direction + 32) % 16};
    std::vector<double> switches;
    for (int k = 0; k < 2; ++k) {
        const double c2 = c2_edge(first_group + k);
        out.step_c2.push_back(c2);
        out.pin_changes.push_back(c2 + lane.logic);
        switches.push_back(c2 + lane.logic + lane.decode + (k == 0 ? lane.switch_first : lane.switch_second));
    }
    auto code_at = [&](double t) {
        int code = codes[0];
        for (int k = 0; k < 2; ++k)
            if (t >= out.pin_changes[k]) code = codes[k + 1];
        return code;
    };
    auto decoded_at = [&](double t) {
        int code = codes[0];
        for (int k = 0; k < 2; ++k)
            if (t >= out.pin_changes[k] + lane.decode) code = codes[k + 1];
        return code;
    };
    // the edge clock's rise n moves to the phase of the code in force at its switch
    auto edge_rise = [&](long n) {
        const double base = 70 * ps + n * 125 * ps;
        int code = codes[0];
        for (int k = 0; k < 2; ++k)
            if (base >= switches[k]) code = codes[k + 1];
        return base + code * 125 * ps / 16;
    };
    for (long n = 0; n * 125 * ps < lane.stop && out.new_edges.size() < 2; ++n)
        if (70 * ps + n * 125 * ps >= switches[out.new_edges.size()]) out.new_edges.push_back(edge_rise(n));

    out.names = {"v(c2p)", "v(clk_dp)", "d0", "v(din0)", "v(din1)", "v(din2)", "v(din3)", "v(se0)", "v(se1)", "v(se2)",
                 "v(se3)", "clk_ep", "clk_en", "lo0", "lo1", "lo2", "lo3", "hi0", "hi1", "hi2", "hi3"};
    for (double t = 0; t <= lane.stop; t += 0.5 * ps) {
        std::vector<double> row = {t, square(c2_edge(0), 500 * ps, 250 * ps, t), square(clock_edge(0), 125 * ps, 62.5 * ps, t)};

        const long m = static_cast<long>(std::floor((t - clock_edge(0) - 20 * ps) / (125 * ps)));
        double d0 = bit(m) ? vdd : 0;
        const double since = t - clock_edge(m) - 20 * ps;
        if (m > 0 && bit(m) != bit(m - 1) && since < 10 * ps) d0 = bit(m) ? vdd * since / (10 * ps) : vdd * (1 - since / (10 * ps));
        row.push_back(d0);

        // din changes 250 ps after each c2p rise to the group that the next rise takes
        const long g = static_cast<long>(std::floor((t - c2_edge(0) - 250 * ps) / (500 * ps))) + 1;
        const long last_clock = static_cast<long>(std::floor((c2_edge(g) - clock_edge(0)) / (125 * ps) - 1e-9));
        for (int i = 0; i < 4; ++i) row.push_back(bit(last_clock - lane.lag - 3 + i) ? vdd : 0);

        const int pins = edesel::binary_to_gray(code_at(t));
        for (int i = 0; i < 4; ++i) row.push_back((pins >> i) & 1 ? vdd : 0);

        double edge_level = 0;
        for (long n = static_cast<long>(t / (125 * ps)) - 2; n <= static_cast<long>(t / (125 * ps)) + 1; ++n)
            edge_level = std::max(edge_level, square(edge_rise(n), 1e-6, 62.5 * ps, t));
        row.push_back(edge_level);
        double edge_n = 0;
        for (long n = static_cast<long>(t / (125 * ps)) - 2; n <= static_cast<long>(t / (125 * ps)) + 1; ++n)
            edge_n = std::max(edge_n, square(edge_rise(n) + 62.5 * ps, 1e-6, 62.5 * ps, t));
        row.push_back(edge_n);

        const int decoded = edesel::binary_to_gray(decoded_at(t));
        for (int i = 0; i < 4; ++i) row.push_back((decoded & 3) == i ? vdd : 0);
        for (int i = 0; i < 4; ++i) row.push_back((decoded >> 2) == i ? vdd : 0);
        out.rows.push_back(row);
    }
    return out;
}

edesel::WaveTable table(const Record& r) {
    edesel::WaveTable t;
    t.source = "generated lane";
    t.scale_name = "time";
    t.names = r.names;
    t.columns.assign(r.names.size(), {});
    for (const auto& row : r.rows) {
        t.scale.push_back(row[0]);
        for (std::size_t i = 1; i < row.size(); ++i) t.columns[i - 1].push_back(row[i]);
    }
    return t;
}

loop_latency::Options options(const Lane& lane) {
    loop_latency::Options o;
    o.threshold = vdd / 2;
    o.start = 1000 * ps;
    o.after = lane.after;
    return o;
}

}  // namespace

TEST(LoopLatency, known_delays_of_two_steps_down) {
    const Lane lane;
    const Record r = record(lane);
    const loop_latency::Result result = loop_latency::measure(table(r), options(lane));
    ASSERT_EQ(result.steps.size(), 2u);
    EXPECT_EQ(result.steps[0].old_code, 7);
    EXPECT_EQ(result.steps[0].new_code, 6);
    EXPECT_EQ(result.steps[1].new_code, 5);
    for (int k = 0; k < 2; ++k) {
        EXPECT_NEAR(result.steps[k].c2_edge / ps, r.step_c2[k] / ps + 5, 0.5) << "c2p crosses mid-swing 5 ps in";
        EXPECT_NEAR(result.steps[k].logic_delay / ps, 224, 0.5);
        EXPECT_NEAR(result.steps[k].decode_delay / ps, 224 + 20, 0.5);
        EXPECT_NEAR(result.steps[k].new_edge / ps, r.new_edges[k] / ps + 5, 0.5);
    }
    // the oldest bit is decided 20 ps after a clock 1060 ps before its c2p rise
    EXPECT_NEAR(result.din_latency / ps, 1040, 0.5);
    EXPECT_EQ(result.din_latency_c2, 3);
    EXPECT_NEAR(result.group_span / ps, 1060, 0.5);
    EXPECT_EQ(result.model_din_cycles, 2);
    EXPECT_NEAR(result.model_code_delay / ps, 60 + 244, 0.5);
    EXPECT_NEAR(result.votes_start / ps, r.new_edges[1] / ps + 5 + 1040, 1.0);
}

TEST(LoopLatency, steps_up_take_the_later_phase) {
    Lane lane;
    lane.first_code = 4;
    lane.direction = 1;
    const Record r = record(lane);
    const loop_latency::Result result = loop_latency::measure(table(r), options(lane));
    EXPECT_EQ(result.steps[0].new_code, 5);
    EXPECT_EQ(result.steps[1].new_code, 6);
    for (int k = 0; k < 2; ++k) EXPECT_NEAR(result.steps[k].new_edge / ps, r.new_edges[k] / ps + 5, 0.5);
}

TEST(LoopLatency, a_longer_lag_is_one_more_cycle) {
    Lane lane;
    lane.lag = 9;
    const loop_latency::Result result = loop_latency::measure(table(record(lane)), options(lane));
    EXPECT_NEAR(result.din_latency / ps, 1540, 0.5);
    EXPECT_EQ(result.din_latency_c2, 4);
    EXPECT_EQ(result.model_din_cycles, 3);
    EXPECT_NEAR(result.model_code_delay / ps, 60 + 244, 0.5);
}

TEST(LoopLatency, the_slower_step_sets_the_code_delay_in_either_order) {
    for (bool first_slow : {true, false}) {
        Lane lane;
        lane.switch_first = first_slow ? 230 * ps : 100 * ps;
        lane.switch_second = first_slow ? 100 * ps : 230 * ps;
        const Record r = record(lane);
        const loop_latency::Result result = loop_latency::measure(table(r), options(lane));
        const double first = result.steps[0].code_delay, second = result.steps[1].code_delay;
        EXPECT_NEAR(first / ps, (r.new_edges[0] - r.step_c2[0]) / ps, 0.5) << "both crossings 5 ps in";
        EXPECT_NEAR(second / ps, (r.new_edges[1] - r.step_c2[1]) / ps, 0.5);
        EXPECT_EQ(first > second, first_slow) << "the slow step is the one given";
    }
}

TEST(LoopLatency, missing_or_wrong_input_fails) {
    const Lane lane;
    Record r = record(lane);

    Record no_decoder = r;
    no_decoder.names[14] = "x1";
    expect_failure([&] { loop_latency::measure(table(no_decoder), options(lane)); }, "lo");

    Record scrambled = r;
    for (std::size_t i = 0; i < scrambled.rows.size(); ++i) scrambled.rows[i][4] = (i / 700) % 3 == 0 ? vdd : 0;
    expect_failure([&] { loop_latency::measure(table(scrambled), options(lane)); }, "no lag");

    loop_latency::Options late = options(lane);
    late.after = r.pin_changes[0] + 10 * ps;
    expect_failure([&] { loop_latency::measure(table(r), late); }, "1 code pin changes");

    scratch::Directory directory;
    const std::string path = directory.file("garbled.txt");
    {
        std::ofstream file(path);
        file << " time v(c2p)\n0 0\n1e-12 zero\n";
    }
    EXPECT_THROW(edesel::read_wrdata(path), std::runtime_error);
}
