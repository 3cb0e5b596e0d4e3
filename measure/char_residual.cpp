#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

#include "command_line.hpp"
#include "wrdata.hpp"

namespace char_residual {

struct Slicer {
    std::string name;
    std::string clock;
};

const std::vector<Slicer> slicers = {{"d0", "clk_dp"}, {"d1", "clk_dn"}, {"e0", "clk_ep"}, {"e1", "clk_en"}};

struct Options {
    double vdd = NAN;
    double idle_from_ps = NAN;
    double idle_to_ps = NAN;
    double ramp_from_ps = NAN;
    double after_ps = 110;
    bool bound_outside = false;
};

struct Residual {
    double idle_mv = 0;
    std::vector<double> residual_mv;
    double worst_mv = 0;
    int unbracketed = 0;
};

// mean of the CTLE differential over a window, by the trapezoid rule
inline double mean(const std::vector<double>& time, const std::vector<double>& value, double from, double to) {
    const int steps = 2000;
    double sum = 0;
    for (int i = 0; i <= steps; ++i) {
        const double weight = i == 0 || i == steps ? 0.5 : 1.0;
        sum += weight * edesel::value_at(time, value, from + (to - from) * i / steps);
    }
    return sum / steps;
}

// the CTLE differential at a slicer's flip on a rising ramp: midway between its last 0 and its
// first 1, each read at the slicer's clock edge, so a band of mixed decisions counts by its middle
// With bound_outside, a flip beyond the ramp is given as the end of the ramp it lies past (the
// lowest or highest input read) and counted in outside, so a gross offset still yields a figure
// that is a bound on it.
inline double flip_mv(const edesel::WaveTable& table, const std::vector<double>& difference, const Slicer& slicer,
                      const Options& o, bool& outside) {
    const double ps = 1e-12;
    const auto& time = table.scale;
    const auto& clock = table.column(slicer.clock);
    const auto& q = table.column(slicer.name);
    double first_one = NAN, last_zero = NAN, lowest = INFINITY, highest = -INFINITY;
    bool first = true, starts_low = false, ends_high = false;
    outside = false;
    for (const auto& edge : edesel::level_crossings(time, clock, o.vdd / 2)) {
        if (!edge.rising || edge.time < o.ramp_from_ps * ps) continue;
        if (edge.time + o.after_ps * ps > time.back()) continue;
        const double input = 1e3 * edesel::value_at(time, difference, edge.time);
        const bool one = edesel::value_at(time, q, edge.time + o.after_ps * ps) > o.vdd / 2;
        lowest = std::min(lowest, input);
        highest = std::max(highest, input);
        if (first) starts_low = !one;
        first = false;
        ends_high = one;
        if (one && std::isnan(first_one)) first_one = input;
        if (!one) last_zero = input;
    }
    if (first) throw std::runtime_error(slicer.name + ": no clock edge on the ramp");
    if (o.bound_outside && starts_low != ends_high) {
        outside = true;
        return starts_low ? highest : lowest;
    }
    if (!starts_low || !ends_high)
        throw std::runtime_error(slicer.name + ": the decisions " + (starts_low ? "never reach 1" : "start at 1") +
                                 ", so the flip lies outside the ramp");
    return (first_one + last_zero) / 2;
}

inline Residual measure(const edesel::WaveTable& table, const Options& o) {
    if (!(o.vdd > 0) || !std::isfinite(o.idle_from_ps) || !std::isfinite(o.idle_to_ps) || !std::isfinite(o.ramp_from_ps))
        throw std::runtime_error("--vdd, --idle-from-ps, --idle-to-ps and --ramp-from-ps are all needed");
    const double ps = 1e-12;
    const auto& time = table.scale;
    if (!(o.idle_from_ps < o.idle_to_ps) || o.idle_to_ps > o.ramp_from_ps || o.idle_from_ps * ps < time.front() ||
        o.ramp_from_ps * ps > time.back())
        throw std::runtime_error("the idle window must lie in the record before the ramp");
    const auto& pos = table.column("ctlep");
    const auto& neg = table.column("ctlen");
    std::vector<double> difference(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) difference[i] = pos[i] - neg[i];

    Residual r;
    r.idle_mv = 1e3 * mean(time, difference, o.idle_from_ps * ps, o.idle_to_ps * ps);
    for (const Slicer& slicer : slicers) {
        bool outside = false;
        const double residual = flip_mv(table, difference, slicer, o, outside) - r.idle_mv;
        if (outside) ++r.unbracketed;
        r.residual_mv.push_back(residual);
        if (std::fabs(residual) > std::fabs(r.worst_mv)) r.worst_mv = residual;
    }
    return r;
}

inline Options parse(int argc, char** argv, std::string& path) {
    Options o;
    path = edesel::parse_command_line(argc, argv, [&](const std::string& name, const std::string& value) {
        auto number = [&] { return edesel::number_argument(name, value); };
        if (name == "--vdd") o.vdd = number();
        else if (name == "--idle-from-ps") o.idle_from_ps = number();
        else if (name == "--idle-to-ps") o.idle_to_ps = number();
        else if (name == "--ramp-from-ps") o.ramp_from_ps = number();
        else if (name == "--after-ps") o.after_ps = number();
        else if (name == "--outside-ramp") {
            if (value != "bound" && value != "fail") throw std::runtime_error("--outside-ramp takes bound or fail");
            o.bound_outside = value == "bound";
        }
        else return false;
        return true;
    });
    return o;
}

}  // namespace char_residual

#ifndef CHAR_RESIDUAL_NO_MAIN
int main(int argc, char** argv) {
    try {
        std::string path;
        const char_residual::Options options = char_residual::parse(argc, argv, path);
        const char_residual::Residual r = char_residual::measure(edesel::read_wrdata(path), options);
        std::printf("idle_mv = %.3f\n", r.idle_mv);
        for (std::size_t i = 0; i < char_residual::slicers.size(); ++i)
            std::printf("residual_mv_%s = %.3f\n", char_residual::slicers[i].name.c_str(), r.residual_mv[i]);
        std::printf("residual_mv = %.3f\n", std::fabs(r.worst_mv));
        if (options.bound_outside) std::printf("unbracketed = %d\n", r.unbracketed);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "char_residual: %s\n", error.what());
        return 2;
    }
    return 0;
}
#endif
