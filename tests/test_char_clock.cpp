#define CHAR_CLOCK_NO_MAIN
#include "char_clock.cpp"

#include <gtest/gtest.h>

#include "scratch.hpp"

namespace {

const double period = 125;
const double vdd = 0.7;
const double first = 562.5, hold = 257.8125, edge_delay = 15.625;

// a trapezoid clock with 10 ps edges whose rising mid-swing crossing is at rise modulo the period
double trapezoid(double t, double rise) {
    const double x = std::fmod(t - rise + 5 + 100 * period, period);
    if (x < 10) return vdd * x / 10;
    if (x < 62.5) return vdd;
    if (x < 72.5) return vdd * (1 - (x - 62.5) / 10);
    return 0;
}

double phase_rise(int k) { return 105 + k * period / 16; }

// the first rising edge of phase k after t
double next_rise(int k, double t) { return phase_rise(k) + period * std::ceil((t - phase_rise(k)) / period); }

// One phase_mux16 as its synchroniser behaves. Line j gates phase[j] onto clkp and opposite[j]
// onto clkn, ph(j) and ph(j+8) when wired right. It takes a select change on the first rise of
// opposite[j] at least 20 ps after it, its enable rises 20 ps after that edge and falls 35 ps
// after the second edge after the change away, and the clkn enable follows at the next rise of
// phase[j]. Each first-level gate reaches the output after its own delay.
struct Mux {
    int offset = 0;
    double delay = 0;
    std::array<int, 16> phase{}, opposite{}, decode{};
    std::array<double, 16> delay_p{}, delay_n{};
    double on_edges = 1, off_edges = 2;
    // clkp pulses of a new line that start before clkn takes the same code come this much early,
    // as the cross-coupled pair moves them
    double moved_ps = 0;
    std::array<std::vector<std::pair<double, double>>, 16> enable, enable_n;

    void schedule() {
        for (auto& spans : enable) spans.clear();
        for (auto& spans : enable_n) spans.clear();
        for (int segment = 0; segment < 16; ++segment) {
            const int line = decode[(segment + offset) % 16];
            const int clock = opposite[line];
            const double change = first + delay + (segment - 1) * hold;
            const double next = first + delay + segment * hold;
            double on = -1e9, off = 1e9;
            if (segment > 0) on = next_rise(clock, change + 20) + (on_edges - 1) * period + 20;
            if (segment < 15) off = next_rise(clock, next + 20) + (off_edges - 1) * period + 35;
            enable[line].emplace_back(on, off);
            enable_n[line].emplace_back(segment > 0 ? next_rise(phase[line], on) : on,
                                        segment < 15 ? next_rise(phase[line], off) : off);
        }
    }

    static bool within(const std::vector<std::pair<double, double>>& spans, double t) {
        for (const auto& [from, to] : spans)
            if (t >= from && t < to) return true;
        return false;
    }

    double gate(int line, bool n, double t) const {
        const bool on = within(n ? enable_n[line] : enable[line], t);
        const int k = n ? opposite[line] : phase[line];
        double shift = 0;
        if (!n)
            for (std::size_t i = 0; i < enable[line].size(); ++i)
                if (t >= enable[line][i].first && t < enable_n[line][i].first) shift = moved_ps;
        return on ? vdd - trapezoid(t + shift, phase_rise(k)) : vdd;
    }

    double output(bool n, double t) const {
        double v = 0;
        for (int line = 0; line < 16; ++line) v = std::max(v, vdd - gate(line, n, t - (n ? delay_n : delay_p)[line]));
        return v;
    }

