#include <cstdio>
#include <utility>
#include <cstdlib>
#include <exception>
#include <string>
#include <vector>

#include "command_line.hpp"
#include "din_groups.hpp"
#include "prbs.hpp"

namespace {

struct Options {
    std::string path;
    double vdd = 0.7;
    double delay = 0.0;
    double start = 0.0;
    long min_bits = 127;
    std::string pattern = "prbs7";
};

const char* usage =
    "usage: lane_compare FILE [--vdd V] [--delay S] [--start S] [--min-bits N] [--pattern prbs7|prbs15]\n"
    "FILE is ngspice wrdata output (wr_singlescale, wr_vecnames) holding c2p and din0..din15\n";

Options parse_options(int argc, char** argv) {
    Options options;
    options.path = edesel::parse_command_line(argc, argv, [&](const std::string& option, const std::string& value) {
        if (option == "--vdd") options.vdd = edesel::number_argument(option, value);
        else if (option == "--delay") options.delay = edesel::number_argument(option, value);
        else if (option == "--start") options.start = edesel::number_argument(option, value);
        else if (option == "--min-bits") options.min_bits = static_cast<long>(edesel::number_argument(option, value));
        else if (option == "--pattern") options.pattern = value;
        else return false;
        return true;
    });
    if (options.vdd <= 0) throw std::runtime_error("--vdd must be positive");
    if (options.pattern != "prbs7" && options.pattern != "prbs15")
        throw std::runtime_error("--pattern takes prbs7 or prbs15, got '" + options.pattern + "'");
    return options;
}

}  // namespace

int main(int argc, char** argv) {
    Options options;
    try {
        options = parse_options(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane_compare: %s\n%s", error.what(), usage);
        return 2;
    }

    std::vector<edesel::DinGroup> groups;
    try {
        groups = edesel::din_groups(edesel::read_wrdata(options.path), options.vdd / 2, options.start, options.delay);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lane_compare: %s\n", error.what());
        return 2;
    }

    // edge bits by the index n of the earlier data bit of their crossing; e0[i] of a word lies
    // between d0[i-1] and d1[i-1], e1[i] between d1[i-1] and d0[i], one period before the word
    std::vector<int> stream;
    std::vector<std::pair<long, int>> edges;
    for (const edesel::DinGroup& group : groups) {
        const long first = static_cast<long>(stream.size());
        for (int i = 0; i < 4; ++i) {
            stream.push_back(group.bit(0, i));
            stream.push_back(group.bit(1, i));
            edges.emplace_back(first + 2 * i - 2, group.bit(2, i));
            edges.emplace_back(first + 2 * i - 1, group.bit(3, i));
        }
    }
    const long words = static_cast<long>(groups.size());

    // one alignment for the whole stream
    // a search per path or per word would hide a swapped data pair
    const std::vector<int> pattern = edesel::prbs_period(options.pattern, edesel::prbs_default_seed(options.pattern));
    const long period = static_cast<long>(pattern.size());
    long best_errors = -1;
    long alignment = 0;
    for (long offset = 0; offset < period; ++offset) {
        long errors = 0;
        for (std::size_t n = 0; n < stream.size(); ++n) errors += stream[n] != pattern[(n + offset) % period];
        if (best_errors < 0 || errors < best_errors) {
            best_errors = errors;
            alignment = offset;
        }
    }

    // An edge bit between two equal data bits must equal them. Between two differing bits it
    // votes early when it equals the earlier one and late when it equals the later one.
    long edge_errors = 0, edge_checked = 0, early = 0, late = 0;
    auto expected = [&](long n) { return pattern[((n + alignment) % period + period) % period]; };
    for (const auto& [n, sample] : edges) {
        const int before = expected(n), after = expected(n + 1);
        if (before == after) {
            ++edge_checked;
            edge_errors += sample != before;
        } else if (sample == before) {
            ++early;
        } else {
            ++late;
        }
    }

    const long bits = static_cast<long>(stream.size());
    std::printf("errors = %ld\n", bits > 0 ? best_errors : 0);
    std::printf("edge_errors = %ld\n", edge_errors);
    std::printf("edge_bits_checked = %ld\n", edge_checked);
    std::printf("early_votes = %ld\n", early);
    std::printf("late_votes = %ld\n", late);
    std::printf("bits_compared = %ld\n", bits);
    std::printf("alignment = %ld\n", alignment);
    std::printf("words = %ld\n", words);
    if (bits < options.min_bits) {
        std::fprintf(stderr, "lane_compare: %s: only %ld bits compared, at least %ld needed\n", options.path.c_str(),
                     bits, options.min_bits);
        return 1;
    }
    return 0;
}
