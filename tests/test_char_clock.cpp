#define CHAR_CLOCK_NO_MAIN
#include "char_clock.cpp"

#include "check.hpp"
#include "scratch.hpp"

namespace {

const double period = 125;
const double vdd = 0.7;
const double first = 1000, dwell = 625;

// a trapezoid clock with 10 ps edges whose rising mid-swing crossing is at rise modulo the period
double trapezoid(double t, double rise) {
    const double x = std::fmod(t - rise + 5 + 100 * period, period);
    if (x < 10) return vdd * x / 10;
    if (x < 62.5) return vdd;
    if (x < 72.5) return vdd * (1 - (x - 62.5) / 10);
    return 0;
}

// a mux output whose line for code k rises at rise[k]; a new line comes on two periods after its
// change and the old one goes off after three, and the output is their or meanwhile
struct Mux {
    std::array<double, 16> rise;
    int offset;
    double off_periods = 3;

    double value(double t) const {
        double v = 0;
        for (int segment = 0; segment < 16; ++segment) {
            const double change = segment == 0 ? -1e9 : first + (segment - 1) * dwell;
            const double next = segment == 15 ? 1e9 : first + segment * dwell;
            const double on = segment == 0 ? -1e9 : change + 2 * period;
            const double off = next + off_periods * period;
            if (t >= on && t < off) v = std::max(v, trapezoid(t, rise[(segment + offset) % 16]));
        }
        return v;
    }
};

struct Lane {
    Mux data_p, data_n, edge_p, edge_n;
};

Lane lane(double edge_delay_extra) {
    Lane l;
    for (int k = 0; k < 16; ++k) {
        const double phase = 105 + k * period / 16;
        l.data_p.rise[k] = phase + 60 + 0.3 * k + (k == 7 ? 2.0 : 0.0);
        l.data_n.rise[k] = phase + period / 2 + 61 + 0.2 * k;
        l.edge_p.rise[k] = phase + 59 + 0.1 * k + (k == 11 ? edge_delay_extra : 0.0);
        l.edge_n.rise[k] = phase + period / 2 + 58 + 0.15 * k;
    }
    l.data_p.offset = l.data_n.offset = 0;
    l.edge_p.offset = l.edge_n.offset = 4;
    return l;
}

std::string write_lane(const scratch::Directory& directory, const Lane& l, double stop = first + 15 * dwell + 2 * period) {
    std::vector<std::vector<double>> rows;
    for (double t = 0; t <= stop + 1e-9; t += 0.5)
        rows.push_back({t * 1e-12, l.data_p.value(t), l.data_n.value(t), l.edge_p.value(t), l.edge_n.value(t)});
    return scratch::write_table(directory.file("clocks.txt"), {"time", "v(clk_dp)", "v(clk_dn)", "v(clk_ep)", "v(clk_en)"},
                                rows);
}

char_clock::Options options() {
    char_clock::Options o;
    o.first_ps = first;
    o.dwell_ps = dwell;
    o.threshold = vdd / 2;
    o.rows = "unused";
    o.shapes = "unused";
    return o;
}

}  // namespace

CHECK_CASE(settled_edge_of_every_code) {
    scratch::Directory directory;
    const Lane l = lane(0);
    const auto result = char_clock::scan(edesel::read_wrdata(write_lane(directory, l)), options());
    const Mux* muxes[4] = {&l.data_p, &l.data_n, &l.edge_p, &l.edge_n};
    for (int output = 0; output < 4; ++output)
        for (int code = 0; code < 16; ++code)
            check::near(result.edge[output][code], char_clock::modulo(muxes[output]->rise[code], period), 0.01,
                        char_clock::outputs[output] + " code " + std::to_string(code));

    // 10 ps linear edges give 6 ps from 20 to 80 %, and the high phase is half a period
    for (int output = 0; output < 4; ++output) {
        check::near(result.shape[output].rise, 6, 0.05, char_clock::outputs[output] + " rise");
        check::near(result.shape[output].fall, 6, 0.05, char_clock::outputs[output] + " fall");
        check::near(result.shape[output].high, 62.5, 0.05, char_clock::outputs[output] + " high");
    }

    // the waveform is one period around the edge, crossing half the supply there
    const auto& waveform = result.waveform[0];
    check::expect(waveform.size() > 200, "waveform points");
    check::near(waveform.front().first, -40, 0.5, "starts 40 ps before the edge");
    check::near(waveform.back().first, 85, 0.5, "ends 85 ps after it");
    for (const auto& [t, v] : waveform)
        if (std::fabs(t) < 0.01) check::near(v, vdd / 2, 0.01, "half supply at the edge");
}

