#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "command_line.hpp"
#include "wrdata.hpp"

namespace char_clock {

const std::array<std::string, 4> outputs = {"clk_dp", "clk_dn", "clk_ep", "clk_en"};

struct Options {
    double first_ps = NAN;
    double dwell_ps = NAN;
    int edge_offset = 4;
    double threshold = NAN;
    double period_ps = 125;
    double tolerance_ps = 0.5;
    double read_from_ps = 30;
    double read_to_ps = 190;
    double min_step_ps = 2;
    double max_step_ps = 20;
    std::string rows;
    std::string shapes;
};

// 20 to 80 % rise, 80 to 20 % fall and the time from the rising to the falling mid-swing
// crossing, in ps
struct Shape {
    double rise = NAN;
    double fall = NAN;
    double high = NAN;
};

struct Result {
    // edge[output][code], modulo the period
    std::array<std::array<double, 16>, 4> edge{};
    // each output's pulse after the edge read at code 14 of its mux's run, and one period of the
    // waveform around that edge, in ps from the edge and volts
    std::array<Shape, 4> shape;
    std::array<std::vector<std::pair<double, double>>, 4> waveform;
};

// the pulse that starts with the rising mid-swing crossing at edge, between rails low and high
inline Shape pulse_shape(const std::vector<double>& time, const std::vector<double>& value, double edge, double low,
                         double high, double period) {
    const double ps = 1e-12;
    auto crossing = [&](double fraction, bool rising, double from) {
        const double level = low + fraction * (high - low);
        for (const auto& c : edesel::level_crossings(time, value, level))
            if (c.rising == rising && c.time / ps > from) return c.time / ps;
        return std::nan("");
    };
    Shape s;
    const double start = edge - period / 4;
    const double fall_mid = crossing(0.5, false, edge);
    s.rise = crossing(0.8, true, start) - crossing(0.2, true, start);
    s.fall = crossing(0.2, false, edge) - crossing(0.8, false, edge);
    s.high = fall_mid - edge;
    if (!(s.rise > 0) || !(s.fall > 0) || !(s.high > 0) || s.high > period)
        throw std::runtime_error("the pulse after the edge at " + std::to_string(edge) + " ps has no clean edges");
    return s;
}

inline double modulo(double value, double period) {
    double folded = std::fmod(value, period);
    if (folded < 0) folded += period;
    return folded;
}

inline Result scan(const edesel::WaveTable& table, const Options& o) {
    if (!std::isfinite(o.first_ps) || !std::isfinite(o.dwell_ps) || !std::isfinite(o.threshold))
        throw std::runtime_error("--first-ps, --dwell-ps and --threshold are all needed");
    if (!(o.dwell_ps > o.read_to_ps + o.period_ps) || !(o.first_ps > 2 * o.period_ps))
        throw std::runtime_error("every code must be held longer than one period");
    const double ps = 1e-12;
    const auto& time = table.scale;
    const double record_end = time.back() / ps;
    if (record_end < o.first_ps + 15 * o.dwell_ps + o.read_from_ps + o.period_ps)
        throw std::runtime_error(table.source + ": the record ends at " + std::to_string(record_end) +
                                 " ps, before the last code was held as long as the others");

    Result result;
    for (std::size_t output = 0; output < outputs.size(); ++output) {
        const auto& values = table.column(outputs[output]);
        std::vector<double> rises;
        for (const auto& crossing : edesel::level_crossings(time, values, o.threshold))
            if (crossing.rising) rises.push_back(crossing.time / ps);

        double settled = NAN;
        for (int segment = 0; segment < 16; ++segment) {
            // a code's edge is read just after the next change: the select edges move output edges
            // that are on their way through the tree (2 ps at 30 ps before the change), and the
            // next code's line comes on no sooner than a synchroniser period after its change
            const double change = o.first_ps + segment * o.dwell_ps;
            double edge = NAN, earlier = NAN;
            for (double rise : rises) {
                if (rise > change + o.read_from_ps && rise <= change + o.read_to_ps) {
                    edge = rise;
                    break;
                }
                if (rise <= change - 2 * o.read_from_ps) earlier = rise;
            }
            const std::string where = outputs[output] + " at the code held before select change " + std::to_string(segment + 1);
            if (!std::isfinite(edge)) throw std::runtime_error(where + ": no rising edge to read");

            // while the old line is still on, the output rises with the earlier phase, so an edge one
            // step later than the last code's shows the new line alone
            if (segment == 0) {
                if (!std::isfinite(earlier) || std::fabs(modulo(edge - earlier + o.period_ps / 2, o.period_ps) - o.period_ps / 2) > o.tolerance_ps)
                    throw std::runtime_error(where + ": the first code's edges before and after the change differ");
            } else {
                const double step = modulo(edge - settled, o.period_ps);
                if (step < o.min_step_ps || step > o.max_step_ps)
                    throw std::runtime_error(where + ": the edge moved " + std::to_string(step) +
                                             " ps from the last code's, so the new line did not drive the output alone");
            }
            settled = edge;
            const int code = output < 2 ? segment : (segment + o.edge_offset) % 16;
            result.edge[output][code] = modulo(edge, o.period_ps);
            if (segment == 14) {
                double low = values.front(), high = values.front();
                for (double v : values) {
                    low = std::min(low, v);
                    high = std::max(high, v);
                }
                result.shape[output] = pulse_shape(time, values, edge, low, high, o.period_ps);
                for (std::size_t i = 0; i < time.size(); ++i) {
                    const double t = time[i] / ps - edge;
                    if (t >= -0.32 * o.period_ps && t <= 0.68 * o.period_ps)
                        result.waveform[output].emplace_back(t, values[i]);
                }
            }
        }
    }
    return result;
}

// spacing of data and edge clocks, and their even/odd skew, over every code
struct Spacing {
    double worst_edge_spacing_error_ps = 0;
    double worst_odd_skew_ps = 0;
    double largest_step_ps = 0;
};

inline double centred(double value, double period) {
    double folded = modulo(value, period);
    if (folded >= period / 2) folded -= period;
    return folded;
}

inline Spacing spacing(const Result& r, double period) {
    Spacing s;
    auto worse = [](double& worst, double value) {
        if (std::fabs(value) > std::fabs(worst)) worst = value;
    };
    for (int code = 0; code < 16; ++code) {
        const int edge_code = (code + 4) % 16;
        worse(s.worst_edge_spacing_error_ps, centred(r.edge[2][edge_code] - r.edge[0][code] - period / 4, period));
        worse(s.worst_odd_skew_ps, centred(r.edge[1][code] - r.edge[0][code] - period / 2, period));
        worse(s.largest_step_ps, centred(r.edge[0][(code + 1) % 16] - r.edge[0][code], period));
    }
    return s;
}

inline void write_rows(std::ostream& out, const Result& r) {
    char line[128];
    for (int code = 0; code < 16; ++code) {
        std::snprintf(line, sizeof line, "%d %.3f %.3f %.3f %.3f\n", code, r.edge[0][code], r.edge[1][code],
                      r.edge[2][code], r.edge[3][code]);
        out << line;
    }
}

inline void write_shapes(std::ostream& out, const Result& r) {
    char line[96];
    for (std::size_t output = 0; output < outputs.size(); ++output)
        for (const auto& [t, v] : r.waveform[output]) {
            std::snprintf(line, sizeof line, "%s %.4f %.6f\n", outputs[output].c_str(), t, v);
            out << line;
        }
}

inline Options parse(int argc, char** argv, std::string& path) {
    Options o;
    path = edesel::parse_command_line(argc, argv, [&](const std::string& name, const std::string& value) {
        auto number = [&] { return edesel::number_argument(name, value); };
        if (name == "--first-ps") o.first_ps = number();
        else if (name == "--dwell-ps") o.dwell_ps = number();
        else if (name == "--edge-offset") o.edge_offset = static_cast<int>(number());
        else if (name == "--threshold") o.threshold = number();
        else if (name == "--period-ps") o.period_ps = number();
        else if (name == "--rows") o.rows = value;
        else if (name == "--shapes") o.shapes = value;
        else return false;
        return true;
    });
    if (o.rows.empty() || o.shapes.empty()) throw std::runtime_error("--rows and --shapes are needed");
    if (o.edge_offset < 0 || o.edge_offset > 15) throw std::runtime_error("--edge-offset must be 0 to 15");
    return o;
}

}  // namespace char_clock

