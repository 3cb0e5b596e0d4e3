#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "command_line.hpp"
#include "wrdata.hpp"

namespace char_threshold {

struct Slicer {
    std::string name;
    std::string clock;
};

const std::vector<Slicer> slicers = {{"d0", "clk_dp"}, {"d1", "clk_dn"}, {"e0", "clk_ep"}, {"e1", "clk_en"}};

struct Options {
    int level = -1;
    double vdd = NAN;
    double start_ps = 0;
    double before_ps = 15;
    double after_ps = 110;
    double resolution_mv = 1.0;
    double band_limit_mv = 3.0;
};

struct Test {
    double input_mv;
    bool one;
};

// gap_mv is the distance from the highest 0 up to the lowest 1, negative where decisions overlap
struct Flip {
    double threshold_mv;
    double gap_mv;
    int tests;
};

// every decision of one slicer: the input at its pins just before its clock edge, and its output
// once settled
inline std::vector<Test> tests(const edesel::WaveTable& table, const Slicer& slicer, const Options& o) {
    const double ps = 1e-12;
    const auto& time = table.scale;
    const auto& clock = table.column(slicer.clock);
    const auto& pos = table.column("line_" + slicer.name + "p");
    const auto& neg = table.column("line_" + slicer.name + "n");
    const auto& q = table.column(slicer.name);
    std::vector<Test> found;
    for (const auto& crossing : edesel::level_crossings(time, clock, o.vdd / 2)) {
        if (!crossing.rising || crossing.time < o.start_ps * ps) continue;
        const double read = crossing.time + o.after_ps * ps;
        if (read > time.back()) continue;
        const double before = crossing.time - o.before_ps * ps;
        const double input = edesel::value_at(time, pos, before) - edesel::value_at(time, neg, before);
        found.push_back({1e3 * input, edesel::value_at(time, q, read) > o.vdd / 2});
    }
    return found;
}

// The flip lies midway between the highest input that gave a 0 and the lowest that gave a 1,
// whatever the order of the tests. Overlapping decisions within the band limit still give their
// middle, because a slicer with a little memory mixes its decisions over a narrow band.
inline Flip flip(const std::vector<Test>& found, const Options& o, const std::string& where) {
    double highest_zero = -std::numeric_limits<double>::infinity();
    double lowest_one = std::numeric_limits<double>::infinity();
    for (const Test& test : found) {
        if (test.one) lowest_one = std::min(lowest_one, test.input_mv);
        else highest_zero = std::max(highest_zero, test.input_mv);
    }
    const int count = static_cast<int>(found.size());
    if (count < 3) throw std::runtime_error(where + ": " + std::to_string(count) + " decisions, too few for a flip");
    if (std::isinf(highest_zero) || std::isinf(lowest_one))
        throw std::runtime_error(where + ": every decision is " + (std::isinf(lowest_one) ? "0" : "1") +
                                 ", so the flip lies outside the tested inputs");
    const double gap = lowest_one - highest_zero;
    if (gap < -o.band_limit_mv)
        throw std::runtime_error(where + ": a 0 at " + std::to_string(highest_zero) + " mV lies above a 1 at " +
                                 std::to_string(lowest_one) + " mV");
    if (gap > o.resolution_mv)
        throw std::runtime_error(where + ": the flip is bracketed only to " + std::to_string(gap) + " mV");
    return {(highest_zero + lowest_one) / 2, gap, count};
}

inline Options parse(int argc, char** argv, std::string& path) {
    Options o;
    path = edesel::parse_command_line(argc, argv, [&](const std::string& name, const std::string& value) {
        auto number = [&] { return edesel::number_argument(name, value); };
        if (name == "--level") {
            const double level = number();
            if (level != std::floor(level) || level < 0 || level > 127)
                throw std::runtime_error("--level must be a trim level, 0 to 127");
            o.level = static_cast<int>(level);
        } else if (name == "--vdd") o.vdd = number();
        else if (name == "--start-ps") o.start_ps = number();
        else if (name == "--before-ps") o.before_ps = number();
        else if (name == "--after-ps") o.after_ps = number();
        else if (name == "--resolution-mv") o.resolution_mv = number();
        else if (name == "--band-limit-mv") o.band_limit_mv = number();
        else return false;
        return true;
    });
    if (o.level < 0) throw std::runtime_error("--level is needed");
    if (!(o.vdd > 0)) throw std::runtime_error("--vdd is needed");
    return o;
}

}  // namespace char_threshold

#ifndef CHAR_THRESHOLD_NO_MAIN
int main(int argc, char** argv) {
    try {
        std::string path;
        const char_threshold::Options options = char_threshold::parse(argc, argv, path);
        const edesel::WaveTable table = edesel::read_wrdata(path);
        std::vector<std::string> rows;
        for (const auto& slicer : char_threshold::slicers) {
            const auto found = char_threshold::tests(table, slicer, options);
            const auto result = char_threshold::flip(found, options, path + " " + slicer.name);
            char line[96];
            std::snprintf(line, sizeof line, "%s %d %.3f\n", slicer.name.c_str(), options.level, result.threshold_mv);
            rows.push_back(line);
            std::fprintf(stderr, "%s level %d: %d decisions, gap %.3f mV\n", slicer.name.c_str(), options.level,
                         result.tests, result.gap_mv);
        }
        for (const auto& row : rows) std::fputs(row.c_str(), stdout);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "char_threshold: %s\n", error.what());
        return 2;
    }
    return 0;
}
#endif
