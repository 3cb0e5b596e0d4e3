#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "command_line.hpp"
#include "wrdata.hpp"

namespace char_aperture {

struct Slicer {
    std::string name;
    std::string clock;
};

const std::vector<Slicer> slicers = {{"d0", "clk_dp"}, {"d1", "clk_dn"}, {"e0", "clk_ep"}, {"e1", "clk_en"}};

struct Options {
    double vdd = NAN;
    double start_ps = 0;
    double window_ps = 45;
    double after_ps = 110;
    double resolution_ps = 1.0;
    double tolerance_ps = 0.5;
    std::map<std::string, double> level_mv;
};

// one test: the line crossed the slicer's threshold offset_ps after its clock pin crossed half the
// supply, and the decision did or did not take the new side
struct Test {
    double offset_ps;
    bool rising;
    bool new_side;
};

struct Aperture {
    double rising_ps;
    double falling_ps;
    double mean_ps() const { return (rising_ps + falling_ps) / 2; }
};

inline std::vector<Test> tests(const edesel::WaveTable& table, const Slicer& slicer, const Options& o) {
    const double ps = 1e-12;
    const auto found_level = o.level_mv.find(slicer.name);
    if (found_level == o.level_mv.end()) throw std::runtime_error("no --level-" + slicer.name);
    const double level = found_level->second * 1e-3;
    const auto& time = table.scale;
    const auto& clock = table.column(slicer.clock);
    const auto& pos = table.column("line_" + slicer.name + "p");
    const auto& neg = table.column("line_" + slicer.name + "n");
    const auto& q = table.column(slicer.name);
    std::vector<double> line(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) line[i] = pos[i] - neg[i];
    const auto line_crossings = edesel::level_crossings(time, line, level);

    std::vector<Test> found;
    for (const auto& edge : edesel::level_crossings(time, clock, o.vdd / 2)) {
        if (!edge.rising || edge.time < o.start_ps * ps) continue;
        const double read = edge.time + o.after_ps * ps;
        if (read > time.back()) continue;
        const edesel::Crossing* step = nullptr;
        for (const auto& crossing : line_crossings)
            if (std::fabs(crossing.time - edge.time) <= o.window_ps * ps) {
                if (step) throw std::runtime_error(slicer.name + ": two line crossings near the clock edge at " +
                                                   std::to_string(edge.time / ps) + " ps");
                step = &crossing;
            }
        if (!step) continue;
        const bool one = edesel::value_at(time, q, read) > o.vdd / 2;
        found.push_back({(step->time - edge.time) / ps, step->rising, one == step->rising});
    }
    return found;
}

// the offset at which the new side stops being seen: above the latest step still seen and below
// the earliest step missed
inline double instant(const std::vector<Test>& found, bool rising, const Options& o, const std::string& where) {
    double latest_seen = -std::numeric_limits<double>::infinity();
    double earliest_missed = std::numeric_limits<double>::infinity();
    int count = 0;
    for (const Test& test : found) {
        if (test.rising != rising) continue;
        ++count;
        if (test.new_side) latest_seen = std::max(latest_seen, test.offset_ps);
        else earliest_missed = std::min(earliest_missed, test.offset_ps);
    }
    const std::string what = where + (rising ? " rising" : " falling");
    if (!std::isfinite(latest_seen) || !std::isfinite(earliest_missed))
        throw std::runtime_error(what + ": " + std::to_string(count) +
                                 " steps all seen or all missed, so the sampling instant lies outside them");
    const double gap = earliest_missed - latest_seen;
    if (gap < -o.tolerance_ps)
        throw std::runtime_error(what + ": a step at " + std::to_string(latest_seen) + " ps was seen after one at " +
                                 std::to_string(earliest_missed) + " ps was missed");
    if (gap > o.resolution_ps)
        throw std::runtime_error(what + ": the sampling instant is bracketed only to " + std::to_string(gap) + " ps");
    return (latest_seen + earliest_missed) / 2;
}

inline Aperture aperture(const std::vector<Test>& found, const Options& o, const std::string& where) {
    return {instant(found, true, o, where), instant(found, false, o, where)};
}

inline Options parse(int argc, char** argv, std::string& path) {
    Options o;
    path = edesel::parse_command_line(argc, argv, [&](const std::string& name, const std::string& value) {
        auto number = [&] { return edesel::number_argument(name, value); };
        if (name == "--vdd") o.vdd = number();
        else if (name == "--start-ps") o.start_ps = number();
        else if (name == "--window-ps") o.window_ps = number();
        else if (name == "--after-ps") o.after_ps = number();
        else if (name == "--resolution-ps") o.resolution_ps = number();
        else if (name == "--tolerance-ps") o.tolerance_ps = number();
        else if (name.rfind("--level-", 0) == 0) o.level_mv[name.substr(8)] = number();
        else return false;
        return true;
    });
    if (!(o.vdd > 0)) throw std::runtime_error("--vdd is needed");
    return o;
}

}  // namespace char_aperture

#ifndef CHAR_APERTURE_NO_MAIN
int main(int argc, char** argv) {
    try {
        std::string path;
        const char_aperture::Options options = char_aperture::parse(argc, argv, path);
        const edesel::WaveTable table = edesel::read_wrdata(path);
        std::string line = "aperture_ps";
        for (const auto& slicer : char_aperture::slicers) {
            const auto result = char_aperture::aperture(char_aperture::tests(table, slicer, options), options,
                                                        path + " " + slicer.name);
            char field[64];
            std::snprintf(field, sizeof field, " %s %.3f", slicer.name.c_str(), result.mean_ps());
            line += field;
            std::fprintf(stderr, "%s rising %.3f ps, falling %.3f ps\n", slicer.name.c_str(), result.rising_ps,
                         result.falling_ps);
        }
        std::printf("%s\n", line.c_str());
    } catch (const std::exception& error) {
        std::fprintf(stderr, "char_aperture: %s\n", error.what());
        return 2;
    }
    return 0;
}
#endif
