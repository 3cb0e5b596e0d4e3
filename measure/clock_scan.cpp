#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "gray_code.hpp"
#include "wrdata.hpp"

namespace clock_scan {

using Edge = edesel::Crossing;

struct Options {
    double threshold = 0;
    double period = 125e-12;
    double settle = 500e-12;
    double start = 0;
    double short_pulse = 40e-12;
    // earliest time after a select change at which the output can move
    double reach = 125e-12;
};

struct Result {
    double max_step = 0;
    double min_step = 0;
    int steps = 0;
    int misordered_steps = 0;
    double settle_spread = 0;
    int runt_pulses = 0;
    int missing_pulses = 0;
    double duty_worst = 50;
    double period_min = 0;
    double period_max = 0;
    // largest deviation of the settled edge four codes on from a quarter period, the spacing that
    // an edge mux four codes after the data mux would give
    double quarter_error = 0;
};

inline double fold(double delta, double period) {
    double folded = std::fmod(delta, period);
    if (folded > period / 2) folded -= period;
    if (folded <= -period / 2) folded += period;
    return folded;
}

struct Segment {
    double begin;
    double end;
    int code;
};

// segments of constant code, each ending at the next select edge
inline std::vector<Segment> segments(const edesel::WaveTable& table, double threshold) {
    const auto& time = table.scale;
    const std::vector<double>* bits[4] = {&table.column("s0"), &table.column("s1"), &table.column("s2"),
                                          &table.column("s3")};
    std::vector<Edge> changes;
    for (auto* bit : bits) {
        auto edges = edesel::level_crossings(time, *bit, threshold);
        changes.insert(changes.end(), edges.begin(), edges.end());
    }
    std::sort(changes.begin(), changes.end(), [](const Edge& a, const Edge& b) { return a.time < b.time; });

    auto code_at = [&](double t) {
        size_t i = std::lower_bound(time.begin(), time.end(), t) - time.begin();
        if (i >= time.size()) i = time.size() - 1;
        int gray = 0;
        for (int b = 0; b < 4; ++b)
            if ((*bits[b])[i] > threshold) gray |= 1 << b;
        return edesel::gray_to_binary(gray);
    };

    std::vector<Segment> result;
    double begin = time.front();
    for (const auto& change : changes) {
        result.push_back({begin, change.time, 0});
        begin = change.time;
    }
    result.push_back({begin, time.back(), 0});
    for (auto& segment : result) segment.code = code_at(0.5 * (segment.begin + segment.end));
    return result;
}

inline Result scan(const edesel::WaveTable& table, const Options& options) {
    const double period = options.period;
    const auto& time = table.scale;
    auto clkp = edesel::level_crossings(time, table.column("clkp"), options.threshold);
    auto clkn = edesel::level_crossings(time, table.column("clkn"), options.threshold);
    auto parts = segments(table, options.threshold);
    Result result;

    // runt and missing pulses and the extreme periods after the start
    result.period_min = std::numeric_limits<double>::infinity();
    for (const auto* edges : {&clkp, &clkn}) {
        double last = -1, last_rise = options.start;
        for (const auto& edge : *edges) {
            if (edge.time < options.start) continue;
            if (last >= 0 && edge.time - last < options.short_pulse) ++result.runt_pulses;
            if (edge.rising) {
                if (edge.time - last_rise > 1.5 * period) ++result.missing_pulses;
                if (last_rise > options.start) {
                    result.period_min = std::min(result.period_min, edge.time - last_rise);
                    result.period_max = std::max(result.period_max, edge.time - last_rise);
                }
                last_rise = edge.time;
            }
            last = edge.time;
        }
        if (time.back() - last_rise > 1.5 * period) ++result.missing_pulses;
    }

    // settled clkp rising edge of every segment, up to the reach past its end, since no step
    // moves the output sooner
    std::vector<double> positions;
    std::vector<int> codes;
    for (const auto& part : parts) {
        double from = part.begin + options.settle;
        double to = std::min(part.end + options.reach, time.back());
        std::vector<double> settled;
        for (const auto& edge : clkp)
            if (edge.rising && edge.time >= from && edge.time < to) settled.push_back(edge.time);
        if (settled.empty())
            throw std::runtime_error("no settled clkp edge for code " + std::to_string(part.code) + " between " +
                                     std::to_string(from * 1e12) + " and " + std::to_string(to * 1e12) + " ps");
        double sum = 0, low = 0, high = 0;
        for (double t : settled) {
            double offset = fold(t - settled.front(), period);
            sum += offset;
            low = std::min(low, offset);
            high = std::max(high, offset);
        }
        result.settle_spread = std::max(result.settle_spread, high - low);
        positions.push_back(settled.front() + sum / settled.size());
        codes.push_back(part.code);

        // duty of every settled high pulse, against the nominal period
        for (const auto* edges : {&clkp, &clkn})
            for (size_t i = 0; i + 1 < edges->size(); ++i) {
                const auto& rise = (*edges)[i];
                const auto& fall = (*edges)[i + 1];
                if (!rise.rising || rise.time < from || fall.time >= to) continue;
                double duty = 100 * (fall.time - rise.time) / period;
                if (std::fabs(duty - 50) > std::fabs(result.duty_worst - 50)) result.duty_worst = duty;
            }
    }

    // steps between successive codes
    result.min_step = std::numeric_limits<double>::infinity();
    for (size_t i = 1; i < positions.size(); ++i) {
        int direction = (codes[i] - codes[i - 1] + 16) % 16;
        if (direction == 0) continue;
        double step = fold(positions[i] - positions[i - 1], period);
        result.max_step = std::max(result.max_step, std::fabs(step));
        result.min_step = std::min(result.min_step, std::fabs(step));
        bool up = direction < 8;
        if ((step > 0) != up) ++result.misordered_steps;
        ++result.steps;
    }
    if (result.steps == 0) throw std::runtime_error("the select never changes code");

    // every code against the code four on, each settled segment against every one of that code
    for (size_t i = 0; i < positions.size(); ++i)
        for (size_t j = 0; j < positions.size(); ++j) {
            if (codes[j] != (codes[i] + 4) % 16) continue;
            double error = fold(positions[j] - positions[i] - period / 4, period);
            if (std::fabs(error) > std::fabs(result.quarter_error)) result.quarter_error = error;
        }
    return result;
}

}  // namespace clock_scan

