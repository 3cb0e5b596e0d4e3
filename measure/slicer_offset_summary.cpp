#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "wrdata.hpp"

namespace slicer_offset {

const std::vector<std::string> slicers = {"d0", "d1", "e0", "e1"};
const int top_code = 127;
const int middle_code = 64;

struct Seed {
    long number = 0;
    double cpu_s = 0;
    int cos = 0;
    bool shifted = false;
    int shifted_cos = 0;
    double idle_64_mv = 0;
    double idle_trimmed_mv = 0;
    double idle_shifted_mv = 0;
    std::vector<int> level;
    std::vector<int> shifted_level;
    std::vector<double> residual_mv;
    int worst = 0;

    // slicers whose gain search counts, and the flip at level 64 about the trimmed idle level
    std::vector<bool> gain_measured;
    std::vector<double> own_offset_mv;
    double median_mv = 0;
    int farthest = 0;
};

struct Summary {
    std::vector<Seed> seeds;
    int worst_seed = -1;
    double residual_mv = 0;
    double cpu_s = 0;
    double start_cpu_s = 0;
    double largest_seed_cpu_s = 0;
    int pinned = 0;
    int level_margin = top_code;
    double gain_mv = 0;
    int gain_slicers = 0;
    int farthest_seed = -1;
    double median_distance_mv = 0;
    double ctle_share_mean_mv = 0;
    double ctle_share_sigma_mv = 0;
};

inline int margin(int code) { return std::min(code, top_code - code); }

[[noreturn]] inline void fail(int line, const std::string& message) {
    throw std::runtime_error("line " + std::to_string(line) + ": " + message);
}

inline double median_of_four(std::vector<double> values) {
    std::sort(values.begin(), values.end());
    return (values[1] + values[2]) / 2;
}

// one line a seed of "name value" pairs: seed, cpu_s, cos, idle_64_mv, idle_trimmed_mv and, for
// every slicer, level_ and residual_mv_; a seed that measured the trim gain adds shifted_cos,
// idle_shifted_mv and a shifted_level_ for every slicer
inline Seed read_seed(const std::string& text, int line) {
    std::istringstream in(text);
    std::map<std::string, std::string> field;
    std::string name, value;
    while (in >> name) {
        if (!(in >> value)) fail(line, name + " has no value");
        if (!field.emplace(name, value).second) fail(line, name + " given twice");
    }
    auto number = [&](const std::string& key) {
        auto found = field.find(key);
        if (found == field.end()) fail(line, "no " + key);
        double x = 0;
        if (!edesel::parse_number(found->second, x) || !std::isfinite(x))
            fail(line, key + " is not a number: '" + found->second + "'");
        return x;
    };
    auto code = [&](const std::string& key) {
        const double x = number(key);
        if (x != std::floor(x) || x < 0 || x > top_code) fail(line, key + " is not a code of 0 to 127");
        return static_cast<int>(x);
    };

    Seed seed;
    const double number_of_seed = number("seed");
    if (number_of_seed != std::floor(number_of_seed) || number_of_seed < 0) fail(line, "seed is not a whole number");
    seed.number = static_cast<long>(number_of_seed);
    seed.cpu_s = number("cpu_s");
    if (seed.cpu_s < 0) fail(line, "cpu_s is negative");
    seed.cos = code("cos");
    seed.idle_64_mv = number("idle_64_mv");
    seed.idle_trimmed_mv = number("idle_trimmed_mv");
    seed.shifted = field.count("shifted_cos") > 0;
    if (seed.shifted) {
        seed.shifted_cos = code("shifted_cos");
        if (seed.shifted_cos == seed.cos) fail(line, "shifted_cos equals cos");
        seed.idle_shifted_mv = number("idle_shifted_mv");
    }
    for (std::size_t i = 0; i < slicers.size(); ++i) {
        seed.level.push_back(code("level_" + slicers[i]));
        seed.shifted_level.push_back(seed.shifted ? code("shifted_level_" + slicers[i]) : 0);
        seed.residual_mv.push_back(number("residual_mv_" + slicers[i]));
        if (std::fabs(seed.residual_mv[i]) > std::fabs(seed.residual_mv[seed.worst])) seed.worst = static_cast<int>(i);
    }
    const std::size_t expected = seed.shifted ? 7 + 3 * slicers.size() : 5 + 2 * slicers.size();
    if (field.size() != expected) fail(line, "unknown fields");
    return seed;
}

// The common code moved by the gain search shifts the CTLE output, and each slicer's level moves
// the other way by that shift over the trim gain. A level that ends at an end of its range, or
// that does not move the right way, does not count. The gain is pooled over the slicers that
// count, the sum of the shifts over the sum of the moves, because a move of a few levels alone
// is known only to a level.
inline void mark_gains(Seed& seed, double& shift_sum, double& move_sum, int& count) {
    seed.gain_measured.assign(slicers.size(), false);
    if (!seed.shifted) return;
    const double shift_mv = seed.idle_shifted_mv - seed.idle_trimmed_mv;
    for (std::size_t i = 0; i < slicers.size(); ++i) {
        const int moved = seed.level[i] - seed.shifted_level[i];
        const bool inside = margin(seed.shifted_level[i]) > 0 && margin(seed.level[i]) > 0;
        if (!inside || moved == 0 || shift_mv / moved <= 0) continue;
        seed.gain_measured[i] = true;
        shift_sum += std::fabs(shift_mv);
        move_sum += std::abs(moved);
        ++count;
    }
}

inline void measure_offsets(Seed& seed, double gain_mv) {
    seed.own_offset_mv.clear();
    for (std::size_t i = 0; i < slicers.size(); ++i)
        seed.own_offset_mv.push_back(seed.residual_mv[i] + gain_mv * (seed.level[i] - middle_code));
    seed.median_mv = median_of_four(seed.own_offset_mv);
    seed.farthest = 0;
    for (std::size_t i = 1; i < slicers.size(); ++i)
        if (std::fabs(seed.own_offset_mv[i] - seed.median_mv) >
            std::fabs(seed.own_offset_mv[seed.farthest] - seed.median_mv))
            seed.farthest = static_cast<int>(i);
}

// the line "start cpu_s <s>" of the operating point that every seed starts from
inline double read_start(const std::string& text, int line) {
    std::istringstream in(text);
    std::string start, name, value, extra;
    double x = 0;
    if (!(in >> start >> name >> value) || name != "cpu_s" || (in >> extra))
        fail(line, "a start line holds cpu_s alone");
    if (!edesel::parse_number(value, x) || !std::isfinite(x) || x < 0) fail(line, "start cpu_s is not a time");
    return x;
}

inline Summary summarise(std::istream& in) {
    Summary s;
    std::set<long> numbers;
    std::string text;
    int line = 0;
    bool started = false;
    while (std::getline(in, text)) {
        ++line;
        if (text.find_first_not_of(" \t\r") == std::string::npos) continue;
        if (text.compare(0, 6, "start ") == 0) {
            if (started) fail(line, "start given twice");
            started = true;
            s.start_cpu_s = read_start(text, line);
            s.cpu_s += s.start_cpu_s;
            continue;
        }
        Seed seed = read_seed(text, line);
        if (!numbers.insert(seed.number).second) fail(line, "seed " + std::to_string(seed.number) + " given twice");
        s.seeds.push_back(seed);
    }
    if (s.seeds.empty()) throw std::runtime_error("no seed");

    double shift_sum = 0, move_sum = 0;
    for (Seed& seed : s.seeds) mark_gains(seed, shift_sum, move_sum, s.gain_slicers);
    if (s.gain_slicers == 0) throw std::runtime_error("no slicer gives a trim gain");
    s.gain_mv = shift_sum / move_sum;
    for (Seed& seed : s.seeds) measure_offsets(seed, s.gain_mv);

    double share_sum = 0;
    for (std::size_t k = 0; k < s.seeds.size(); ++k) {
        const Seed& seed = s.seeds[k];
        const double worst = std::fabs(seed.residual_mv[seed.worst]);
        if (s.worst_seed < 0 || worst > s.residual_mv) {
            s.worst_seed = static_cast<int>(k);
            s.residual_mv = worst;
        }
        const double distance = std::fabs(seed.own_offset_mv[seed.farthest] - seed.median_mv);
        if (s.farthest_seed < 0 || distance > s.median_distance_mv) {
            s.farthest_seed = static_cast<int>(k);
            s.median_distance_mv = distance;
        }
        s.cpu_s += seed.cpu_s;
        s.largest_seed_cpu_s = std::max(s.largest_seed_cpu_s, seed.cpu_s);
        std::vector<int> codes = seed.level;
        codes.push_back(seed.cos);
        for (int code : codes) {
            if (margin(code) == 0) ++s.pinned;
            s.level_margin = std::min(s.level_margin, margin(code));
        }
        share_sum += seed.idle_64_mv;
    }
    s.ctle_share_mean_mv = share_sum / s.seeds.size();
    if (s.seeds.size() > 1) {
        double squares = 0;
        for (const Seed& seed : s.seeds) squares += std::pow(seed.idle_64_mv - s.ctle_share_mean_mv, 2);
        s.ctle_share_sigma_mv = std::sqrt(squares / (s.seeds.size() - 1));
    }
    return s;
}

inline void write_table(std::ostream& out, const Summary& s) {
    out << "# seed worst_slicer worst_residual_mv cos idle_64_mv idle_trimmed_mv";
    for (const std::string& name : slicers) out << " residual_mv_" << name << " level_" << name << " own_offset_mv_" << name;
    out << "\n";
    char text[96];
    for (const Seed& seed : s.seeds) {
        std::snprintf(text, sizeof text, "%ld %s %.3f %d %.3f %.3f", seed.number, slicers[seed.worst].c_str(),
                      std::fabs(seed.residual_mv[seed.worst]), seed.cos, seed.idle_64_mv, seed.idle_trimmed_mv);
        out << text;
        for (std::size_t i = 0; i < slicers.size(); ++i) {
            std::snprintf(text, sizeof text, " %.3f %d %.3f", seed.residual_mv[i], seed.level[i], seed.own_offset_mv[i]);
            out << text;
        }
        out << "\n";
    }
}

inline void print_code(std::FILE* out, const std::string& name, int code) {
    std::fprintf(out, "%s = %d\n", name.c_str(), code);
    std::fprintf(out, "%s_from_low = %d\n", name.c_str(), code);
    std::fprintf(out, "%s_from_high = %d\n", name.c_str(), top_code - code);
}

inline void print_figures(std::FILE* out, const Summary& s) {
    const Seed& worst = s.seeds[s.worst_seed];
    const Seed& farthest = s.seeds[s.farthest_seed];
    std::fprintf(out, "residual_mv = %.3f\n", s.residual_mv);
    std::fprintf(out, "seeds = %zu\n", s.seeds.size());
    std::fprintf(out, "worst_seed = %ld\n", worst.number);
    std::fprintf(out, "worst_slicer_residual_signed_mv = %.3f\n", worst.residual_mv[worst.worst]);
    print_code(out, "worst_seed_cos", worst.cos);
    for (std::size_t i = 0; i < slicers.size(); ++i) print_code(out, "worst_seed_level_" + slicers[i], worst.level[i]);
    if (s.seeds.size() > 1) std::fprintf(out, "ctle_share_sigma_mv = %.3f\n", s.ctle_share_sigma_mv);
    std::fprintf(out, "ctle_share_mean_mv = %.3f\n", s.ctle_share_mean_mv);
    std::fprintf(out, "median_distance_mv = %.3f\n", s.median_distance_mv);
    std::fprintf(out, "median_distance_seed = %ld\n", farthest.number);
    std::fprintf(out, "trim_gain_mv = %.3f\n", s.gain_mv);
    std::fprintf(out, "trim_gain_slicers = %d\n", s.gain_slicers);
    std::fprintf(out, "code_margin = %d\n", s.level_margin);
    std::fprintf(out, "pinned_trims = %d\n", s.pinned);
    std::fprintf(out, "offset_cpu_s = %.1f\n", s.cpu_s);
    std::fprintf(out, "largest_seed_cpu_s = %.1f\n", s.largest_seed_cpu_s);
    std::fprintf(out, "start_cpu_s = %.1f\n", s.start_cpu_s);
}

}  // namespace slicer_offset

#ifndef SLICER_OFFSET_SUMMARY_NO_MAIN
int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: slicer_offset_summary SEEDS TABLE\n");
        return 2;
    }
    try {
        std::ifstream in(argv[1]);
        if (!in) throw std::runtime_error("cannot read the file");
        const slicer_offset::Summary s = slicer_offset::summarise(in);
        std::ofstream table(argv[2]);
        slicer_offset::write_table(table, s);
        if (!table) throw std::runtime_error(std::string("cannot write ") + argv[2]);
        slicer_offset::print_figures(stdout, s);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "slicer_offset_summary: %s: %s\n", argv[1], error.what());
        return 1;
    }
    return 0;
}
#endif