    // the rising edge of clkp or clkn at a code, modulo the period
    double expected(int code, bool n) const {
        return char_clock::modulo(phase_rise(n ? opposite[code] : phase[code]) + (n ? delay_n : delay_p)[code], period);
    }
};

struct Lane {
    Mux data, edge;
};

Lane lane() {
    Lane l;
    for (int j = 0; j < 16; ++j) {
        l.data.phase[j] = l.edge.phase[j] = j;
        l.data.opposite[j] = l.edge.opposite[j] = (j + 8) % 16;
        l.data.decode[j] = l.edge.decode[j] = j;
        l.data.delay_p[j] = 60 + 0.3 * j + (j == 7 ? 2.0 : 0.0);
        l.data.delay_n[j] = 61 + 0.2 * j;
        l.edge.delay_p[j] = 59 + 0.1 * j + (j == 11 ? 1.5 : 0.0);
        l.edge.delay_n[j] = 58 + 0.15 * j;
    }
    l.edge.offset = 2;
    l.edge.delay = edge_delay;
    return l;
}

const double record_end = first + edge_delay + 14 * hold + 105 + 257.8125 + 155;

std::string write_lane(const scratch::Directory& directory, Lane l, double stop = record_end) {
    l.data.schedule();
    l.edge.schedule();
    std::vector<std::string> names = {"time", "v(clk_dp)", "v(clk_dn)", "v(clk_ep)", "v(clk_en)"};
    for (std::size_t output = 0; output < 4; ++output)
        for (int line = 0; line < 16; ++line) names.push_back("v(" + char_clock::gate_name(output, line) + ")");
    std::vector<std::vector<double>> rows;
    for (double t = 0; t <= stop + 1e-9; t += 1) {
        std::vector<double> row = {t * 1e-12, l.data.output(false, t), l.data.output(true, t), l.edge.output(false, t),
                                   l.edge.output(true, t)};
        for (int output = 0; output < 4; ++output)
            for (int line = 0; line < 16; ++line) row.push_back((output < 2 ? l.data : l.edge).gate(line, output % 2 == 1, t));
        rows.push_back(row);
    }
    return scratch::write_table(directory.file("clocks.txt"), names, rows);
}

char_clock::Options options() {
    char_clock::Options o;
    o.first_ps = first;
    o.hold_ps = hold;
    o.edge_delay_ps = edge_delay;
    o.edge_offset = 2;
    o.threshold = vdd / 2;
    o.rows = "unused";
    o.shapes = "unused";
    return o;
}

bool scan_fails(const std::string& path, const std::string& message) {
    try {
        char_clock::scan(edesel::read_wrdata(path), options());
    } catch (const std::runtime_error& error) {
        return scratch::contains(error.what(), message);
    }
    return false;
}

}  // namespace

TEST(CharClock, edge_of_each_line_alone_at_every_code) {
    scratch::Directory directory;
    const Lane l = lane();
    const auto result = char_clock::scan(edesel::read_wrdata(write_lane(directory, l)), options());
    const Mux* muxes[4] = {&l.data, &l.data, &l.edge, &l.edge};
    for (int output = 0; output < 4; ++output)
        for (int code = 0; code < 16; ++code) {
            const std::string where = char_clock::outputs[output] + " code " + std::to_string(code);
            EXPECT_NEAR(result.edge[output][code], muxes[output]->expected(code, output % 2 == 1), 0.01) << where;
            EXPECT_TRUE(result.line[output][code] == code) << where + " read from its own line";
        }
    EXPECT_TRUE(result.odd == 0) << "every edge read from its line alone";

    // the next line comes on a period before the old one goes off, so clkp of each mux has one
    // pulse of its line alone, before clkn steps, at every code but the first and the last
    EXPECT_EQ(result.first_pulse, 28) << "codes 1 to 14 of clk_dp and clk_ep read at their first pulse";

    // 10 ps linear edges give 6 ps from 20 to 80 %, and the high phase is half a period
    for (int output = 0; output < 4; ++output) {
        EXPECT_NEAR(result.shape[output].rise, 6, 0.05) << char_clock::outputs[output] + " rise";
        EXPECT_NEAR(result.shape[output].fall, 6, 0.05) << char_clock::outputs[output] + " fall";
        EXPECT_NEAR(result.shape[output].high, 62.5, 0.05) << char_clock::outputs[output] + " high";
    }

    // the waveform is one period around the edge, crossing half the supply there
    const auto& waveform = result.waveform[0];
    ASSERT_TRUE(waveform.size() > 100) << "waveform points";
    EXPECT_NEAR(waveform.front().first, -40, 1) << "starts 40 ps before the edge";
    EXPECT_NEAR(waveform.back().first, 85, 1) << "ends 85 ps after it";
}