#ifndef CHAR_CLOCK_NO_MAIN
int main(int argc, char** argv) {
    try {
        std::string path;
        const char_clock::Options options = char_clock::parse(argc, argv, path);
        const char_clock::Result result = char_clock::scan(edesel::read_wrdata(path), options);
        std::ofstream rows(options.rows), shapes(options.shapes);
        char_clock::write_rows(rows, result);
        char_clock::write_shapes(shapes, result);
        rows.close();
        shapes.close();
        if (!rows || !shapes) throw std::runtime_error("cannot write " + options.rows + " or " + options.shapes);
        const char_clock::Spacing s = char_clock::spacing(result, options.period_ps);
        std::printf("edge_spacing_error_ps = %.3f\nodd_skew_ps = %.3f\nlargest_step_ps = %.3f\n",
                    s.worst_edge_spacing_error_ps, s.worst_odd_skew_ps, s.largest_step_ps);
        for (std::size_t output = 0; output < char_clock::outputs.size(); ++output) {
            const auto& shape = result.shape[output];
            std::printf("%s_rise_ps = %.3f\n%s_fall_ps = %.3f\n%s_high_ps = %.3f\n", char_clock::outputs[output].c_str(),
                        shape.rise, char_clock::outputs[output].c_str(), shape.fall, char_clock::outputs[output].c_str(),
                        shape.high);
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "char_clock: %s\n", error.what());
        return 2;
    }
    return 0;
}
#endif
