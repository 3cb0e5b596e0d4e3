#pragma once
#include <array>
#include <cmath>
#include <cstdint>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterisation.hpp"
#include "eye.hpp"
#include "line.hpp"
#include "prbs.hpp"

namespace edesel {

// the lane's far end: PRBS-7 or PRBS-15 from the seed prbs_pwl uses, the idle stretch being
// the end of the previous period, bit 0 of the stretch beginning at launch, the line at 0 before
// it and held at the last bit after the record
struct LaneSequence {
    std::string pattern = "prbs7";
    long idle = 32;
    long bits = 160;
    double launch_ps = 0;

    std::vector<int> symbols() const {
        const std::vector<int> period = prbs_period(pattern, prbs_default_seed(pattern));
        const long length = static_cast<long>(period.size());
        std::vector<int> levels(static_cast<std::size_t>(idle + bits));
        for (long k = 0; k < idle + bits; ++k) levels[k] = period[((k - idle) % length + length) % length] ? 1 : -1;
        return levels;
    }
};

struct Waveform {
    std::vector<double> time_ps, value_mv;
};

inline Waveform lane_waveform(const PulseResponse& pulse, const LaneSequence& sequence, double start_ps, double stop_ps,
                              double step_ps = 0.5) {
    if (!(stop_ps > start_ps)) throw std::runtime_error("the window must end after it starts");
    const PulseTable table(linear_pulse(pulse));
    const std::vector<int> symbols = sequence.symbols();
    auto symbol = [&](long n) { return n < 0 ? 0 : symbols[std::min<std::size_t>(n, symbols.size() - 1)]; };
    Waveform wave;
    for (double t = start_ps; t <= stop_ps + 1e-9; t += step_ps) {
        const double tau = t - sequence.launch_ps;
        const long first = std::max(0L, static_cast<long>(std::ceil((tau - table.last()) / pulse.ui_ps)));
        const long last = static_cast<long>(std::floor((tau - table.first()) / pulse.ui_ps));
        double sum = 0;
        for (long n = first; n <= last; ++n) sum += symbol(n) * table(tau - n * pulse.ui_ps);
        wave.time_ps.push_back(t);
        wave.value_mv.push_back(pulse.idle_mv + compressed(pulse.saturation_mv, sum));
    }
    return wave;
}

struct Agreement {
    Eye eye;
    std::array<double, 2> margin_ps{};  // d0, d1
    std::array<double, 2> instant_ps{};
    long bits = 0;
    long errors = 0;

    int worse() const { return margin_ps[1] < margin_ps[0] ? 1 : 0; }
};

// the model's CTLE eye over the lane's window, measured by the lane's own eye code, and the
// sampling margin of each data slicer at the given data code, trim levels and common code.
// Random jitter moves each decision's instant as in the link, so it enters the error count only.
inline Agreement agreement(const Characterisation& c, const LaneSequence& sequence, double start_ps, double stop_ps,
                           int data_code, const std::array<int, 4>& trims, int common_code,
                           Waveform* keep = nullptr, double jitter_rms_ps = 0, uint64_t jitter_seed = 1) {
    if (!(jitter_rms_ps >= 0)) throw std::runtime_error("jitter must not be negative");
    if (data_code < 0 || data_code > 15) throw std::runtime_error("data code must lie in 0..15");
    Waveform wave = lane_waveform(c.pulse, sequence, start_ps, stop_ps);
    const double common_mv = c.common.change_mv(common_code);
    for (double& v : wave.value_mv) v += common_mv;
    std::vector<double> time, value;
    for (std::size_t i = 0; i < wave.time_ps.size(); ++i) {
        time.push_back(wave.time_ps[i] * 1e-12);
        value.push_back(wave.value_mv[i] * 1e-3);
    }
    Agreement result;
    result.eye = EyeScan(time, value, c.pulse.ui_ps * 1e-12, start_ps * 1e-12).measure();
    if (!result.eye.open) throw std::runtime_error("the model's eye is closed over the window");

    const PulseTable table(c.pulse);
    const std::vector<int> symbols = sequence.symbols();
    Random random(jitter_seed);
    const int outputs[2] = {data_p, data_n};
    for (int s = 0; s < 2; ++s) {
        const double instant = c.clocks.edge_ps[outputs[s]][data_code] + c.clocks.aperture_ps[s];
        result.instant_ps[s] = instant;
        result.margin_ps[s] = sampling_margin_ps(result.eye, instant - start_ps);

        // decisions at every instant of this slicer in the window, against the bit there
        const double threshold = c.slicers.threshold_mv(s, trims[s]);
        double t = instant + c.clocks.period_ps * std::ceil((start_ps - instant) / c.clocks.period_ps);
        for (; t <= stop_ps; t += c.clocks.period_ps) {
            const long bit = std::lround((t - sequence.launch_ps - table.cursor()) / c.pulse.ui_ps);
            if (bit < 0 || bit >= static_cast<long>(symbols.size())) continue;
            const double sampled = t + jitter_rms_ps * random.normal();
            const bool decision = value_at(wave.time_ps, wave.value_mv, sampled) > threshold;
            ++result.bits;
            if (decision != (symbols[bit] > 0)) ++result.errors;
        }
    }
    if (keep) *keep = wave;
    return result;
}

// two unit intervals a trace, as the lane's eye plot draws them
inline void write_folded(const std::string& path, const Waveform& wave, double ui_ps) {
    std::ofstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot write");
    file << "# model CTLE output folded at two unit intervals\n# trace phase_ps differential_mv\n";
    const double start = wave.time_ps.front();
    for (std::size_t i = 0; i < wave.time_ps.size(); ++i) {
        const double offset = wave.time_ps[i] - start;
        const long trace = static_cast<long>(std::floor(offset / (2 * ui_ps)));
        file << trace << " " << offset - trace * 2 * ui_ps << " " << wave.value_mv[i] << "\n";
    }
    if (!file) throw std::runtime_error(path + ": write failed");
}

}  // namespace edesel
