#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "prbs.hpp"

namespace {

constexpr double unit_interval_ps = 62.5;
constexpr double edge_ps = 15.0;
constexpr double leg_open_circuit_v = 0.4;
constexpr double leg_resistance_ohm = 50.0;
constexpr long max_bits = 100000;

struct Options {
    std::string pattern = "prbs7";
    long seed = 0;
    long bits = 127;
    long idle = 32;
    bool pulse = false;
    std::string output;
    std::string bit_file;
};

[[noreturn]] void fail(const std::string& message) {
    std::cerr << "prbs_pwl: " << message << "\n"
              << "usage: prbs_pwl [--pattern prbs7|prbs15] [--seed N] [--bits N] [--idle N] [--pulse] [--output FILE] "
                 "[--bit-file FILE]\n";
    std::exit(2);
}

long parse_count(const std::string& option, const char* text, long low, long high) {
    errno = 0;
    char* end = nullptr;
    long value = std::strtol(text, &end, 0);
    if (errno != 0 || end == text || *end != '\0')
        fail(option + " needs an integer, got '" + text + "'");
    if (value < low || value > high)
        fail(option + " must lie in " + std::to_string(low) + " to " + std::to_string(high) +
             ", got " + text);
    return value;
}

Options parse(int argc, char** argv) {
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string option = argv[i];
        auto value = [&]() -> const char* {
            if (i + 1 >= argc) fail(option + " needs a value");
            return argv[++i];
        };
        if (option == "--pattern")
            options.pattern = value();
        else if (option == "--seed")
            options.seed = parse_count(option, value(), 1, 0x7fff);
        else if (option == "--bits")
            options.bits = parse_count(option, value(), 1, max_bits);
        else if (option == "--idle")
            options.idle = parse_count(option, value(), 0, max_bits);
        else if (option == "--pulse")
            options.pulse = true;
        else if (option == "--output")
            options.output = value();
        else if (option == "--bit-file")
            options.bit_file = value();
        else
            fail("unknown argument '" + option + "'");
    }
    if (options.pattern != "prbs7" && options.pattern != "prbs15")
        fail("--pattern takes prbs7 or prbs15, got '" + options.pattern + "'");
    const long top = options.pattern == "prbs15" ? 0x7fff : 0x7f;
    if (options.seed > top) fail("--seed must lie in 1 to " + std::to_string(top) + " for " + options.pattern);
    if (options.seed == 0) options.seed = edesel::prbs_default_seed(options.pattern);
    return options;
}

// levels in units of the leg swing, one per unit interval
std::vector<int> line_levels(const Options& options) {
    std::vector<int> levels(options.idle + options.bits, 0);
    if (options.pulse) {
        levels[options.idle] = 1;
        return levels;
    }

    // the idle bits are the end of the previous PRBS period, so the line runs one
    // unbroken sequence and the first compared bit is the first bit after the seed
    const auto period = edesel::prbs_period(options.pattern, static_cast<uint32_t>(options.seed));
    const long length = static_cast<long>(period.size());
    for (long k = 0; k < options.idle + options.bits; ++k) {
        long index = ((k - options.idle) % length + length) % length;
        levels[k] = period[index] ? 1 : -1;
    }
    return levels;
}

std::string time_text(double ps) {
    std::ostringstream text;
    text.precision(10);
    text << ps << "p";
    return text.str();
}

std::string level_text(double volts) {
    std::ostringstream text;
    text << (volts == 0.0 ? 0.0 : volts);
    return text.str();
}

void write_source(std::ostream& out, const std::string& name, const std::string& node,
                  const std::vector<int>& levels, double sign) {
    std::vector<std::pair<double, double>> points{{0.0, 0.0}};
    auto add = [&](double ps, int level) {
        double volts = sign * leg_open_circuit_v * level;
        if (ps == points.back().first) return;
        points.emplace_back(ps, volts);
    };
    int previous = 0;
    for (std::size_t k = 0; k < levels.size(); ++k) {
        if (levels[k] == previous) continue;
        add(k * unit_interval_ps, previous);
        add(k * unit_interval_ps + edge_ps, levels[k]);
        previous = levels[k];
    }

    // no closing hold point, because every corner is a breakpoint and ngspice 45 can
    // stop on one with a time step too small

    out << name << " " << node << " 0 pwl(\n";
    for (std::size_t i = 0; i < points.size(); ++i)
        out << "+ " << time_text(points[i].first) << " " << level_text(points[i].second)
            << (i + 1 == points.size() ? ")\n" : "\n");
}

void write_include(std::ostream& out, const Options& options, const std::vector<int>& levels) {
    out << "* generated by measure/prbs_pwl.cpp; edit the generator, not this file\n";
    if (options.pulse)
        out << "* isolated 1 UI pulse at UI " << options.idle << " of " << levels.size() << "\n";
    else
        out << "* prbs-" << options.pattern.substr(4) << " seed 0x" << std::hex << options.seed << std::dec << ", " << options.idle << " UI of prbs idle, "
            << options.bits << " bits from UI " << options.idle << "\n";
    out << ".subckt far_end outp outn\n";
    write_source(out, "Vfarp", "sourcep", levels, 1.0);
    write_source(out, "Vfarn", "sourcen", levels, -1.0);
    out << "Rfarp sourcep outp " << leg_resistance_ohm << "\n";
    out << "Rfarn sourcen outn " << leg_resistance_ohm << "\n";
    out << ".ends far_end\n";
}

}  // namespace

int main(int argc, char** argv) {
    Options options = parse(argc, argv);
    std::vector<int> levels = line_levels(options);

    if (!options.bit_file.empty()) {
        std::ofstream bits(options.bit_file);
        if (!bits) fail("cannot write " + options.bit_file);
        for (long k = options.idle; k < options.idle + options.bits; ++k)
            bits << (levels[k] > 0 ? '1' : '0');
        bits << "\n";
    }

    if (options.output.empty()) {
        write_include(std::cout, options, levels);
        return std::cout ? 0 : 1;
    }
    std::ofstream out(options.output);
    if (!out) fail("cannot write " + options.output);
    write_include(out, options, levels);
    return out ? 0 : 1;
}
