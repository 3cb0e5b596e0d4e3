#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "command_line.hpp"
#include "wrdata.hpp"

namespace char_pulse {

struct Options {
    std::string pos = "ctlep";
    std::string neg = "ctlen";
    double plus_ps = NAN;
    double minus_ps = NAN;
    double length_ps = NAN;
    double step_ps = 1.0;
    double idle_from_ps = NAN;
    double idle_to_ps = NAN;
    double launch_ps = NAN;
    double amplitude_mv = 400;
    double small_plus_ps = NAN;
    double small_minus_ps = NAN;
    double small_length_ps = NAN;
    double small_amplitude_mv = NAN;
    std::string corner;
    std::string boost;
    std::string seed;
    std::string output;
};

struct Pulse {
    double idle_mv = 0;
    std::vector<double> t_ps;
    std::vector<double> v_mv;
    double peak_mv = 0;
    double peak_ps = 0;
};

// v = idle + S tanh(x / S) of the linear sum x
struct Saturation {
    double saturation_mv = INFINITY;
    double small_peak_mv = 0;
    double ratio = 1;
    double residual_mv = 0;
};

// time average of the differential over a window, by the trapezoid rule on the simulator's own points
inline double window_mean(const std::vector<double>& time, const std::vector<double>& value, double from, double to) {
    double area = 0, last_t = from, last_v = edesel::value_at(time, value, from);
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from) continue;
        if (time[i] >= to) break;
        area += 0.5 * (last_v + value[i]) * (time[i] - last_t);
        last_t = time[i];
        last_v = value[i];
    }
    const double end_v = edesel::value_at(time, value, to);
    area += 0.5 * (last_v + end_v) * (to - last_t);
    return area / (to - from);
}

inline Pulse extract(const edesel::WaveTable& table, const Options& o) {
    const double ps = 1e-12;
    for (double value : {o.plus_ps, o.minus_ps, o.length_ps, o.idle_from_ps, o.idle_to_ps})
        if (!std::isfinite(value)) throw std::runtime_error("--plus-ps, --minus-ps, --length-ps, --idle-from-ps and --idle-to-ps are all needed");
    if (!(o.step_ps > 0) || !(o.length_ps >= o.step_ps)) throw std::runtime_error("the step and length must be positive");
    if (!(o.idle_from_ps < o.idle_to_ps) || o.idle_to_ps > o.plus_ps)
        throw std::runtime_error("the idle window must be a stretch before the first pulse");
    if (o.minus_ps < o.plus_ps + o.length_ps)
        throw std::runtime_error("the -1 pulse must start at least one record length after the +1 pulse");
    const auto& time = table.scale;
    const long points = std::lround(o.length_ps / o.step_ps);
    const double last_ps = o.minus_ps + (points - 1) * o.step_ps;
    if (o.idle_from_ps * ps < time.front() || last_ps * ps > time.back() * (1 + 1e-9))
        throw std::runtime_error(table.source + ": the record from " + std::to_string(time.front() / ps) + " to " +
                                 std::to_string(time.back() / ps) + " ps does not hold both responses");

    const auto& pos = table.column(o.pos);
    const auto& neg = table.column(o.neg);
    std::vector<double> difference(time.size());
    for (std::size_t i = 0; i < time.size(); ++i) difference[i] = pos[i] - neg[i];

    Pulse pulse;
    pulse.idle_mv = 1e3 * window_mean(time, difference, o.idle_from_ps * ps, o.idle_to_ps * ps);

    // the half difference cancels the idle level and every even-order term
    for (long k = 0; k < points; ++k) {
        const double t = k * o.step_ps;
        const double plus = edesel::value_at(time, difference, (o.plus_ps + t) * ps);
        const double minus = edesel::value_at(time, difference, (o.minus_ps + t) * ps);
        pulse.t_ps.push_back(t);
        pulse.v_mv.push_back(0.5e3 * (plus - minus));
    }

    // The peak is the sample of largest magnitude with its sign. A front end that inverts gives a
    // negative peak, which the figures show and the link model then trains on.
    for (std::size_t k = 0; k < pulse.v_mv.size(); ++k)
        if (std::fabs(pulse.v_mv[k]) > std::fabs(pulse.peak_mv)) {
            pulse.peak_mv = pulse.v_mv[k];
            pulse.peak_ps = pulse.t_ps[k];
        }
    return pulse;
}

