#pragma once
#include <algorithm>
#include <cmath>
#include <istream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace slicer {

struct HistoryFlip {
    std::string slicer;
    int level = -1;
    double start_mv = 0;
    double after_positive_mv = 0;
    double after_negative_mv = 0;
    double bracket_mv = 0;
    bool unbracketed = false;
};

struct HistorySummary {
    std::vector<HistoryFlip> flips;
    double history_mv = 0;
    std::string worst_slicer;
    int worst_level = -1;
    double bracket_mv = 0;
    int unbracketed = 0;
};

inline double finite_number(const std::string& text, int line) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value))
        throw std::runtime_error("line " + std::to_string(line) + ": '" + text + "' is not a number");
    return value;
}

// reads "level S U" and "slicer S start_mv F after_positive_mv P after_negative_mv N bracket_mv B
// unbracketed E" lines; every measured slicer needs its level and one line of flips
inline std::vector<HistoryFlip> read_history(std::istream& in) {
    std::map<std::string, HistoryFlip> by_slicer;
    std::map<std::string, int> levels;
    std::vector<std::string> order;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<std::string> word;
        for (std::string w; fields >> w;) word.push_back(w);
        if (word.empty()) continue;
        if (word[0] == "level") {
            if (word.size() != 3) throw std::runtime_error("line " + std::to_string(number) + " is not 'level S U'");
            double level = finite_number(word[2], number);
            if (level != std::floor(level) || level < 0 || level > 127)
                throw std::runtime_error("line " + std::to_string(number) + ": level " + word[2] + " is not in 0..127");
            if (!levels.emplace(word[1], static_cast<int>(level)).second)
                throw std::runtime_error("line " + std::to_string(number) + ": second level of " + word[1]);
        } else if (word[0] == "slicer") {
            static const char* keys[] = {"start_mv", "after_positive_mv", "after_negative_mv", "bracket_mv",
                                         "unbracketed"};
            if (word.size() != 12) throw std::runtime_error("line " + std::to_string(number) + " has not 12 fields");
            double value[5];
            for (int k = 0; k < 5; ++k) {
                if (word[2 + 2 * k] != keys[k])
                    throw std::runtime_error("line " + std::to_string(number) + ": expected " + keys[k]);
                value[k] = finite_number(word[3 + 2 * k], number);
            }
            HistoryFlip flip;
            flip.slicer = word[1];
            flip.start_mv = value[0];
            flip.after_positive_mv = value[1];
            flip.after_negative_mv = value[2];
            flip.bracket_mv = value[3];
            if (value[4] != 0 && value[4] != 1)
                throw std::runtime_error("line " + std::to_string(number) + ": unbracketed is not 0 or 1");
            flip.unbracketed = value[4] == 1;
            if (!(flip.bracket_mv > 0))
                throw std::runtime_error("line " + std::to_string(number) + ": bracket is not positive");
            if (!by_slicer.emplace(flip.slicer, flip).second)
                throw std::runtime_error("line " + std::to_string(number) + ": second line of " + flip.slicer);
            order.push_back(flip.slicer);
        }
    }
    if (order.empty()) throw std::runtime_error("no slicer lines");
    std::vector<HistoryFlip> flips;
    for (const auto& name : order) {
        auto level = levels.find(name);
        if (level == levels.end()) throw std::runtime_error("no level for slicer " + name);
        HistoryFlip flip = by_slicer[name];
        flip.level = level->second;
        flips.push_back(flip);
    }
    if (levels.size() != flips.size()) throw std::runtime_error("a level without its slicer line");
    return flips;
}

inline HistorySummary summarize_history(const std::vector<HistoryFlip>& flips) {
    if (flips.empty()) throw std::runtime_error("no flips");
    HistorySummary s;
    s.flips = flips;
    s.history_mv = -1;
    for (const auto& flip : flips) {
        double change = std::fabs(flip.after_positive_mv - flip.after_negative_mv);
        if (change > s.history_mv) {
            s.history_mv = change;
            s.worst_slicer = flip.slicer;
            s.worst_level = flip.level;
        }
        s.bracket_mv = std::max(s.bracket_mv, flip.bracket_mv);
        if (flip.unbracketed) ++s.unbracketed;
    }
    return s;
}

}  // namespace slicer
