#pragma once
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdint>
#include <deque>
#include <random>
#include <vector>

#include "core.hpp"
#include "prbs.hpp"
#include "prbs15.hpp"

namespace unit {

enum class Line { prbs7, prbs15, random, constant, idle, alternating, alternating_pairs, live };

struct LinkSettings {
    double ppm = 0.0;          // far end slower than the receiver for a positive figure
    double jitter_ps = 0.0;    // rms, at every sample
    double sj_uipp = 0.0;      // sinusoidal jitter of the far end, peak to peak
    double sj_mhz = 20.0;
    double ddj_ps = 0.0;       // a crossing after a run of two or more comes this much later, others earlier
    double centre_code = 4.4;  // data code whose instant is the bit centre at the start
    int data_latency = 2;      // c2 cycles from the last sample of a group to its edge at the logic
    int mux_periods = 3;       // 8 GHz periods from a moved sel_data to the moved clock
    uint32_t seed = 1;
    std::array<double, 4> threshold{63.5, 63.5, 63.5, 63.5};  // idle stand-in: d0 d1 e0 e1, in trim levels
    double common_gain = 1.0;                                  // trim levels a step of the common code moves
    double swing_levels = 12.0;                                // alternating or live line, in trim levels
    double idle_noise_levels = 0.0;                            // rms noise at the slicers, in trim levels
    int trim_delay = 0;                                        // c2 cycles from a changed code to the slicers
};

// ideal samplers on the far end's bit stream, clocked by the codes that rx_core puts out
class IdealLink {
public:
    static constexpr double ui_ps = 62.5;
    static constexpr double period_ps = 125.0;

    IdealLink(Core& core, LinkSettings settings)
        : core_(core), settings_(settings), random_(settings.seed), noise_(0.0, 1.0) {
        code_ = gray_to_binary(core.top().sel_data);
        schedule_.push_back({0, code_});
    }

    Line line = Line::prbs7;

    // unwrapped data code of the last scheduled change
    long unwrapped() const { return schedule_.back().unwrapped; }

    uint16_t next() {
        const long m = calls_++;

        // codes in force after each edge; a cycle's samples take those of the edge that opens it
        codes_.push_back(current_codes());
        const long opening = m - settings_.data_latency + 1 - settings_.trim_delay;
        applied_ = codes_[static_cast<std::size_t>(std::max(0L, opening - first_code_))];
        while (codes_.size() > 64) {
            codes_.pop_front();
            ++first_code_;
        }

        // the code put out after the last edge moves the clock mux_periods later
        const int code = gray_to_binary(core_.top().sel_data);
        if (code != code_) {
            const int step = ((code - code_ + 8) & 15) - 8;
            schedule_.push_back({4 * m + settings_.mux_periods, schedule_.back().unwrapped + step});
            code_ = code;
        }

        uint16_t din = 0;
        const long first = 4 * (m - settings_.data_latency);
        for (int p = 0; p < 4; ++p) {
            const long k = first + p;
            if (k < 0) continue;
            const double t = k * period_ps + unwrapped_at(k) * period_ps / 16.0;
            const int d0 = sample(t, 0);
            const int d1 = sample(t + period_ps / 2, 1);
            din |= static_cast<uint16_t>(d0 << p);
            din |= static_cast<uint16_t>(d1 << (4 + p));
            din |= static_cast<uint16_t>(last_e0_ << (8 + p));
            din |= static_cast<uint16_t>(last_e1_ << (12 + p));
            last_e0_ = sample(t + period_ps / 4, 2);
            last_e1_ = sample(t + 3 * period_ps / 4, 3);
        }
        return din;
    }

    // distance of the data sample of a period from the nearest bit centre, in UI
    double phase_error_ui(long period) const {
        const double t = period * period_ps + unwrapped_at(period) * period_ps / 16.0;
        const double t0 = settings_.centre_code * period_ps / 16.0 - ui_ps / 2.0;
        const double x = (t - t0) / (ui_ps * (1.0 + settings_.ppm * 1e-6));
        return x - std::floor(x) - 0.5;
    }

