#pragma once
#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <vector>

#include "wrdata.hpp"

namespace edesel {

struct Eye {
    double height_mv = 0;
    double width_ui = 0;
    double best_ps = 0;
    // open interval at the mid level, as phases that may reach past either end of the UI
    double left_ps = 0;
    double right_ps = 0;
    double mid_v = 0;
    double ui_ps = 0;
    long unit_intervals = 0;
    bool open = false;
};

// the traces nearest a level on either side at one phase
struct Gap {
    double below = -std::numeric_limits<double>::infinity();
    double above = std::numeric_limits<double>::infinity();
    bool open = false;
    double size() const { return open ? above - below : 0.0; }
};

class EyeScan {
public:
    EyeScan(std::vector<double> time, std::vector<double> value, double ui, double start, int steps = 256)
        : time_(std::move(time)), value_(std::move(value)), ui_(ui), start_(start), steps_(steps) {
        if (time_.size() != value_.size() || time_.size() < 2) throw std::runtime_error("waveform needs at least 2 points");
        if (!(ui_ > 0)) throw std::runtime_error("unit interval must be positive");
        if (steps_ < 8) throw std::runtime_error("at least 8 phase steps are needed");
        if (start_ < time_.front()) throw std::runtime_error("start time lies before the waveform");
        traces_ = static_cast<long>(std::floor((time_.back() - start_) / ui_ + 1e-9));
        if (traces_ < 2) throw std::runtime_error("waveform holds fewer than 2 unit intervals after the start time");
        step_ = ui_ / steps_;
    }

    double ui() const { return ui_; }
    long traces() const { return traces_; }

    double at(double t) const { return value_at(time_, value_, t); }

    // a trace that crosses the level within one phase step either side closes the gap,
    // so an eye shut by traces crossing between grid points still reads as closed.
    Gap gap(double phase, double level) const {
        Gap result;
        for (long k = 0; k < traces_; ++k) {
            const double t = start_ + k * ui_ + phase;
            const bool high = at(t) > level;
            if ((at(t - step_) > level) != high || (at(t + step_) > level) != high) return result;
            if (high) result.above = std::min(result.above, at(t));
            else result.below = std::max(result.below, at(t));
        }
        result.open = std::isfinite(result.above) && std::isfinite(result.below);
        return result;
    }

    double opening(double phase, double level) const { return gap(phase, level).size(); }

    double mean() const {
        double sum = 0;
        for (long k = 0; k < traces_; ++k)
            for (int j = 0; j < steps_; ++j) sum += at(start_ + k * ui_ + j * step_);
        return sum / (static_cast<double>(traces_) * steps_);
    }

    // Midway between the means of the samples above and below it, reached from the overall
    // mean. The mean alone follows the share of ones, so a stretch with few ones (PRBS-15 after
    // its all-ones state) pulls it below the inner zero rail.
    double split_level() const {
        std::vector<double> samples;
        samples.reserve(static_cast<std::size_t>(traces_) * steps_);
        for (long k = 0; k < traces_; ++k)
            for (int j = 0; j < steps_; ++j) samples.push_back(at(start_ + k * ui_ + j * step_));
        double level = mean();
        for (int pass = 0; pass < 100; ++pass) {
            double above = 0, below = 0;
            long high = 0, low = 0;
            for (double v : samples) {
                if (v > level) {
                    above += v;
                    ++high;
                } else {
                    below += v;
                    ++low;
                }
            }
            if (high == 0 || low == 0) break;
            const double next = (above / high + below / low) / 2;
            if (next == level) break;
            level = next;
        }
        return level;
    }

    Eye measure() const {
        Eye eye;
        eye.ui_ps = ui_ * 1e12;
        eye.unit_intervals = traces_;

        // the traces are split between their two groups, a level that moves with any DC offset
        const double level = split_level();
        eye.mid_v = level;
        std::vector<double> openings(static_cast<std::size_t>(steps_));
        for (int j = 0; j < steps_; ++j) openings[j] = opening(j * step_, level);
        const int best = plateau_middle(openings);
        if (best < 0) return eye;
        const Gap best_gap = gap(best * step_, level);

        eye.open = true;
        eye.mid_v = (best_gap.above + best_gap.below) / 2;
        eye.height_mv = best_gap.size() * 1e3;
        eye.best_ps = best * step_ * 1e12;

        // open interval at the mid level
        double before = ui_, after = ui_;
        for (long k = 0; k < traces_; ++k) {
            const double t = start_ + k * ui_ + best * step_;
            before = std::min(before, t - crossing(t, -1, eye.mid_v));
            after = std::min(after, crossing(t, +1, eye.mid_v) - t);
        }
        eye.left_ps = (best * step_ - before) * 1e12;
        eye.right_ps = (best * step_ + after) * 1e12;
        eye.width_ui = std::min(before + after, ui_) / ui_;
        return eye;
    }

private:
    // index of the largest opening. A flat top is sampled at the middle of its run,
    // which may wrap across the end of the UI. Returns -1 for a closed eye.
    int plateau_middle(const std::vector<double>& openings) const {
        const int n = static_cast<int>(openings.size());
        const int peak = static_cast<int>(std::max_element(openings.begin(), openings.end()) - openings.begin());
        if (!(openings[peak] > 0)) return -1;
        const double floor = openings[peak] - 1e-6;
        int first = peak, last = peak;
        while (last - first + 1 < n && openings[((first - 1) % n + n) % n] >= floor) --first;
        while (last - first + 1 < n && openings[(last + 1) % n] >= floor) ++last;
        return (((first + last) / 2) % n + n) % n;
    }

    // time where the waveform first crosses level going from t in the given direction,
    // or t + direction * ui if it does not within one UI or the record
    double crossing(double t, int direction, double level) const {
        const double limit = t + direction * ui_;
        const bool high = at(t) > level;
        std::size_t i = static_cast<std::size_t>(std::upper_bound(time_.begin(), time_.end(), t) - time_.begin());
        double previous_time = t, previous_value = at(t);
        while (true) {
            if (direction < 0) {
                if (i == 0) return limit;
                --i;
            } else if (i >= time_.size()) {
                return limit;
            }
            const double sample_time = time_[i];
            if (direction < 0 ? (sample_time < start_ || sample_time < limit) : sample_time > limit) return limit;
            if (sample_time != previous_time && (value_[i] > level) != high) {
                const double fraction = (level - previous_value) / (value_[i] - previous_value);
                return previous_time + fraction * (sample_time - previous_time);
            }
            previous_time = sample_time;
            previous_value = value_[i];
            if (direction > 0) ++i;
        }
    }

    std::vector<double> time_, value_;
    double ui_, start_;
    int steps_;
    long traces_ = 0;
    double step_ = 0;
};

// distance in ps from a sampling phase to the nearer side of the open interval,
// negative outside it. Every wrap of the phase is tried because the interval may
// reach past either end of the UI.
inline double sampling_margin_ps(const Eye& eye, double phase_ps) {
    double margin = -std::numeric_limits<double>::infinity();
    const double base = phase_ps - eye.ui_ps * std::floor(phase_ps / eye.ui_ps);
    for (int wrap = -1; wrap <= 1; ++wrap) {
        const double instant = base + wrap * eye.ui_ps;
        margin = std::max(margin, std::min(instant - eye.left_ps, eye.right_ps - instant));
    }
    return margin;
}

}  // namespace edesel
