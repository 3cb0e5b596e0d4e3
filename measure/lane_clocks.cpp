#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "command_line.hpp"
#include "wrdata.hpp"

namespace lane_clocks {

struct Options {
    std::string path;
    double threshold = 0;
    double period = 125e-12;
    double start = 0;
    long min_edges = 8;
    std::string data_p = "clk_dp";
    std::string data_n = "clk_dn";
    std::string edge_p = "clk_ep";
    std::string edge_n = "clk_en";
};

// offset of one clock against another, each later edge paired with the latest earlier one
struct Offset {
    double mean = 0;
    double low = 0;
    double high = 0;
    long pairs = 0;
};

struct Result {
    double period = 0;
    double data_p_phase = 0;  // mean rising edge of each data clock within the period
    double data_n_phase = 0;
    Offset spacing_p;
    Offset spacing_n;
    double spacing_worst = 0;
    Offset skew;
};

inline double fold(double value, double period) {
    double folded = std::fmod(value, period);
    if (folded > period / 2) folded -= period;
    if (folded <= -period / 2) folded += period;
    return folded;
}

// rising edges after the start; every interval between them must be within a quarter period of
// the nominal period, so a stuck, divided or glitching clock fails here
inline std::vector<double> rising_edges(const edesel::WaveTable& table, const std::string& name, const Options& options) {
    std::vector<double> edges;
    for (const auto& crossing : edesel::level_crossings(table.scale, table.column(name), options.threshold))
        if (crossing.rising && crossing.time >= options.start) edges.push_back(crossing.time);
    if (static_cast<long>(edges.size()) < options.min_edges)
        throw std::runtime_error(name + ": " + std::to_string(edges.size()) + " rising edges after the start, at least " +
                                 std::to_string(options.min_edges) + " needed");
    for (std::size_t i = 1; i < edges.size(); ++i)
        if (std::fabs(edges[i] - edges[i - 1] - options.period) > options.period / 4)
            throw std::runtime_error(name + ": interval of " + std::to_string((edges[i] - edges[i - 1]) * 1e12) +
                                     " ps at " + std::to_string(edges[i] * 1e9) + " ns, period is " +
                                     std::to_string(options.period * 1e12) + " ps");
    return edges;
}

// mean of the edges modulo the period, each taken within half a period of the first, so a
// clock whose edges straddle a multiple of the period does not average to its middle
inline double phase(const std::vector<double>& edges, double period) {
    const double first = std::fmod(edges.front(), period);
    double sum = 0;
    for (double t : edges) sum += fold(std::fmod(t, period) - first, period);
    const double mean = first + sum / edges.size();
    return mean - period * std::floor(mean / period);
}

// later minus reference minus nominal, folded into plus or minus half a period
inline Offset offset(const std::vector<double>& reference, const std::vector<double>& later, double nominal,
                     double period) {
    Offset result;
    result.low = std::numeric_limits<double>::infinity();
    result.high = -std::numeric_limits<double>::infinity();
    double sum = 0;
    for (double t : later) {
        auto it = std::upper_bound(reference.begin(), reference.end(), t);
        if (it == reference.begin()) continue;
        const double value = fold(t - *(it - 1) - nominal, period);
        sum += value;
        result.low = std::min(result.low, value);
        result.high = std::max(result.high, value);
        ++result.pairs;
    }
    if (result.pairs == 0) throw std::runtime_error("no rising edge follows one of its reference clock");
    result.mean = sum / result.pairs;
    return result;
}

inline Result measure(const edesel::WaveTable& table, const Options& options) {
    const auto data_p = rising_edges(table, options.data_p, options);
    const auto data_n = rising_edges(table, options.data_n, options);
    const auto edge_p = rising_edges(table, options.edge_p, options);
    const auto edge_n = rising_edges(table, options.edge_n, options);

    Result result;
    result.period = (data_p.back() - data_p.front()) / (data_p.size() - 1);
    result.data_p_phase = phase(data_p, options.period);
    result.data_n_phase = phase(data_n, options.period);

    // edge clocks half a unit interval, a quarter period, after the data clocks
    result.spacing_p = offset(data_p, edge_p, options.period / 4, options.period);
    result.spacing_n = offset(data_n, edge_n, options.period / 4, options.period);
    result.spacing_worst = std::fabs(result.spacing_n.mean) > std::fabs(result.spacing_p.mean) ? result.spacing_n.mean
                                                                                                : result.spacing_p.mean;

    // odd data clock half a period after the even one
    result.skew = offset(data_p, data_n, options.period / 2, options.period);
    return result;
}

}  // namespace lane_clocks

