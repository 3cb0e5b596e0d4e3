#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <stdexcept>
#include <string>
#include <vector>

#include "command_line.hpp"
#include "gray_code.hpp"
#include "wrdata.hpp"

namespace loop_latency {

constexpr double period = 125e-12;
constexpr double group_period = 500e-12;
constexpr double phase_step = period / 16;

struct Options {
    double threshold = 0.35;
    double start = 0.0;
    double after = 0.0;
    long min_groups = 8;
};

struct Step {
    int old_code = 0;
    int new_code = 0;
    double c2_edge = 0;
    double logic_delay = 0;
    double decode_delay = 0;
    double code_delay = 0;
    double new_edge = 0;
};

struct Result {
    std::vector<Step> steps;
    double din_latency = 0;
    long din_latency_c2 = 0;
    double group_span = 0;
    long groups = 0;
    long model_din_cycles = 0;
    double model_code_delay = 0;
    double votes_start = 0;
};

inline std::vector<double> rises(const edesel::WaveTable& table, const std::string& name, double threshold) {
    std::vector<double> times;
    for (const edesel::Crossing& crossing : edesel::level_crossings(table.scale, table.column(name), threshold))
        if (crossing.rising) times.push_back(crossing.time);
    return times;
}

inline double last_before(const std::vector<double>& times, double t, const std::string& what) {
    const auto it = std::lower_bound(times.begin(), times.end(), t);
    if (it == times.begin()) throw std::runtime_error("no " + what + " before " + std::to_string(t * 1e12) + " ps");
    return *std::prev(it);
}

// the code on se0..se3 at one instant, binary
inline int code_at(const edesel::WaveTable& table, double t, double threshold) {
    int value = 0;
    for (int i = 0; i < 4; ++i)
        if (edesel::value_at(table.scale, table.column("se" + std::to_string(i)), t) > threshold) value |= 1 << i;
    return edesel::gray_to_binary(value);
}

// the first rise of clk_ep or clk_en after the pins changed that lies nearer the new phase than the old
inline double first_new_edge(const edesel::WaveTable& table, const Step& step, double pins, double threshold) {
    int shift = (step.new_code - step.old_code + 16) % 16;
    if (shift > 8) shift -= 16;
    const double expected = shift * phase_step;
    double first = INFINITY;
    for (const std::string name : {"clk_ep", "clk_en"}) {
        const std::vector<double> edges = rises(table, name, threshold);
        const double reference = last_before(edges, pins, name + " rise");
        for (double edge : edges) {
            if (edge <= pins) continue;
            double offset = edge - reference;
            offset -= period * std::round(offset / period);
            if (std::fabs(offset - expected) < std::fabs(offset)) {
                first = std::min(first, edge);
                break;
            }
        }
    }
    if (!std::isfinite(first))
        throw std::runtime_error("no clk_ep or clk_en edge at code " + std::to_string(step.new_code));
    return first;
}

inline std::vector<Step> code_steps(const edesel::WaveTable& table, const Options& options) {
    std::vector<double> pins;
    for (int i = 0; i < 4; ++i)
        for (const edesel::Crossing& crossing :
             edesel::level_crossings(table.scale, table.column("se" + std::to_string(i)), options.threshold))
            if (crossing.time > options.after) pins.push_back(crossing.time);
    std::sort(pins.begin(), pins.end());
    if (pins.size() != 2)
        throw std::runtime_error(std::to_string(pins.size()) + " code pin changes after the window, two steps expected");

    const std::vector<double> c2 = rises(table, "c2p", options.threshold);
    std::vector<Step> steps;
    int code = code_at(table, options.after, options.threshold);
    for (double pin : pins) {
        Step step;
        step.old_code = code;
        step.new_code = code_at(table, pin + 0.5 * phase_step, options.threshold);
        const int moved = (step.new_code - step.old_code + 16) % 16;
        if (moved != 1 && moved != 15)
            throw std::runtime_error("code " + std::to_string(step.old_code) + " moved to " +
                                     std::to_string(step.new_code) + ", not one step");
        step.c2_edge = last_before(c2, pin, "c2p rise");
        step.logic_delay = pin - step.c2_edge;
        if (step.logic_delay >= group_period) throw std::runtime_error("a code pin moved with no c2p rise in the cycle before");

        const int old_gray = edesel::binary_to_gray(step.old_code), new_gray = edesel::binary_to_gray(step.new_code);
        const std::string line = (old_gray & 3) != (new_gray & 3) ? "lo" + std::to_string(new_gray & 3)
                                                                   : "hi" + std::to_string(new_gray >> 2);
        const std::vector<double> decoded = rises(table, line, options.threshold);
        const auto arrival = std::upper_bound(decoded.begin(), decoded.end(), pin - 0.5 * phase_step);
        if (arrival == decoded.end() || *arrival > step.c2_edge + group_period)
            throw std::runtime_error(line + " does not rise within a c2 cycle of code " + std::to_string(step.new_code));
        step.decode_delay = *arrival - step.c2_edge;

        step.new_edge = first_new_edge(table, step, pin, options.threshold);
        step.code_delay = step.new_edge - step.c2_edge;
        steps.push_back(step);
        code = step.new_code;
    }
    return steps;
}

// d0 decisions against din0..din3: the d0 slicer's value before each next clk_dp rise, and the
// time its output crossed where it changed
inline void din_latency(const edesel::WaveTable& table, const Options& options, Result& result) {
    const std::vector<double> clocks = rises(table, "clk_dp", options.threshold);
    const std::vector<double>& d0 = table.column("d0");
    const std::vector<edesel::Crossing> flips = edesel::level_crossings(table.scale, d0, options.threshold);
    std::vector<int> value;
    std::vector<double> decided;
    auto flip = flips.begin();
    for (std::size_t m = 0; m + 1 < clocks.size(); ++m) {
        value.push_back(edesel::value_at(table.scale, d0, clocks[m + 1] - 0.25 * phase_step) > options.threshold);
        decided.push_back(NAN);
        while (flip != flips.end() && flip->time <= clocks[m]) ++flip;
        if (m > 0 && value[m] != value[m - 1] && flip != flips.end() && flip->time <= clocks[m + 1])
            decided[m] = flip->time;
    }

    struct Group {
        double time;
        long last_clock;
        int bits[4];
    };
    std::vector<Group> groups;
    for (double edge : rises(table, "c2p", options.threshold)) {
        if (edge < options.start) continue;
        const long last_clock = std::lower_bound(clocks.begin(), clocks.end(), edge) - clocks.begin() - 1;
        if (last_clock < 0) continue;
        Group group{edge, last_clock, {}};
        for (int i = 0; i < 4; ++i)
            group.bits[i] = edesel::value_at(table.scale, table.column("din" + std::to_string(i)), edge) > options.threshold;
        groups.push_back(group);
    }
    if (static_cast<long>(groups.size()) < options.min_groups)
        throw std::runtime_error(std::to_string(groups.size()) + " din groups after the start, at least " +
                                 std::to_string(options.min_groups) + " needed");

    // one lag in clock periods, from the last clk_dp rise before a c2p rise back to the newest
    // d0 bit of its group, for the whole record
    long lag = -1;
    for (long candidate = 0; candidate < 48; ++candidate) {
        long compared = 0, wrong = 0;
        for (const Group& group : groups)
            for (int i = 0; i < 4; ++i) {
                const long m = group.last_clock - candidate - 3 + i;
                if (m < 1 || m >= static_cast<long>(value.size())) continue;
                ++compared;
                wrong += value[static_cast<std::size_t>(m)] != group.bits[i];
            }
        if (compared < 4 * options.min_groups || wrong > 0) continue;
        if (lag >= 0) throw std::runtime_error("the d0 decisions match din0..din3 at more than one lag");
        lag = candidate;
    }
    if (lag < 0) throw std::runtime_error("the d0 decisions match din0..din3 at no lag");

    const std::vector<double> c2 = rises(table, "c2p", options.threshold);
    for (const Group& group : groups) {
        const long oldest = group.last_clock - lag - 3;
        if (oldest < 1 || oldest >= static_cast<long>(value.size())) continue;
        result.group_span = std::max(result.group_span, group.time - clocks[static_cast<std::size_t>(oldest)]);
        const double decision = decided[static_cast<std::size_t>(oldest)];
        if (std::isnan(decision)) continue;
        ++result.groups;
        result.din_latency = std::max(result.din_latency, group.time - decision);
        const long edges = std::upper_bound(c2.begin(), c2.end(), group.time) - std::upper_bound(c2.begin(), c2.end(), decision);
        result.din_latency_c2 = std::max(result.din_latency_c2, edges);
    }
    if (result.groups < options.min_groups / 2)
        throw std::runtime_error(std::to_string(result.groups) + " groups whose oldest d0 bit changed, at least " +
                                 std::to_string(options.min_groups / 2) + " needed");
}

// The model opens each c2 cycle at a data clock edge and takes a group P cycles later, with the
// new code at the decoders code_delay after its own opening. P and code_delay are set so that the
// model's total from the oldest bit's clock edge to the decoders equals the lane's.
inline Result measure(const edesel::WaveTable& table, const Options& options) {
    Result result;
    result.steps = code_steps(table, options);
    din_latency(table, options, result);

    double decode = 0;
    for (const Step& step : result.steps) decode = std::max(decode, step.decode_delay);
    result.model_din_cycles = static_cast<long>(std::floor(result.group_span / group_period));
    result.model_code_delay = result.group_span - result.model_din_cycles * group_period + decode;
    result.votes_start = result.steps.back().new_edge + result.din_latency;
    return result;
}

}  // namespace loop_latency