inline double saturated(double x_mv, double saturation_mv) {
    return std::isfinite(saturation_mv) ? saturation_mv * std::tanh(x_mv / saturation_mv) : x_mv;
}

// The quarter-amplitude pair is taken as linear. S is the least-squares fit of
// S tanh(scaled small / S) to the full pulse over the points above a fifth of the small peak.
inline Saturation fit_saturation(const edesel::WaveTable& table, const Pulse& pulse, const Options& o) {
    for (double value : {o.small_plus_ps, o.small_minus_ps, o.small_length_ps, o.small_amplitude_mv})
        if (!std::isfinite(value))
            throw std::runtime_error("--small-plus-ps, --small-minus-ps, --small-length-ps and --small-amplitude-mv are all needed");
    if (!(o.small_amplitude_mv > 0 && o.small_amplitude_mv < o.amplitude_mv))
        throw std::runtime_error("the small pulses must be smaller than the full ones and positive");
    if (o.small_plus_ps < o.minus_ps + o.length_ps)
        throw std::runtime_error("the small pulses must start after the -1 pulse's record");
    if (o.small_length_ps > o.length_ps) throw std::runtime_error("the small record must not outrun the full one");

    Options small = o;
    small.plus_ps = o.small_plus_ps;
    small.minus_ps = o.small_minus_ps;
    small.length_ps = o.small_length_ps;
    const Pulse response = extract(table, small);

    const double scale = o.amplitude_mv / o.small_amplitude_mv;
    std::vector<double> linear, full;
    for (std::size_t k = 0; k < response.v_mv.size(); ++k)
        if (std::fabs(response.v_mv[k]) >= 0.2 * std::fabs(response.peak_mv)) {
            linear.push_back(scale * response.v_mv[k]);
            full.push_back(pulse.v_mv[k]);
        }
    if (linear.empty() || response.peak_mv == 0) throw std::runtime_error("the small pulse response is zero");

    auto error = [&](double saturation_mv) {
        double sum = 0;
        for (std::size_t k = 0; k < linear.size(); ++k) {
            const double difference = saturated(linear[k], saturation_mv) - full[k];
            sum += difference * difference;
        }
        return sum;
    };

    Saturation result;
    result.small_peak_mv = scale * response.peak_mv;
    result.ratio = pulse.peak_mv / result.small_peak_mv;
    if (!(result.ratio > 0)) throw std::runtime_error("the small and full pulses have opposite signs");
    // within a thousandth of the scaled small pulse, or above it, no compression to fit
    if (result.ratio >= 1 - 1e-3) return result;

    // golden section on log S, from the full pulse's peak up to a thousand times it
    double low = std::log(std::fabs(pulse.peak_mv)), high = std::log(std::fabs(pulse.peak_mv) * 1e3);
    const double golden = 0.5 * (std::sqrt(5.0) - 1);
    double a = high - golden * (high - low), b = low + golden * (high - low);
    double error_a = error(std::exp(a)), error_b = error(std::exp(b));
    for (int i = 0; i < 100; ++i) {
        if (error_a < error_b) {
            high = b;
            b = a;
            error_b = error_a;
            a = high - golden * (high - low);
            error_a = error(std::exp(a));
        } else {
            low = a;
            a = b;
            error_a = error_b;
            b = low + golden * (high - low);
            error_b = error(std::exp(b));
        }
    }
    result.saturation_mv = std::exp(0.5 * (low + high));
    if (result.saturation_mv > 0.999 * std::fabs(pulse.peak_mv) * 1e3)
        throw std::runtime_error("the compression fit ran to the end of its range");
    result.residual_mv = std::sqrt(error(result.saturation_mv) / linear.size());
    return result;
}

