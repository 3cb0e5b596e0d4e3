#pragma once
#include <algorithm>
#include <cstdlib>
#include <cmath>
#include <istream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

namespace slicer {

// a code of magnitude m sits m + 1/2 steps from zero, and -0 is a code of its own
inline double trim_level(const std::string& code) {
    std::size_t used = 0;
    int value = std::stoi(code, &used);
    if (used != code.size() || value < -31 || value > 31) throw std::invalid_argument(code);
    double level = std::abs(value) + 0.5;
    return code[0] == '-' ? -level : level;
}

struct TrimSummary {
    int codes = 0;
    double negative_end_mv = 0;
    double positive_end_mv = 0;
    double range_mv = 0;
    double largest_step_mv = 0;
    bool monotonic = true;
};

// reads the "code C flip_mv F" lines of the trim bench, ignoring every other line
inline std::map<double, double> read_flips(std::istream& in) {
    std::map<double, double> flips;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.rfind("code ", 0) != 0) continue;
        std::istringstream fields(line);
        std::string word, code, unit, rest;
        double flip;
        if (!(fields >> word >> code >> unit >> flip) || unit != "flip_mv" || (fields >> rest) ||
            !std::isfinite(flip))
            throw std::runtime_error("line " + std::to_string(number) + " is not 'code C flip_mv F': " + line);
        double level;
        try {
            level = trim_level(code);
        } catch (const std::exception&) {
            throw std::runtime_error("line " + std::to_string(number) + ": code " + code + " is not in -31..31");
        }
        if (!flips.emplace(level, flip).second)
            throw std::runtime_error("line " + std::to_string(number) + ": code " + code + " repeated");
    }
    return flips;
}

// the trim acts as an input offset of minus the flip point
inline TrimSummary summarize(const std::map<double, double>& flips) {
    if (flips.size() < 2) throw std::runtime_error("fewer than two trim codes");
    if (flips.begin()->first >= 0 || flips.rbegin()->first <= 0)
        throw std::runtime_error("the codes must include both signs");
    TrimSummary s;
    s.codes = static_cast<int>(flips.size());
    s.negative_end_mv = -flips.begin()->second;
    s.positive_end_mv = -flips.rbegin()->second;
    s.range_mv = std::min(-s.negative_end_mv, s.positive_end_mv);
    auto previous = flips.begin();
    for (auto it = std::next(flips.begin()); it != flips.end(); previous = it++) {
        double step = (previous->second - it->second) / (it->first - previous->first);
        if (step <= 0) s.monotonic = false;
        s.largest_step_mv = std::max(s.largest_step_mv, std::fabs(step));
    }
    return s;
}

}  // namespace slicer
