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

struct Seed {
    long number = 0;
    double cpu_s = 0;
    std::vector<int> level;
    std::vector<double> residual_mv;
    int worst = 0;
};

struct Summary {
    std::vector<Seed> seeds;
    int worst_seed = -1;
    double residual_mv = 0;
    double cpu_s = 0;
    int pinned = 0;
    int level_margin = 32;
};

// the 6-bit trim code of a level: bit 5 the sign, bits 4..0 the magnitude
inline int level_code(int level) { return level >= 32 ? level - 32 : 32 + (31 - level); }

inline int margin(int level) { return std::min(level, 63 - level); }

[[noreturn]] inline void fail(int line, const std::string& message) {
    throw std::runtime_error("line " + std::to_string(line) + ": " + message);
}

// one line a seed: "seed N cpu_s X" and, for every slicer, "level_<slicer> L residual_mv_<slicer> R"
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

    Seed seed;
    const double number_of_seed = number("seed");
    if (number_of_seed != std::floor(number_of_seed) || number_of_seed < 0) fail(line, "seed is not a whole number");
    seed.number = static_cast<long>(number_of_seed);
    seed.cpu_s = number("cpu_s");
    if (seed.cpu_s < 0) fail(line, "cpu_s is negative");
    for (std::size_t i = 0; i < slicers.size(); ++i) {
        const double level = number("level_" + slicers[i]);
        if (level != std::floor(level) || level < 0 || level > 63) fail(line, "level_" + slicers[i] + " is not 0 to 63");
        seed.level.push_back(static_cast<int>(level));
        seed.residual_mv.push_back(number("residual_mv_" + slicers[i]));
        if (std::fabs(seed.residual_mv[i]) > std::fabs(seed.residual_mv[seed.worst])) seed.worst = static_cast<int>(i);
    }
    if (field.size() != 2 + 2 * slicers.size()) fail(line, "unknown fields");
    return seed;
}

inline Summary summarise(std::istream& in) {
    Summary s;
    std::set<long> numbers;
    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        if (text.find_first_not_of(" \t\r") == std::string::npos) continue;
        Seed seed = read_seed(text, line);
        if (!numbers.insert(seed.number).second) fail(line, "seed " + std::to_string(seed.number) + " given twice");
        s.seeds.push_back(seed);
    }
    if (s.seeds.empty()) throw std::runtime_error("no seed");

    for (std::size_t k = 0; k < s.seeds.size(); ++k) {
        const Seed& seed = s.seeds[k];
        const double worst = std::fabs(seed.residual_mv[seed.worst]);
        if (s.worst_seed < 0 || worst > s.residual_mv) {
            s.worst_seed = static_cast<int>(k);
            s.residual_mv = worst;
        }
        s.cpu_s += seed.cpu_s;
        for (int level : seed.level) {
            if (margin(level) == 0) ++s.pinned;
            s.level_margin = std::min(s.level_margin, margin(level));
        }
    }
    return s;
}

inline void write_table(std::ostream& out, const Summary& s) {
    out << "# seed worst_slicer worst_residual_mv";
    for (const std::string& name : slicers) out << " residual_mv_" << name << " level_" << name << " code_" << name;
    out << "\n";
    char text[64];
    for (const Seed& seed : s.seeds) {
        std::snprintf(text, sizeof text, "%ld %s %.3f", seed.number, slicers[seed.worst].c_str(),
                      std::fabs(seed.residual_mv[seed.worst]));
        out << text;
        for (std::size_t i = 0; i < slicers.size(); ++i) {
            std::snprintf(text, sizeof text, " %.3f %d %d", seed.residual_mv[i], seed.level[i], level_code(seed.level[i]));
            out << text;
        }
        out << "\n";
    }
}

inline void print_figures(std::FILE* out, const Summary& s) {
    const Seed& worst = s.seeds[s.worst_seed];
    const int level = worst.level[worst.worst];
    std::fprintf(out, "residual_mv = %.3f\n", s.residual_mv);
    std::fprintf(out, "seeds = %zu\n", s.seeds.size());
    std::fprintf(out, "worst_seed = %ld\n", worst.number);
    std::fprintf(out, "worst_slicer_residual_signed_mv = %.3f\n", worst.residual_mv[worst.worst]);
    std::fprintf(out, "worst_level = %d\n", level);
    std::fprintf(out, "worst_code = %d\n", level_code(level));
    std::fprintf(out, "worst_levels_from_low_end = %d\n", level);
    std::fprintf(out, "worst_levels_from_high_end = %d\n", 63 - level);
    int seed_margin = 32;
    for (int l : worst.level) seed_margin = std::min(seed_margin, margin(l));
    std::fprintf(out, "worst_seed_level_margin = %d\n", seed_margin);
    std::fprintf(out, "level_margin = %d\n", s.level_margin);
    std::fprintf(out, "pinned_trims = %d\n", s.pinned);
    std::fprintf(out, "offset_cpu_s = %.1f\n", s.cpu_s);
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