TEST(CharClock, pulse_moved_before_the_other_output_steps_is_not_read) {
    // the old line goes off at the edge where the new one comes on, clkp takes each code half a
    // period before clkn, and its first pulse comes 2.7 ps early
    scratch::Directory directory;
    Lane l = lane();
    l.data.off_edges = l.edge.off_edges = 1;
    l.data.moved_ps = 2.7;
    const auto result = char_clock::scan(edesel::read_wrdata(write_lane(directory, l)), options());
    for (int code = 1; code < 16; ++code) {
        EXPECT_NEAR(result.edge[0][code], l.data.expected(code, false), 0.01) << "clk_dp code " << code;
        EXPECT_NEAR(result.edge[1][code], l.data.expected(code, true), 0.01) << "clk_dn code " << code;
    }
    EXPECT_EQ(result.first_pulse, 0) << "every code read after both outputs stepped";
    EXPECT_EQ(result.odd, 0);
}

TEST(CharClock, merged_pulses_are_not_read) {
    // with the old line on for a period longer, no code has a pulse of its line alone
    scratch::Directory directory;
    Lane l = lane();
    l.data.off_edges = 3;
    EXPECT_TRUE(scan_fails(write_lane(directory, l), "no rising edge driven by one line alone"))
        << "an old line still on until the next line comes on must fail";
}

TEST(CharClock, odd_edge_of_a_miswired_line_is_kept) {
    // line 5 of both muxes takes its two phases the wrong way round, so its synchroniser runs on
    // ph5 and both outputs come half a period late at code 5
    scratch::Directory directory;
    Lane l = lane();
    l.data.phase[5] = l.edge.phase[5] = 13;
    l.data.opposite[5] = l.edge.opposite[5] = 5;
    const auto result = char_clock::scan(edesel::read_wrdata(write_lane(directory, l)), options());
    for (int output = 0; output < 4; ++output)
        for (int code = 4; code <= 6; ++code)
            EXPECT_NEAR(result.edge[output][code], (output < 2 ? l.data : l.edge).expected(code, output % 2 == 1), 0.01)
                << char_clock::outputs[output] + " code " + std::to_string(code);
    const auto s = char_clock::spacing(result, period);
    EXPECT_NEAR(s.largest_step_ps, -54.5875, 0.01) << "clk_ep steps back by half a period less one phase and its delay";
    EXPECT_TRUE(s.largest_step_code == 4 || s.largest_step_code == 5) << "at the miswired code";

    // with only the clkp phase miswired, the synchroniser cuts the last pulse of line 5 short and
    // the next code is read from the pulse after it, which is counted as crowded
    Lane cut = lane();
    cut.data.phase[5] = cut.edge.phase[5] = 13;
    const auto crowded = char_clock::scan(edesel::read_wrdata(write_lane(directory, cut)), options());
    EXPECT_NEAR(crowded.edge[0][5], cut.data.expected(5, false), 0.01) << "clk_dp at code 5 from ph13";
    EXPECT_NEAR(crowded.edge[0][6], cut.data.expected(6, false), 0.01) << "clk_dp at code 6 after the cut pulse";
    EXPECT_NEAR(crowded.edge[1][5], cut.data.expected(5, true), 0.01) << "clk_dn at code 5 untouched";
    EXPECT_TRUE(crowded.odd > 0) << "codes read from a crowded edge are counted";

    // a decode that gives code 9 of the data mux the line of code 8 keeps that line's edge
    Lane same = lane();
    same.data.decode[9] = 8;
    const auto repeated = char_clock::scan(edesel::read_wrdata(write_lane(directory, same)), options());
    EXPECT_NEAR(repeated.edge[0][9], same.data.expected(8, false), 0.01) << "clk_dp at code 9 from line 8";
    EXPECT_NEAR(repeated.edge[0][10], same.data.expected(10, false), 0.01) << "clk_dp at code 10 from its line";
    EXPECT_TRUE(repeated.line[0][9] == 8 && repeated.odd == 2) << "both data outputs at code 9 counted";
}

