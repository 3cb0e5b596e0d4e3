#include <cstdint>
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "command_line.hpp"
#include "detector_votes.hpp"
#include "din_groups.hpp"

namespace {

constexpr double group_period = 500e-12;

struct Options {
    std::string path;
    double vdd = 0.7;
    double start = 0.0;
    bool expect_early = true;
    long min_groups = 8;
};

const char* usage =
    "usage: edge_votes FILE [--vdd V] [--start S] [--expect early|late] [--min-groups N]\n"
    "FILE is ngspice wrdata output (wr_singlescale, wr_vecnames) holding c2p and din0..din15\n";

Options parse_options(int argc, char** argv) {
    Options options;
    options.path = edesel::parse_command_line(argc, argv, [&](const std::string& option, const std::string& value) {
        if (option == "--vdd") options.vdd = edesel::number_argument(option, value);
        else if (option == "--start") options.start = edesel::number_argument(option, value);
        else if (option == "--min-groups") options.min_groups = static_cast<long>(edesel::number_argument(option, value));
        else if (option == "--expect") {
            if (value != "early" && value != "late") throw std::runtime_error("--expect takes early or late, got " + value);
            options.expect_early = value == "early";
        } else return false;
        return true;
    });
    if (options.vdd <= 0) throw std::runtime_error("--vdd must be positive");
    if (options.min_groups < 4) throw std::runtime_error("--min-groups must be at least 4");
    return options;
}

}  // namespace

int main(int argc, char** argv) {
    Options options;
    try {
        options = parse_options(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "edge_votes: %s\n%s", error.what(), usage);
        return 2;
    }

    std::vector<edesel::DinGroup> sampled;
    try {
        sampled = edesel::din_groups(edesel::read_wrdata(options.path), options.vdd / 2, options.start);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "edge_votes: %s\n", error.what());
        return 2;
    }

    // a c2p pulse lost or doubled would drop or repeat a group and shift every edge bit after it
    for (std::size_t k = 1; k < sampled.size(); ++k) {
        const double interval = sampled[k].time - sampled[k - 1].time;
        if (interval < 0.75 * group_period || interval > 1.25 * group_period) {
            std::fprintf(stderr, "edge_votes: %s: c2p rises %.1f ps after its rise at %.1f ps, not 500 ps\n",
                         options.path.c_str(), interval * 1e12, sampled[k - 1].time * 1e12);
            return 1;
        }
    }
    const long whole_words = (static_cast<long>(sampled.size()) - 1) / 4;
    if (4 * whole_words < options.min_groups) {
        std::fprintf(stderr, "edge_votes: %s: %zu groups after the start give %ld to count, at least %ld needed\n",
                     options.path.c_str(), sampled.size(), whole_words > 0 ? 4 * whole_words : 0, options.min_groups);
        return 1;
    }

    std::vector<uint16_t> groups;
    for (const edesel::DinGroup& group : sampled) groups.push_back(group.bits);
    edesel::Votes votes;
    try {
        votes = edesel::detector_votes(groups);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "edge_votes: %s\n", error.what());
        return 2;
    }

    std::printf("early_votes = %ld\n", votes.early);
    std::printf("late_votes = %ld\n", votes.late);
    std::printf("wrong_votes = %ld\n", options.expect_early ? votes.late : votes.early);
    std::printf("groups_counted = %ld\n", votes.groups);
    if (votes.early + votes.late == 0) {
        std::fprintf(stderr, "edge_votes: %s: the detector gave no vote in %ld groups\n", options.path.c_str(),
                     votes.groups);
        return 1;
    }
    return 0;
}
