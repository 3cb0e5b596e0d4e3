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
    int code = -1;
    double vdd = NAN;
    double start_ps = 0;
    double before_ps = 15;
    double after_ps = 110;
    double resolution_mv = 2.5;
    double band_limit_mv = 25.0;
    double drop_mv = 0.1;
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

inline int trim_level(int code) { return code & 32 ? 31 - (code & 31) : 32 + (code & 31); }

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

// the input at which the decision flips to 1 on the last rising ramp: midway between its last 0
// and its first 1. A slicer whose decision leans on the ones before gives mixed decisions over a
// band, and the middle of the band is taken; a band wider than the limit means the decisions are
// not a threshold at all. The ramp starts at the last test of the hold after the last drop of the
// input, because the first tests of the hold can still repeat the 1 before the drop.
inline Flip flip(const std::vector<Test>& found, const Options& o, const std::string& where) {
    std::size_t start = 0;
    for (std::size_t i = 1; i < found.size(); ++i)
        if (found[i].input_mv < found[i - 1].input_mv - o.drop_mv) start = i;
    while (start + 1 < found.size() && std::fabs(found[start + 1].input_mv - found[start].input_mv) <= o.drop_mv)
        ++start;
    double last_zero = NAN, first_one = NAN;
    for (std::size_t i = start; i < found.size(); ++i) {
        if (found[i].one && std::isnan(first_one)) first_one = found[i].input_mv;
        if (!found[i].one) last_zero = found[i].input_mv;
    }
    const int tests = static_cast<int>(found.size() - start);
    if (tests < 3 || found[start].one || !found.back().one)
        throw std::runtime_error(where + ": the last ramp of " + std::to_string(tests) +
                                 " tests does not run from a 0 to a 1, so the flip lies outside it");
    const double gap = first_one - last_zero;
    if (gap < -o.band_limit_mv)
        throw std::runtime_error(where + ": a 0 at " + std::to_string(last_zero) + " mV lies above a 1 at " +
                                 std::to_string(first_one) + " mV");
    if (gap > o.resolution_mv)
        throw std::runtime_error(where + ": the flip is bracketed only to " + std::to_string(gap) + " mV");
    return {(last_zero + first_one) / 2, gap, tests};
}

inline Options parse(int argc, char** argv, std::string& path) {
    Options o;
    path = edesel::parse_command_line(argc, argv, [&](const std::string& name, const std::string& value) {
        auto number = [&] { return edesel::number_argument(name, value); };
        if (name == "--code") o.code = static_cast<int>(number());
        else if (name == "--vdd") o.vdd = number();
        else if (name == "--start-ps") o.start_ps = number();
        else if (name == "--before-ps") o.before_ps = number();
        else if (name == "--after-ps") o.after_ps = number();
        else if (name == "--resolution-mv") o.resolution_mv = number();
        else if (name == "--band-limit-mv") o.band_limit_mv = number();
        else return false;
        return true;
    });
    if (o.code < 0 || o.code > 63) throw std::runtime_error("--code must be a 6-bit code, 0 to 63");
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
            std::snprintf(line, sizeof line, "%s %d %d %.3f\n", slicer.name.c_str(), options.code,
                          char_threshold::trim_level(options.code), result.threshold_mv);
            rows.push_back(line);
            std::fprintf(stderr, "%s code %d: %d decisions, gap %.3f mV\n", slicer.name.c_str(), options.code,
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
