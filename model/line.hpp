#pragma once
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterisation.hpp"

namespace edesel {

// xoshiro256** seeded by splitmix64, with Box-Muller normals, so a seed gives the same
// stream with every compiler and library
class Random {
public:
    explicit Random(uint64_t seed) {
        for (uint64_t& word : state_) {
            seed += 0x9e3779b97f4a7c15ull;
            uint64_t z = seed;
            z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
            z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
            word = z ^ (z >> 31);
        }
    }

    uint64_t next() {
        const uint64_t result = rotate(state_[1] * 5, 7) * 9;
        const uint64_t t = state_[1] << 17;
        state_[2] ^= state_[0];
        state_[3] ^= state_[1];
        state_[1] ^= state_[2];
        state_[0] ^= state_[3];
        state_[2] ^= t;
        state_[3] = rotate(state_[3], 45);
        return result;
    }

    int bit() { return static_cast<int>(next() >> 63); }

    // uniform in (0, 1]
    double uniform() { return ((next() >> 11) + 1) * 0x1.0p-53; }

    double normal() {
        if (spare_ready_) {
            spare_ready_ = false;
            return spare_;
        }
        const double radius = std::sqrt(-2.0 * std::log(uniform()));
        const double angle = 2.0 * M_PI * uniform();
        spare_ = radius * std::sin(angle);
        spare_ready_ = true;
        return radius * std::cos(angle);
    }

private:
    static uint64_t rotate(uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }
    uint64_t state_[4];
    double spare_ = 0;
    bool spare_ready_ = false;
};

// fibonacci lfsr; order 7 is x^7 + x^6 + 1, order 15 is x^15 + x^14 + 1
class Lfsr {
public:
    Lfsr(int order, uint32_t seed) : order_(order), mask_((1u << order) - 1), state_(seed & mask_) {
        if (order != 7 && order != 15) throw std::runtime_error("PRBS order must be 7 or 15");
        if (state_ == 0) state_ = mask_;
    }

    int next() {
        const int bit = ((state_ >> (order_ - 1)) ^ (state_ >> (order_ - 2))) & 1;
        state_ = ((state_ << 1) | bit) & mask_;
        return bit;
    }

private:
    int order_;
    uint32_t mask_, state_;
};

enum class Pattern { idle, prbs7, prbs15, random };

inline Pattern pattern_named(const std::string& name) {
    if (name == "idle") return Pattern::idle;
    if (name == "prbs7") return Pattern::prbs7;
    if (name == "prbs15") return Pattern::prbs15;
    if (name == "random") return Pattern::random;
    throw std::runtime_error("unknown pattern '" + name + "' (idle, prbs7, prbs15, random)");
}

// the far end's symbols by bit index: +1, -1, or 0 while idle. Bits are made when first
// asked for, in the pattern then in force, and kept for as long as the pulse response reaches.
class FarEnd {
public:
    // history: bits kept, a power of two
    explicit FarEnd(long history = 1 << 14, uint64_t payload_seed = 0x5eed)
        : symbols_(static_cast<std::size_t>(history)),
          mask_(static_cast<std::size_t>(history) - 1),
          prbs7_(7, 0x7f),
          prbs15_(15, 0x7fff),
          payload_(payload_seed) {
        if (history < 2 || (history & (history - 1))) throw std::runtime_error("far-end history must be a power of two");
    }

    void set_pattern(Pattern pattern) { pattern_ = pattern; }
    Pattern pattern() const { return pattern_; }

    // the next bit made is sent inverted
    void flip_next() { flip_next_ = true; }

    int symbol(long n) {
        if (n < 0) return 0;
        if (n >= made_) {
            while (made_ <= n) make();
        } else if (n < made_ - static_cast<long>(symbols_.size())) {
            throw std::runtime_error("far-end bit " + std::to_string(n) + " is no longer kept");
        }
        return symbols_[static_cast<std::size_t>(n) & mask_];
    }

    long made() const { return made_; }