inline void write(std::ostream& out, const Pulse& pulse, const Saturation& saturation, const Options& o) {
    char line[96];
    out << "# generated by measure/char_pulse.cpp from the pulse run of benches/characterise\n";
    out << "corner " << o.corner << "\n";
    out << "boost " << o.boost << "\n";
    out << "seed " << o.seed << "\n";
    out << "ui_ps 62.5\n";
    std::snprintf(line, sizeof line, "idle_mv %.4f\n", pulse.idle_mv);
    out << line;
    std::snprintf(line, sizeof line, "launch_ps %.4f\n", o.launch_ps);
    out << line;
    std::snprintf(line, sizeof line, "amplitude_mv %.4f\n", o.amplitude_mv);
    out << line;
    if (std::isfinite(saturation.saturation_mv)) {
        std::snprintf(line, sizeof line, "saturation_mv %.3f\n", saturation.saturation_mv);
        out << line;
    } else {
        out << "saturation_mv none\n";
    }
    out << "points " << pulse.t_ps.size() << "\n";
    out << "# t_ps v_mv\n";
    for (std::size_t k = 0; k < pulse.t_ps.size(); ++k) {
        std::snprintf(line, sizeof line, "%.3f %.5f\n", pulse.t_ps[k], pulse.v_mv[k]);
        out << line;
    }
}

inline Options parse(int argc, char** argv, std::string& path) {
    Options o;
    path = edesel::parse_command_line(argc, argv, [&](const std::string& name, const std::string& value) {
        auto number = [&] { return edesel::number_argument(name, value); };
        if (name == "--pos") o.pos = value;
        else if (name == "--neg") o.neg = value;
        else if (name == "--plus-ps") o.plus_ps = number();
        else if (name == "--minus-ps") o.minus_ps = number();
        else if (name == "--length-ps") o.length_ps = number();
        else if (name == "--step-ps") o.step_ps = number();
        else if (name == "--idle-from-ps") o.idle_from_ps = number();
        else if (name == "--idle-to-ps") o.idle_to_ps = number();
        else if (name == "--launch-ps") o.launch_ps = number();
        else if (name == "--amplitude-mv") o.amplitude_mv = number();
        else if (name == "--small-plus-ps") o.small_plus_ps = number();
        else if (name == "--small-minus-ps") o.small_minus_ps = number();
        else if (name == "--small-length-ps") o.small_length_ps = number();
        else if (name == "--small-amplitude-mv") o.small_amplitude_mv = number();
        else if (name == "--corner") o.corner = value;
        else if (name == "--boost") o.boost = value;
        else if (name == "--seed") o.seed = value;
        else if (name == "--output") o.output = value;
        else return false;
        return true;
    });
    if (o.corner.empty() || o.boost.empty() || o.seed.empty() || !std::isfinite(o.launch_ps) || o.output.empty())
        throw std::runtime_error("--corner, --boost, --seed, --launch-ps and --output are all needed");
    return o;
}

}  // namespace char_pulse

#ifndef CHAR_PULSE_NO_MAIN
int main(int argc, char** argv) {
    try {
        std::string path;
        const char_pulse::Options options = char_pulse::parse(argc, argv, path);
        const edesel::WaveTable table = edesel::read_wrdata(path);
        const char_pulse::Pulse pulse = char_pulse::extract(table, options);
        const char_pulse::Saturation saturation = char_pulse::fit_saturation(table, pulse, options);
        std::ofstream file(options.output);
        char_pulse::write(file, pulse, saturation, options);
        file.close();
        if (!file) throw std::runtime_error("cannot write " + options.output);
        std::printf("idle_mv = %.4f\npeak_mv = %.4f\npeak_ps = %.3f\npoints = %zu\n", pulse.idle_mv, pulse.peak_mv,
                    pulse.peak_ps, pulse.t_ps.size());
        std::printf("small_peak_mv = %.4f\ncompression_ratio = %.4f\nsaturation_fit_rms_mv = %.4f\n",
                    saturation.small_peak_mv, saturation.ratio, saturation.residual_mv);
        if (std::isfinite(saturation.saturation_mv)) std::printf("saturation_mv = %.3f\n", saturation.saturation_mv);
        else std::printf("saturation_mv = none\n");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "char_pulse: %s\n", error.what());
        return 2;
    }
    return 0;
}
#endif