    // periods sampled so far
    long periods() const { return 4 * (calls_ - settings_.data_latency); }

    long unwrapped_at(long period) const {
        while (schedule_.size() > 2 && schedule_[1].start <= period - 64) schedule_.pop_front();
        long value = schedule_.front().unwrapped;
        for (const Change& change : schedule_)
            if (change.start <= period) value = change.unwrapped;
        return value;
    }

private:
    struct Change {
        long start;
        long unwrapped;
    };

    // slicer levels d0 d1 e0 e1 and the common code
    using Codes = std::array<int, 5>;

    Codes current_codes() const {
        return {core_.top().trim_d0, core_.top().trim_d1, core_.top().trim_e0, core_.top().trim_e1, core_.top().cos};
    }

    int sample(double t, int slicer) {
        const double level = applied_[slicer] + settings_.common_gain * (applied_[4] - 64);
        switch (line) {
            case Line::idle:
                return level + settings_.idle_noise_levels * noise_(random_) > settings_.threshold[slicer];
            case Line::alternating:
            case Line::alternating_pairs: {
                const long n = static_cast<long>(std::floor(t / ui_ps));
                const long half_period = line == Line::alternating ? 1 : 2;
                const double input = ((n / half_period) & 1) ? settings_.swing_levels : -settings_.swing_levels;
                return level + input > settings_.threshold[slicer];
            }
            case Line::live: {
                const double t0 = settings_.centre_code * period_ps / 16.0 - ui_ps / 2.0;
                const long n = static_cast<long>(std::floor((t - t0) / ui_ps));
                const double input = bit(n) ? settings_.swing_levels : -settings_.swing_levels;
                return level + input > settings_.threshold[slicer];
            }
            case Line::constant:
                return 0;
            default:
                break;
        }
        const double t0 = settings_.centre_code * period_ps / 16.0 - ui_ps / 2.0;
        double jitter = settings_.jitter_ps * noise_(random_);
        if (settings_.sj_uipp > 0.0)
            jitter += 0.5 * settings_.sj_uipp * ui_ps * std::sin(2.0 * M_PI * settings_.sj_mhz * 1e-6 * t);
        const double far_ui = ui_ps * (1.0 + settings_.ppm * 1e-6);
        const double x = (t + jitter - t0) / far_ui;
        const long n = static_cast<long>(std::floor(x));
        const double into = (x - n) * far_ui;
        if (into < crossing_shift(n)) return bit(n - 1);
        if (far_ui - into < -crossing_shift(n + 1)) return bit(n + 1);
        return bit(n);
    }

    // data-dependent shift of the crossing into bit n
    double crossing_shift(long n) {
        if (settings_.ddj_ps == 0.0 || n < 2 || bit(n - 1) == bit(n)) return 0.0;
        return bit(n - 2) == bit(n - 1) ? settings_.ddj_ps : -settings_.ddj_ps;
    }

    int bit(long n) {
        if (n < 0) return 0;
        while (static_cast<long>(bits_.size()) <= n) {
            switch (line) {
                case Line::prbs15: bits_.push_back(static_cast<uint8_t>(prbs15_.next())); break;
                case Line::random: bits_.push_back(static_cast<uint8_t>(random_() & 1)); break;
                default: bits_.push_back(static_cast<uint8_t>(prbs7_.next())); break;
            }
        }
        return bits_[n];
    }

    Core& core_;
    LinkSettings settings_;
    std::mt19937 random_;
    std::normal_distribution<double> noise_;
    edesel::Prbs7 prbs7_;
    Prbs15 prbs15_;
    std::vector<uint8_t> bits_;
    mutable std::deque<Change> schedule_;
    int code_ = 0;
    long calls_ = 0;
    int last_e0_ = 0, last_e1_ = 0;
    std::deque<Codes> codes_;
    long first_code_ = 0;
    Codes applied_{64, 64, 64, 64, 64};
};

}  // namespace unit