    // the kept symbols, indexed by bit number masked; valid up to made() - 1
    const int8_t* kept() const { return symbols_.data(); }
    std::size_t mask() const { return mask_; }

private:
    void make() {
        int bit = 0;
        switch (pattern_) {
            case Pattern::idle: break;
            case Pattern::prbs7: bit = prbs7_.next(); break;
            case Pattern::prbs15: bit = prbs15_.next(); break;
            case Pattern::random: bit = payload_.bit(); break;
        }
        int symbol = pattern_ == Pattern::idle ? 0 : (bit ? 1 : -1);
        if (flip_next_ && symbol != 0) {
            symbol = -symbol;
            flip_next_ = false;
        }
        symbols_[static_cast<std::size_t>(made_) & mask_] = static_cast<int8_t>(symbol);
        ++made_;
    }

    std::vector<int8_t> symbols_;
    std::size_t mask_;
    long made_ = 0;
    Pattern pattern_ = Pattern::idle;
    bool flip_next_ = false;
    Lfsr prbs7_, prbs15_;
    Random payload_;
};

// p(t) resampled on 256 points a unit interval and zero outside the characterised span. The
// table is stored by phase within the unit interval, so the values that one sample needs, one a
// bit, lie next to each other in memory.
class PulseTable {
public:
    static constexpr int per_ui = 256;

    explicit PulseTable(const PulseResponse& pulse) : step_(pulse.ui_ps / per_ui), per_step_(per_ui / pulse.ui_ps) {
        first_ = pulse.t_ps.front();
        last_ = pulse.t_ps.back();
        // a spare unit interval past the end, for an index rounded up at the end of the span
        columns_ = static_cast<std::size_t>(std::floor((last_ - first_) / pulse.ui_ps)) + 2;
        // each entry holds the value and the rise to the next point of the grid
        auto sample = [&](std::size_t index) {
            const double t = first_ + index * step_;
            return t > last_ + step_ ? 0.0 : value_at(pulse.t_ps, pulse.p_mv, t);
        };
        table_.resize(per_ui * columns_);
        for (std::size_t column = 0; column < columns_; ++column)
            for (std::size_t row = 0; row < per_ui; ++row) {
                const std::size_t index = column * per_ui + row;
                const double value = sample(index);
                table_[row * columns_ + column] = {static_cast<float>(value), static_cast<float>(sample(index + 1) - value)};
            }
        double peak = 0;
        for (std::size_t i = 0; i < pulse.t_ps.size(); ++i)
            if (std::fabs(pulse.p_mv[i]) > peak) {
                peak = std::fabs(pulse.p_mv[i]);
                cursor_ = pulse.t_ps[i];
            }
        if (!(peak > 0)) throw std::runtime_error("the pulse response is zero everywhere");
    }

    double operator()(double t_ps) const {
        if (t_ps < first_ || t_ps > last_) return 0.0;
        return at(static_cast<int64_t>((t_ps - first_) * per_step_ * fixed_one));
    }

    // positions on the grid in fixed point, 32 bits of fraction, for times known to lie in the span
    static constexpr double fixed_one = 4294967296.0;
    int64_t fixed_position(double t_ps) const { return static_cast<int64_t>((t_ps - first_) * per_step_ * fixed_one); }
    int64_t fixed_stride(double interval_ps) const { return static_cast<int64_t>(interval_ps * per_step_ * fixed_one + 0.5); }
    // a position a rounding error before the span reads the first point
    float at(int64_t position) const {
        position = std::max<int64_t>(position, 0);
        const std::size_t i = static_cast<std::size_t>(position >> 32);
        const Point& point = table_[(i % per_ui) * columns_ + i / per_ui];
        const float fraction = static_cast<float>(static_cast<int32_t>((position >> 8) & 0xffffff)) * (1.0f / 16777216.0f);
        return point.value + fraction * point.rise;
    }

