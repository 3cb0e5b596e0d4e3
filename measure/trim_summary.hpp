#pragma once
#include <algorithm>
#include <cmath>
#include <istream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

namespace slicer {

constexpr int kLowestLevel = 0;
constexpr int kHighestLevel = 127;
constexpr int kMiddleLevel = 64;

inline int trim_level(const std::string& text) {
    std::size_t used = 0;
    int level = std::stoi(text, &used);
    if (used != text.size() || level < kLowestLevel || level > kHighestLevel) throw std::invalid_argument(text);
    return level;
}

struct TrimSummary {
    int levels = 0;
    double offset_at_lowest_mv = 0;
    double offset_at_highest_mv = 0;
    double range_mv = 0;
    double largest_step_mv = 0;
    int largest_step_from = 0;
    bool monotonic = true;
};

// reads the "level U flip_mv F" lines of the trim bench, ignoring every other line
inline std::map<int, double> read_flips(std::istream& in) {
    std::map<int, double> flips;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.rfind("level ", 0) != 0) continue;
        std::istringstream fields(line);
        std::string word, level_text, unit, rest;
        double flip;
        if (!(fields >> word >> level_text >> unit >> flip) || unit != "flip_mv" || (fields >> rest) ||
            !std::isfinite(flip))
            throw std::runtime_error("line " + std::to_string(number) + " is not 'level U flip_mv F': " + line);
        int level;
        try {
            level = trim_level(level_text);
        } catch (const std::exception&) {
            throw std::runtime_error("line " + std::to_string(number) + ": level " + level_text + " is not in 0..127");
        }
        if (!flips.emplace(level, flip).second)
            throw std::runtime_error("line " + std::to_string(number) + ": level " + level_text + " repeated");
    }
    return flips;
}

// The trim acts as an input offset of minus the flip. The range is taken about level 64, where the
// common search leaves every slicer, and a step between levels that are not adjacent is the mean
// over the gap.
inline TrimSummary summarize(const std::map<int, double>& flips) {
    auto middle = flips.find(kMiddleLevel);
    if (middle == flips.end()) throw std::runtime_error("no flip at level 64");
    if (flips.begin()->first >= kMiddleLevel || flips.rbegin()->first <= kMiddleLevel)
        throw std::runtime_error("the levels must include some below and some above 64");
    TrimSummary s;
    s.levels = static_cast<int>(flips.size());
    s.offset_at_lowest_mv = -flips.begin()->second;
    s.offset_at_highest_mv = -flips.rbegin()->second;
    s.range_mv = std::min(flips.begin()->second - middle->second, middle->second - flips.rbegin()->second);
    auto previous = flips.begin();
    for (auto it = std::next(flips.begin()); it != flips.end(); previous = it++) {
        double step = (previous->second - it->second) / (it->first - previous->first);
        if (step <= 0) s.monotonic = false;
        if (std::fabs(step) > s.largest_step_mv) {
            s.largest_step_mv = std::fabs(step);
            s.largest_step_from = previous->first;
        }
    }
    return s;
}

}  // namespace slicer