#ifndef LANE_CLOCKS_NO_MAIN
namespace {

const char* usage =
    "usage: lane_clocks FILE --threshold V [--start S] [--period-ps 125] [--min-edges 8]\n"
    "                   [--data-p NAME] [--data-n NAME] [--edge-p NAME] [--edge-n NAME]\n"
    "FILE is ngspice wrdata output (wr_singlescale, wr_vecnames) holding the four mux outputs\n";

lane_clocks::Options parse_options(int argc, char** argv) {
    lane_clocks::Options options;
    bool have_threshold = false;
    options.path = edesel::parse_command_line(argc, argv, [&](const std::string& option, const std::string& value) {
        if (option == "--threshold") {
            options.threshold = edesel::number_argument(option, value);
            have_threshold = true;
        } else if (option == "--start") {
            options.start = edesel::number_argument(option, value);
        } else if (option == "--period-ps") {
            options.period = edesel::number_argument(option, value) * 1e-12;
        } else if (option == "--min-edges") {
            options.min_edges = static_cast<long>(edesel::number_argument(option, value));
        } else if (option == "--data-p") {
            options.data_p = value;
        } else if (option == "--data-n") {
            options.data_n = value;
        } else if (option == "--edge-p") {
            options.edge_p = value;
        } else if (option == "--edge-n") {
            options.edge_n = value;
        } else {
            return false;
        }
        return true;
    });
    if (!have_threshold) throw std::runtime_error("--threshold is required");
    if (!(options.period > 0)) throw std::runtime_error("--period-ps must be positive");
    if (options.min_edges < 2) throw std::runtime_error("--min-edges must be at least 2");
    return options;
}

}  // namespace

int main(int argc, char** argv) {
    lane_clocks::Options options;
    try {
        options = parse_options(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane_clocks: %s\n%s", error.what(), usage);
        return 2;
    }
    try {
        const auto result = lane_clocks::measure(edesel::read_wrdata(options.path), options);
        std::printf("clock_period_ps = %.3f\n", result.period * 1e12);
        std::printf("spacing_error_p_ps = %.3f\n", result.spacing_p.mean * 1e12);
        std::printf("spacing_error_n_ps = %.3f\n", result.spacing_n.mean * 1e12);
        std::printf("spacing_error_ps = %.3f\n", result.spacing_worst * 1e12);
        std::printf("spacing_spread_ps = %.3f\n",
                    std::max(result.spacing_p.high - result.spacing_p.low, result.spacing_n.high - result.spacing_n.low) *
                        1e12);
        std::printf("even_odd_skew_ps = %.3f\n", result.skew.mean * 1e12);
        std::printf("even_odd_skew_spread_ps = %.3f\n", (result.skew.high - result.skew.low) * 1e12);
        std::printf("clk_dp_edge_ps = %.3f\n", result.data_p_phase * 1e12);
        std::printf("clk_dn_edge_ps = %.3f\n", result.data_n_phase * 1e12);
        std::printf("clock_edges = %ld\n", std::min(result.spacing_p.pairs, result.spacing_n.pairs));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane_clocks: %s\n", error.what());
        return 2;
    }
    return 0;
}
#endif