    double first() const { return first_; }
    double last() const { return last_; }
    // time of the largest magnitude, the main cursor
    double cursor() const { return cursor_; }

private:
    double step_, per_step_, first_ = 0, last_ = 0, cursor_ = 0;
    struct Point {
        float value, rise;
    };
    std::size_t columns_ = 0;
    std::vector<Point> table_;
};

// v(t) = idle + f(sum over n of a_n p(t - launch - n UI (1 + delta) - s(t))),
// s(t) a sinusoidal jitter of the far end, f the front end's compression, all times in ps and
// levels in mV
class Line {
public:
    Line(const PulseResponse& pulse, FarEnd& far_end)
        : table_(linear_pulse(pulse)),
          far_end_(far_end),
          idle_mv_(pulse.idle_mv),
          launch_ps_(pulse.launch_ps),
          ui_ps_(pulse.ui_ps),
          linear_(!std::isfinite(pulse.saturation_mv)),
          saturation_f_(linear_ ? 1.0f : static_cast<float>(pulse.saturation_mv)),
          inverse_f_(1.0f / saturation_f_) {
        set_frequency_offset(0);
    }

    void set_frequency_offset(double delta) {
        delta_ = delta;
        bit_ps_ = ui_ps_ * (1 + delta);
    }
    // s(t) = uipp / 2 UI sin(2 pi f (t - start)) from start on, so it begins without a step
    void set_jitter(double uipp, double frequency_hz, double start_ps = 0) {
        jitter_amplitude_ps_ = uipp / 2 * ui_ps_;
        jitter_radians_per_ps_ = 2 * M_PI * frequency_hz * 1e-12;
        jitter_start_ps_ = start_ps;
    }
    void set_launch(double launch_ps) { launch_ps_ = launch_ps; }

    double launch() const { return launch_ps_; }
    double bit_ps() const { return bit_ps_; }
    double frequency_offset() const { return delta_; }
    const PulseTable& pulse() const { return table_; }

    double jitter_ps(double t_ps) const {
        if (jitter_amplitude_ps_ == 0 || t_ps < jitter_start_ps_) return 0.0;
        return jitter_amplitude_ps_ * std::sin(jitter_radians_per_ps_ * (t_ps - jitter_start_ps_));
    }

    double value_mv(double t_ps) {
        const double tau = t_ps - launch_ps_ - jitter_ps(t_ps);
        long first = static_cast<long>(std::ceil((tau - table_.last()) / bit_ps_));
        const long last = static_cast<long>(std::floor((tau - table_.first()) / bit_ps_));
        if (first < 0) first = 0;
        if (last < first) return idle_mv_;
        far_end_.symbol(first);
        far_end_.symbol(last);
        const int8_t* symbols = far_end_.kept();
        const std::size_t mask = far_end_.mask();
        int64_t position = table_.fixed_position(tau - first * bit_ps_);
        const int64_t stride = table_.fixed_stride(bit_ps_);
        // two sums, to shorten the chain of dependent additions, and no branch on the random symbols
        float even = 0.0f, odd = 0.0f;
        long n = first;
        for (; n + 1 <= last; n += 2, position -= 2 * stride) {
            even += static_cast<float>(symbols[static_cast<std::size_t>(n) & mask]) * table_.at(position);
            odd += static_cast<float>(symbols[static_cast<std::size_t>(n + 1) & mask]) * table_.at(position - stride);
        }
        if (n <= last) even += static_cast<float>(symbols[static_cast<std::size_t>(n) & mask]) * table_.at(position);
        if (linear_) return idle_mv_ + even + odd;
        return idle_mv_ + saturation_f_ * std::tanh((even + odd) * inverse_f_);
    }

    // the far-end bit whose main cursor lies nearest to t, in bit units (fractional)
    double bit_position(double t_ps) const {
        return (t_ps - launch_ps_ - jitter_ps(t_ps) - table_.cursor()) / bit_ps_;
    }

private:
    PulseTable table_;
    FarEnd& far_end_;
    double idle_mv_, launch_ps_, ui_ps_;
    bool linear_;
    float saturation_f_, inverse_f_;
    double delta_ = 0, bit_ps_ = 0;
    double jitter_amplitude_ps_ = 0, jitter_radians_per_ps_ = 0, jitter_start_ps_ = 0;
};

}  // namespace edesel
