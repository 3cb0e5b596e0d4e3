#include <algorithm>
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

// the first-level gate of line j that feeds each output's tree, inside its mux instance
inline std::string gate_name(std::size_t output, int line) {
    return std::string(output < 2 ? "xmux_data." : "xmux_edge.") + (output % 2 == 0 ? "np" : "nn") + std::to_string(line);
}

struct Options {
    double first_ps = NAN;
    double hold_ps = NAN;
    double edge_delay_ps = 0;
    int edge_offset = 4;
    double threshold = NAN;
    double period_ps = 125;
    // a select change moves an edge already in the tree by up to 0.63 ps (ff_0p735v_m40c, doubled
    // wires), so the settle check of the first code allows 1 ps
    double tolerance_ps = 1.0;
    double min_delay_ps = 10;
    double quiet_ps = 50;
    std::string rows;
    std::string shapes;
    std::string trace;
};

// 20 to 80 % rise, 80 to 20 % fall and the time from the rising to the falling mid-swing
// crossing, in ps
struct Shape {
    double rise = NAN;
    double fall = NAN;
    double high = NAN;
};

// one rising output edge, the line whose gate fell last before it, and the time from that fall
// to the nearest low span of any other line's gate
struct Edge {
    double time;
    int line;
    double cause;
    double margin;
};