CHECK_CASE(pulse_shape_of_unequal_edges) {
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
    check::near(s.rise, 12, 0.01, "20 ps edge");
    check::near(s.fall, 6, 0.01, "10 ps edge");
    check::near(s.high, 55, 0.01, "from 110 to 165 ps");
}

CHECK_CASE(code_ordering_of_the_edge_mux) {
    // the edge mux runs four codes ahead, so its row k comes from segment k - 4
    scratch::Directory directory;
    const Lane l = lane(0);
    const auto result = char_clock::scan(edesel::read_wrdata(write_lane(directory, l)), options());
    check::near(result.edge[2][4], char_clock::modulo(l.edge_p.rise[4], period), 0.01, "edge code 4 in segment 0");
    check::near(result.edge[2][2], char_clock::modulo(l.edge_p.rise[2], period), 0.01, "edge code 2 in segment 14");
    check::expect(std::fabs(result.edge[2][4] - result.edge[2][3]) > 5, "codes 3 and 4 differ by a step");
}

CHECK_CASE(spacing_summary_picks_the_worst_either_way) {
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
    check::near(char_clock::spacing(a, period).worst_edge_spacing_error_ps, -5, 1e-9, "worst later");
    check::near(char_clock::spacing(b, period).worst_edge_spacing_error_ps, -5, 1e-9, "worst earlier");
    check::near(char_clock::spacing(r, period).worst_odd_skew_ps, 0, 1e-9, "no skew");
    check::near(char_clock::spacing(r, period).largest_step_ps, period / 16, 1e-9, "one phase step");
    char_clock::Result c = r;
    c.edge[1][5] += 4;
    c.edge[1][12] -= 2;
    check::near(char_clock::spacing(c, period).worst_odd_skew_ps, 4, 1e-9, "skew");
}

CHECK_CASE(unsettled_output_fails) {
    scratch::Directory directory;
    Lane l = lane(0);
    l.data_p.off_periods = 5.5;
    bool failed = false;
    try {
        char_clock::scan(edesel::read_wrdata(write_lane(directory, l)), options());
    } catch (const std::runtime_error& error) {
        failed = scratch::contains(error.what(), "did not drive the output alone");
    }
    check::expect(failed, "an old line still on at the end of a code must fail");
}

CHECK_CASE(bad_input_fails) {
    scratch::Directory directory;
    const std::string waves = write_lane(directory, lane(0));
    const std::string tail = " --rows " + directory.file("rows.txt") + " --shapes " + directory.file("shapes.txt");
    const scratch::Run good = scratch::run_tool("char_clock", waves + " --first-ps 1000 --dwell-ps 625 --threshold 0.35" + tail);
    check::expect(good.status == 0, "tool ran: " + good.output);
    check::expect(scratch::contains(good.output, "edge_spacing_error_ps = "), "summary printed");

    const std::vector<std::string> failing = {
        waves + " --first-ps 1000 --dwell-ps 625" + tail,                          // no threshold
        waves + " --first-ps 1000 --dwell-ps 100 --threshold 0.35" + tail,         // dwell shorter than a period
        waves + " --first-ps 1000 --dwell-ps 700 --threshold 0.35" + tail,         // schedule past the record
        directory.file("none.txt") + " --first-ps 1000 --dwell-ps 625 --threshold 0.35" + tail,
    };
    for (const std::string& arguments : failing)
        check::expect(scratch::run_tool("char_clock", arguments).status != 0, "must fail: " + arguments);

    const std::string short_record = write_lane(directory, lane(0), 6000);
    check::expect(scratch::run_tool("char_clock", short_record + " --first-ps 1000 --dwell-ps 625 --threshold 0.35" + tail)
                          .status != 0,
                  "a record that ends early fails");

    std::vector<std::vector<double>> rows = {{0, 0, 0, 0}, {1e-12, 0, 0, 0}};
    scratch::write_table(directory.file("three.txt"), {"time", "v(clk_dp)", "v(clk_dn)", "v(clk_ep)"}, rows);
    check::expect(scratch::run_tool("char_clock", directory.file("three.txt") +
                                                      " --first-ps 1000 --dwell-ps 625 --threshold 0.35" + tail)
                          .status != 0,
                  "a missing output column fails");
}

int main() { return check::run("char_clock"); }