#ifndef CLOCK_SCAN_NO_MAIN
int main(int argc, char** argv) {
    auto usage = [] {
        std::fprintf(stderr,
                     "usage: clock_scan FILE --threshold V [--period-ps 125] [--settle-ps 500] [--start-ps 0] "
                     "[--short-ps 40] [--reach-ps 125]\n");
        return 2;
    };
    if (argc < 2) return usage();
    std::string path = argv[1];
    clock_scan::Options options;
    bool have_threshold = false;
    for (int i = 2; i < argc; ++i) {
        std::string flag = argv[i];
        if (i + 1 >= argc) return usage();
        char* end = nullptr;
        double value = std::strtod(argv[++i], &end);
        if (*end != '\0') return usage();
        if (flag == "--threshold") {
            options.threshold = value;
            have_threshold = true;
        } else if (flag == "--period-ps") {
            options.period = value * 1e-12;
        } else if (flag == "--settle-ps") {
            options.settle = value * 1e-12;
        } else if (flag == "--start-ps") {
            options.start = value * 1e-12;
        } else if (flag == "--short-ps") {
            options.short_pulse = value * 1e-12;
        } else if (flag == "--reach-ps") {
            options.reach = value * 1e-12;
        } else {
            return usage();
        }
    }
    if (!have_threshold || !(options.period > 0) || !(options.reach > 0)) return usage();

    try {
        auto result = clock_scan::scan(edesel::read_wrdata(path), options);
        std::printf("max_step_ps = %.3f\n", result.max_step * 1e12);
        std::printf("min_step_ps = %.3f\n", result.min_step * 1e12);
        std::printf("steps = %d\n", result.steps);
        std::printf("misordered_steps = %d\n", result.misordered_steps);
        std::printf("settle_spread_ps = %.3f\n", result.settle_spread * 1e12);
        std::printf("short_pulses = %d\n", result.runt_pulses + result.missing_pulses);
        std::printf("runt_pulses = %d\n", result.runt_pulses);
        std::printf("missing_pulses = %d\n", result.missing_pulses);
        std::printf("duty_pct_worst = %.2f\n", result.duty_worst);
        std::printf("period_min_ps = %.3f\n", result.period_min * 1e12);
        std::printf("period_max_ps = %.3f\n", result.period_max * 1e12);
        std::printf("quarter_error_ps = %.3f\n", result.quarter_error * 1e12);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "clock_scan: %s\n", e.what());
        return 1;
    }
    return 0;
}
#endif