TEST(CharClock, pulse_shape_of_unequal_edges) {
    std::vector<double> time, value;
    for (double t = 0; t <= 300; t += 0.25) {
        double v = 0;
        if (t >= 100 && t < 120) v = vdd * (t - 100) / 20;
        else if (t >= 120 && t < 160) v = vdd;
        else if (t >= 160 && t < 170) v = vdd * (1 - (t - 160) / 10);
        time.push_back(t * 1e-12);
        value.push_back(v);
    }
    const auto s = char_clock::pulse_shape(time, value, 110, 0, vdd, period);
    EXPECT_NEAR(s.rise, 12, 0.01) << "20 ps edge";
    EXPECT_NEAR(s.fall, 6, 0.01) << "10 ps edge";
    EXPECT_NEAR(s.high, 55, 0.01) << "from 110 to 165 ps";
}

TEST(CharClock, code_ordering_of_the_edge_mux) {
    // the edge mux runs two codes ahead, so its row k comes from segment k - 2
    scratch::Directory directory;
    const Lane l = lane();
    const auto result = char_clock::scan(edesel::read_wrdata(write_lane(directory, l)), options());
    EXPECT_NEAR(result.edge[2][11], l.edge.expected(11, false), 0.01) << "edge code 11 with its extra delay";
    EXPECT_NEAR(result.edge[2][0], l.edge.expected(0, false), 0.01) << "edge code 0 in segment 14";
    EXPECT_TRUE(std::fabs(result.edge[2][2] - result.edge[2][1]) > 5) << "codes 1 and 2 differ by a step";
    EXPECT_TRUE(result.line[2][1] == 1 && result.line[2][2] == 2) << "each from its own line";
}

TEST(CharClock, spacing_summary_picks_the_worst_either_way) {
    char_clock::Result r;
    for (int k = 0; k < 16; ++k) {
        r.edge[0][k] = char_clock::modulo(10 + k * period / 16, period);
        r.edge[1][k] = char_clock::modulo(r.edge[0][k] + period / 2, period);
        r.edge[2][(k + 4) % 16] = char_clock::modulo(r.edge[0][k] + period / 4, period);
        r.edge[3][(k + 4) % 16] = char_clock::modulo(r.edge[1][k] + period / 4, period);
    }
    char_clock::Result a = r, b = r;
    a.edge[2][(2 + 4) % 16] += 3;
    a.edge[2][(9 + 4) % 16] -= 5;
    b.edge[2][(2 + 4) % 16] -= 5;
    b.edge[2][(9 + 4) % 16] += 3;
    EXPECT_NEAR(char_clock::spacing(a, period).worst_edge_spacing_error_ps, -5, 1e-9) << "worst later";
    EXPECT_NEAR(char_clock::spacing(b, period).worst_edge_spacing_error_ps, -5, 1e-9) << "worst earlier";
    EXPECT_NEAR(char_clock::spacing(r, period).worst_odd_skew_ps, 0, 1e-9) << "no skew";
    EXPECT_NEAR(char_clock::spacing(r, period).largest_step_ps, period / 16, 1e-9) << "one phase step";
    char_clock::Result c = r;
    c.edge[1][5] += 4;
    c.edge[1][12] -= 2;
    EXPECT_NEAR(char_clock::spacing(c, period).worst_odd_skew_ps, 4, 1e-9) << "skew";

    // the largest step over every output, a long one on clk_en before or after a short one on clk_dp
    char_clock::Result d = r, e = r;
    d.edge[0][3] -= 6;
    d.edge[3][12] += 9;
    e.edge[0][12] += 9;
    e.edge[3][3] -= 6;
    const auto sd = char_clock::spacing(d, period), se = char_clock::spacing(e, period);
    EXPECT_NEAR(sd.largest_step_ps, period / 16 + 9, 1e-9) << "clk_en step into code 12";
    EXPECT_TRUE(sd.largest_step_output == 3 && sd.largest_step_code == 11) << "found on clk_en";
    EXPECT_NEAR(se.largest_step_ps, period / 16 + 9, 1e-9) << "clk_dp step into code 12";
    EXPECT_TRUE(se.largest_step_output == 0 && se.largest_step_code == 11) << "found on clk_dp";
}