struct Result {
    // edge[output][code], modulo the period, and the line that drove it
    std::array<std::array<double, 16>, 4> edge{};
    std::array<std::array<int, 16>, 4> line{};
    // each output's pulse after the edge read at segment 14 of its mux's run, and one period of
    // the waveform around that edge, in ps from the edge and volts
    std::array<Shape, 4> shape;
    std::array<std::vector<std::pair<double, double>>, 4> waveform;
    std::array<std::vector<Edge>, 4> edges;
    // codes read from an edge that was not a new line alone
    int odd = 0;
    // codes read at the first pulse of their line, with no pulse of it alone after the other
    // output's step
    int first_pulse = 0;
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

// spans in ps where a gate is below the threshold, open at the ends of the record
inline std::vector<std::pair<double, double>> low_spans(const std::vector<double>& time, const std::vector<double>& value,
                                                        double threshold) {
    const double ps = 1e-12;
    const double inf = std::numeric_limits<double>::infinity();
    std::vector<std::pair<double, double>> spans;
    double start = value.front() > threshold ? NAN : -inf;
    for (const auto& c : edesel::level_crossings(time, value, threshold)) {
        if (!c.rising) {
            start = c.time / ps;
        } else if (!std::isnan(start)) {
            spans.emplace_back(start, c.time / ps);
            start = NAN;
        }
    }
    if (!std::isnan(start)) spans.emplace_back(start, inf);
    return spans;
}

// Every rising edge of an output with the gate that started it: the last gate to fall at least
// min_delay before the edge. The edge shows its line alone when no other gate of the tree was
// low within the quiet time of that fall, so neither the old line nor the next one shaped it.
inline std::vector<Edge> output_edges(const edesel::WaveTable& table, std::size_t output, const Options& o) {
    const double ps = 1e-12;
    const auto& time = table.scale;
    std::array<std::vector<std::pair<double, double>>, 16> spans;
    std::vector<std::pair<double, int>> falls;
    for (int line = 0; line < 16; ++line) {
        spans[line] = low_spans(time, table.column(gate_name(output, line)), o.threshold);
        for (const auto& span : spans[line])
            if (std::isfinite(span.first)) falls.emplace_back(span.first, line);
    }
    std::sort(falls.begin(), falls.end());

    std::vector<Edge> found;
    for (const auto& crossing : edesel::level_crossings(time, table.column(outputs[output]), o.threshold)) {
        if (!crossing.rising) continue;
        const double t = crossing.time / ps;
        auto after = std::upper_bound(falls.begin(), falls.end(), std::make_pair(t - o.min_delay_ps, 16));
        if (after == falls.begin()) {
            found.push_back({t, -1, NAN, 0});
            continue;
        }
        const auto& [cause, line] = *(after - 1);
        double margin = std::numeric_limits<double>::infinity();
        for (int other = 0; other < 16; ++other) {
            if (other == line) continue;
            for (const auto& span : spans[other])
                margin = std::min(margin, std::max({span.first - cause, cause - span.second, 0.0}));
        }
        found.push_back({t, line, cause, margin});
    }
    return found;
}

inline Result scan(const edesel::WaveTable& table, const Options& o) {
    if (!std::isfinite(o.first_ps) || !std::isfinite(o.hold_ps) || !std::isfinite(o.threshold))
        throw std::runtime_error("--first-ps, --hold-ps and --threshold are all needed");
    if (!(o.hold_ps > o.period_ps) || !(o.first_ps > 2 * o.period_ps))
        throw std::runtime_error("every code must be held longer than one period");
    const double ps = 1e-12;
    const auto& time = table.scale;

    Result result;
    std::array<std::array<const Edge*, 16>, 4> first{};
    std::array<std::array<bool, 16>, 4> alone{};
    for (std::size_t output = 0; output < outputs.size(); ++output) {
        const double delay = output < 2 ? 0 : o.edge_delay_ps;
        result.edges[output] = output_edges(table, output, o);
        const auto& edges = result.edges[output];

        int previous = -1;
        for (int segment = 0; segment < 16; ++segment) {
            // A code's edge is the first that a new line drives alone, from a period after the
            // change to it up to two periods after the next change, before which the next line
            // cannot be alone. A miswired line can stay alone after its code or cut the old
            // line's last pulse short. The edge farthest from any other line's pulse is then
            // taken, or else an edge of the old line, and the code is counted as odd.
            const double change = o.first_ps + delay + (segment - 1) * o.hold_ps;
            const double next = segment == 15 ? std::numeric_limits<double>::infinity() : change + o.hold_ps;
            const std::string where = outputs[output] + " at the code held from select change " + std::to_string(segment);
            const Edge* chosen = nullptr;
            const Edge* crowded = nullptr;
            const Edge* repeated = nullptr;
            std::vector<const Edge*> earlier;
            for (const Edge& e : edges) {
                if (segment == 0) {
                    // the first code, read as late as it can be, must repeat an earlier edge of
                    // its line, which shows that the muxes have settled from their start without
                    // an operating point; the edge a period before can be one that a select
                    // change moved
                    if (!(e.cause < next + o.period_ps) || e.margin < o.quiet_ps) continue;
                    if (chosen) earlier.push_back(chosen);
                    chosen = &e;
                    continue;
                }
                if (!(e.cause > change + o.period_ps && e.cause < next + 2 * o.period_ps) || !(e.margin > 0)) continue;
                if (e.line == previous) {
                    if (!repeated && e.margin >= o.quiet_ps) repeated = &e;
                } else if (e.margin >= o.quiet_ps) {
                    chosen = &e;
                    break;
                } else if (!crowded || e.margin > crowded->margin) {
                    crowded = &e;
                }
            }
            alone[output][segment] = chosen != nullptr;
            if (!chosen && (crowded || repeated)) {
                chosen = crowded ? crowded : repeated;
                ++result.odd;
            }
            if (!chosen)
                throw std::runtime_error(where + ": no rising edge driven by one line alone before the next change");
            auto repeats = [&](const Edge* e) {
                const double apart = chosen->time - e->time;
                return e->line == chosen->line &&
                       std::fabs(apart - o.period_ps * std::round(apart / o.period_ps)) <= o.tolerance_ps;
            };
            if (segment == 0 && std::none_of(earlier.begin(), earlier.end(), repeats))
                throw std::runtime_error(where + ": the first code does not give the same edge in two periods");
            previous = chosen->line;
            first[output][segment] = chosen;
        }
    }

    // The two outputs of a mux take a step half a period apart, and the first new pulse of the
    // output that takes it first is moved by the cross-coupled pair while the other output still
    // runs the old phase. Each code is therefore read at the first pulse of its line alone after
    // the other output's first new pulse and before that output's first pulse of the next code.
    // Where there is none, the first pulse is read and counted.
    for (std::size_t output = 0; output < outputs.size(); ++output) {
        const std::size_t other = output ^ 1;
        for (int segment = 0; segment < 16; ++segment) {
            const Edge* chosen = first[output][segment];
            if (segment > 0 && alone[output][segment] && alone[other][segment]) {
                const double after = first[other][segment]->time;
                const double before = segment == 15 ? std::numeric_limits<double>::infinity() : first[other][segment + 1]->time;
                const Edge* settled = nullptr;
                for (const Edge* e = chosen; e != result.edges[output].data() + result.edges[output].size(); ++e)
                    if (e->line == chosen->line && e->margin >= o.quiet_ps && e->time > after && e->time < before) {
                        settled = e;
                        break;
                    }
                if (settled) chosen = settled;
                else ++result.first_pulse;
            }

            const int code = output < 2 ? segment : (segment + o.edge_offset) % 16;
            result.edge[output][code] = modulo(chosen->time, o.period_ps);
            result.line[output][code] = chosen->line;
            if (segment == 14) {
                const auto& values = table.column(outputs[output]);
                const auto [low, high] = std::minmax_element(values.begin(), values.end());
                result.shape[output] = pulse_shape(time, values, chosen->time, *low, *high, o.period_ps);
                for (std::size_t i = 0; i < time.size(); ++i) {
                    const double t = time[i] / ps - chosen->time;
                    if (t >= -0.32 * o.period_ps && t <= 0.68 * o.period_ps)
                        result.waveform[output].emplace_back(t, values[i]);
                }
            }
        }
    }
    return result;
}

// spacing of data and edge clocks, their even/odd skew, and the largest step between adjacent
// codes of any output, each the worst over every code
struct Spacing {
    double worst_edge_spacing_error_ps = 0;
    double worst_odd_skew_ps = 0;
    double largest_step_ps = 0;
    int largest_step_output = 0;
    int largest_step_code = 0;
};

inline double centred(double value, double period) {
    double folded = modulo(value, period);
    if (folded >= period / 2) folded -= period;
    return folded;
}

inline Spacing spacing(const Result& r, double period) {
    Spacing s;
    auto worse = [](double& worst, double value) {
        if (std::fabs(value) > std::fabs(worst)) {
            worst = value;
            return true;
        }
        return false;
    };
    for (int code = 0; code < 16; ++code) {
        const int edge_code = (code + 4) % 16;
        worse(s.worst_edge_spacing_error_ps, centred(r.edge[2][edge_code] - r.edge[0][code] - period / 4, period));
        worse(s.worst_odd_skew_ps, centred(r.edge[1][code] - r.edge[0][code] - period / 2, period));
        for (int output = 0; output < 4; ++output)
            if (worse(s.largest_step_ps, centred(r.edge[output][(code + 1) % 16] - r.edge[output][code], period))) {
                s.largest_step_output = output;
                s.largest_step_code = code;
            }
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

inline void write_trace(std::ostream& out, const Result& r) {
    char line[128];
    out << "# output edge_ps line gate_fall_ps margin_ps\n";
    for (std::size_t output = 0; output < outputs.size(); ++output)
        for (const Edge& e : r.edges[output]) {
            std::snprintf(line, sizeof line, "%s %.3f %d %.3f %.3f\n", outputs[output].c_str(), e.time, e.line, e.cause,
                          std::min(e.margin, 999.0));
            out << line;
        }
}

inline Options parse(int argc, char** argv, std::string& path) {
    Options o;
    path = edesel::parse_command_line(argc, argv, [&](const std::string& name, const std::string& value) {
        auto number = [&] { return edesel::number_argument(name, value); };
        if (name == "--first-ps") o.first_ps = number();
        else if (name == "--hold-ps") o.hold_ps = number();
        else if (name == "--edge-delay-ps") o.edge_delay_ps = number();
        else if (name == "--edge-offset") o.edge_offset = static_cast<int>(number());
        else if (name == "--threshold") o.threshold = number();
        else if (name == "--period-ps") o.period_ps = number();
        else if (name == "--quiet-ps") o.quiet_ps = number();
        else if (name == "--tolerance-ps") o.tolerance_ps = number();
        else if (name == "--rows") o.rows = value;
        else if (name == "--shapes") o.shapes = value;
        else if (name == "--trace") o.trace = value;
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
        const edesel::WaveTable table = edesel::read_wrdata(path);

        // the trace is written before the scan, so that a failed scan can be looked into
        if (!options.trace.empty()) {
            char_clock::Result edges_only;
            for (std::size_t output = 0; output < char_clock::outputs.size(); ++output)
                edges_only.edges[output] = char_clock::output_edges(table, output, options);
            std::ofstream trace(options.trace);
            char_clock::write_trace(trace, edges_only);
            trace.close();
            if (!trace) throw std::runtime_error("cannot write " + options.trace);
        }

        const char_clock::Result result = char_clock::scan(table, options);
        std::ofstream rows(options.rows), shapes(options.shapes);
        char_clock::write_rows(rows, result);
        char_clock::write_shapes(shapes, result);
        rows.close();
        shapes.close();
        if (!rows || !shapes) throw std::runtime_error("cannot write " + options.rows + " or " + options.shapes);
        const char_clock::Spacing s = char_clock::spacing(result, options.period_ps);
        std::printf("edge_spacing_error_ps = %.3f\nodd_skew_ps = %.3f\nlargest_step_ps = %.3f\n",
                    s.worst_edge_spacing_error_ps, s.worst_odd_skew_ps, s.largest_step_ps);
        std::printf("largest step on %s from code %d to %d\nodd_codes = %d\nfirst_pulse_codes = %d\n",
                    char_clock::outputs[s.largest_step_output].c_str(), s.largest_step_code, (s.largest_step_code + 1) % 16,
                    result.odd, result.first_pulse);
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