#ifndef LOOP_LATENCY_NO_MAIN

namespace {

const char* usage =
    "usage: loop_latency FILE --after S [--vdd V] [--start S] [--min-groups N]\n"
    "FILE is ngspice wrdata output (wr_singlescale, wr_vecnames) holding c2p, clk_dp, d0, din0..din3,\n"
    "se0..se3, clk_ep, clk_en, lo0..lo3 and hi0..hi3 of the edge mux\n";

}  // namespace

int main(int argc, char** argv) {
    loop_latency::Options options;
    std::string path;
    bool after_given = false;
    try {
        double vdd = 0.7;
        path = edesel::parse_command_line(argc, argv, [&](const std::string& option, const std::string& value) {
            if (option == "--vdd") vdd = edesel::number_argument(option, value);
            else if (option == "--start") options.start = edesel::number_argument(option, value);
            else if (option == "--after") {
                options.after = edesel::number_argument(option, value);
                after_given = true;
            } else if (option == "--min-groups") options.min_groups = static_cast<long>(edesel::number_argument(option, value));
            else return false;
            return true;
        });
        if (vdd <= 0) throw std::runtime_error("--vdd must be positive");
        if (!after_given) throw std::runtime_error("--after is required");
        if (options.min_groups < 2) throw std::runtime_error("--min-groups must be at least 2");
        options.threshold = vdd / 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "loop_latency: %s\n%s", error.what(), usage);
        return 2;
    }

    loop_latency::Result result;
    try {
        result = loop_latency::measure(edesel::read_wrdata(path), options);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "loop_latency: %s: %s\n", path.c_str(), error.what());
        return 1;
    }

    double code_delay = 0, decode_delay = 0, logic_delay = 0;
    for (std::size_t k = 0; k < result.steps.size(); ++k) {
        const loop_latency::Step& step = result.steps[k];
        std::printf("step%zu_codes = %d %d\n", k + 1, step.old_code, step.new_code);
        std::printf("step%zu_code_delay_ps = %.2f\n", k + 1, step.code_delay * 1e12);
        code_delay = std::max(code_delay, step.code_delay);
        decode_delay = std::max(decode_delay, step.decode_delay);
        logic_delay = std::max(logic_delay, step.logic_delay);
    }
    std::printf("code_delay_ps = %.2f\n", code_delay * 1e12);
    std::printf("decode_delay_ps = %.2f\n", decode_delay * 1e12);
    std::printf("logic_delay_ps = %.2f\n", logic_delay * 1e12);
    std::printf("din_latency_ps = %.2f\n", result.din_latency * 1e12);
    std::printf("din_latency_c2 = %ld\n", result.din_latency_c2);
    std::printf("latency_groups = %ld\n", result.groups);
    std::printf("model_din_cycles = %ld\n", result.model_din_cycles);
    std::printf("model_code_delay_ps = %.2f\n", result.model_code_delay * 1e12);
    std::printf("votes_start_s = %.6e\n", result.votes_start);
    return 0;
}

#endif