namespace {

// clk_dp with the pulse of the first code at cause ph0 + periods x 125 ps moved by shift
edesel::WaveTable first_code_moved(const scratch::Directory& directory, const std::vector<std::pair<int, double>>& moves) {
    const Lane l = lane();
    edesel::WaveTable table = edesel::read_wrdata(write_lane(directory, l));
    const auto& time = table.scale;
    auto& clock = table.columns[static_cast<std::size_t>(table.find("clk_dp"))];
    const std::vector<double> original = clock;
    for (const auto& [periods, shift] : moves) {
        const double edge = 105 + periods * period + l.data.delay_p[0];
        for (std::size_t i = 0; i < time.size(); ++i) {
            const double t = time[i] / 1e-12;
            if (t > edge - 20 && t < edge + 20) clock[i] = edesel::value_at(time, original, (t - shift) * 1e-12);
        }
    }
    return table;
}

bool unsettled(const edesel::WaveTable& table) {
    try {
        char_clock::scan(table, options());
    } catch (const std::runtime_error& error) {
        return scratch::contains(error.what(), "same edge in two periods");
    }
    return false;
}

}  // namespace

TEST(CharClock, unsettled_start_fails) {
    // the last pulse of code 0 before the first change comes 3 ps late, or 0.8 ps early, and the
    // ones before it differ from it and from each other by more than 1 ps
    scratch::Directory directory;
    EXPECT_TRUE(unsettled(first_code_moved(directory, {{4, 3.0}}))) << "a first code that moves by 3 ps must fail";
    EXPECT_TRUE(unsettled(first_code_moved(directory, {{4, -0.8}, {3, 1.3}, {2, -2.4}, {1, 0.4}, {0, 2.6}})))
        << "a first code that never repeats must fail";
    EXPECT_TRUE(!unsettled(first_code_moved(directory, {{3, 0.8}})))
        << "one moved pulse before the last is passed over";
}

TEST(CharClock, bad_input_fails) {
    scratch::Directory directory;
    const std::string waves = write_lane(directory, lane());
    const std::string tail = " --rows " + directory.file("rows.txt") + " --shapes " + directory.file("shapes.txt");
    const std::string schedule = " --first-ps 562.5 --hold-ps 257.8125 --edge-delay-ps 15.625 --edge-offset 2";
    const scratch::Run good = scratch::run_tool("char_clock", waves + schedule + " --threshold 0.35" + tail +
                                                                  " --trace " + directory.file("trace.txt"));
    EXPECT_TRUE(good.status == 0) << "tool ran: " + good.output;
    EXPECT_TRUE(scratch::contains(good.output, "largest_step_ps = ")) << "largest step printed";
    EXPECT_TRUE(std::filesystem::file_size(directory.file("trace.txt")) > 1000) << "trace written";

    const std::vector<std::string> failing = {
        waves + schedule + tail,                                                        // no threshold
        waves + " --first-ps 562.5 --hold-ps 100 --threshold 0.35" + tail,              // hold shorter than a period
        waves + " --first-ps 562.5 --hold-ps 300 --threshold 0.35" + tail,              // schedule past the record
        directory.file("none.txt") + schedule + " --threshold 0.35" + tail,
    };
    for (const std::string& arguments : failing)
        EXPECT_TRUE(scratch::run_tool("char_clock", arguments).status != 0) << "must fail: " + arguments;

    const std::string short_record = write_lane(directory, lane(), 4200);
    EXPECT_TRUE(scratch::run_tool("char_clock", short_record + schedule + " --threshold 0.35" + tail).status != 0)
        << "a record that ends before the last code's edge fails";

    std::vector<std::vector<double>> rows = {{0, 0, 0, 0, 0}, {1e-12, 0, 0, 0, 0}};
    scratch::write_table(directory.file("no_gates.txt"), {"time", "v(clk_dp)", "v(clk_dn)", "v(clk_ep)", "v(clk_en)"}, rows);
    EXPECT_TRUE(scratch::run_tool("char_clock", directory.file("no_gates.txt") + schedule + " --threshold 0.35"
                + tail).status != 0)
        << "a record without the gates fails";

    std::ofstream garbled(directory.file("garbled.txt"));
    garbled << " time v(clk_dp) v(clk_dn)\n 0 0 0\n 1e-12 0.1 nan?\n";
    garbled.close();
    EXPECT_TRUE(scratch::run_tool("char_clock", directory.file("garbled.txt") + schedule + " --threshold 0.35"
                + tail).status != 0)
        << "a garbled record fails";
}
