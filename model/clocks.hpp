#pragma once
#include <array>
#include <cmath>
#include <deque>
#include <limits>
#include <stdexcept>
#include <vector>

#include "characterisation.hpp"
#include "gray_code.hpp"

namespace edesel {

constexpr double clock_period_ps = 125.0;
constexpr double phase_step_ps = clock_period_ps / 16;
// ph0 crosses mid-swing 5 ps after the bench phases' start of 100 ps
constexpr double phase_zero_ps = 105.0;

// the code nearest the circular mean of codes on the circle of 16
inline int nearest_mean_code(const std::vector<int>& codes) {
    if (codes.empty()) throw std::runtime_error("no codes to average");
    double x = 0, y = 0;
    for (int code : codes) {
        x += std::cos(2 * M_PI * code / 16);
        y += std::sin(2 * M_PI * code / 16);
    }
    if (std::hypot(x, y) < 1e-9 * codes.size()) throw std::runtime_error("the codes have no circular mean");
    const long nearest = std::lround(std::atan2(y, x) / (2 * M_PI / 16));
    return static_cast<int>((nearest % 16 + 16) % 16);
}

// the binary code presented to a mux's decoder, changing at the c2 edges
class CodeHistory {
public:
    explicit CodeHistory(int initial) { changes_.push_back({-std::numeric_limits<double>::infinity(), initial}); }

    void set(double time_ps, int code) {
        if (time_ps < changes_.back().time) throw std::runtime_error("code changes out of time order");
        if (code != changes_.back().code) changes_.push_back({time_ps, code});
        while (changes_.size() > 2 && changes_[1].time < time_ps - 2000) changes_.pop_front();
    }

    int at(double time_ps) const {
        for (auto it = changes_.rbegin(); it != changes_.rend(); ++it)
            if (it->time <= time_ps) return it->code;
        return changes_.front().code;
    }

    int current() const { return changes_.back().code; }
    double last_change() const { return changes_.back().time; }

private:
    struct Change {
        double time;
        int code;
    };
    std::deque<Change> changes_;
};

// one output of a phase_mux16. Line j is enabled by either of two flops on ph(j+8), so its phase
// passes from the first synchroniser edge after a code change until the second. Adjacent enabled
// pulses merge, and the merged edge is the earlier one. Every pulse is taken to be high for half
// a period.
class MuxOutput {
public:
    // rise_ps: the output's rising edge at each code, absolute time modulo the period
    MuxOutput(const std::array<double, 16>& rise_ps, bool opposite, const CodeHistory& codes)
        : codes_(codes), offset_(opposite ? clock_period_ps / 2 : 0.0) {
        for (int j = 0; j < 16; ++j) {
            double delay = std::fmod(rise_ps[j] - phase_zero_ps - j * phase_step_ps - offset_, clock_period_ps);
            if (delay < 0) delay += clock_period_ps;
            if (j > 0) delay -= clock_period_ps * std::round((delay - delay_[0]) / clock_period_ps);
            delay_[j] = delay;
        }
    }

    double delay(int code) const { return delay_[code]; }

    double next() {
        for (int tries = 0; tries < 64; ++tries) {
            // with no code change within the synchroniser's reach only the current line is on
            if (codes_.last_change() < phase_time(position_) - 2 * clock_period_ps) {
                const long skip = ((codes_.current() - (position_ & 15)) % 16 + 16) % 16;
                position_ += skip;
            }
            const long u = position_++;
            const int line = static_cast<int>(u & 15);
            const double phase = phase_time(u);
            if (codes_.at(phase - 0.5 * clock_period_ps) != line && codes_.at(phase - 1.5 * clock_period_ps) != line)
                continue;
            const double rise = phase + offset_ + delay_[line];
            const bool merged = rise < high_until_;
            high_until_ = std::max(high_until_, rise + clock_period_ps / 2);
            if (!merged) return rise;
        }
        throw std::runtime_error("phase mux output has no enabled line");
    }

private:
    static double phase_time(long u) { return phase_zero_ps + (u & 15) * phase_step_ps + (u >> 4) * clock_period_ps; }

    const CodeHistory& codes_;
    double offset_;
    std::array<double, 16> delay_{};
    long position_ = 0;
    double high_until_ = -std::numeric_limits<double>::infinity();
};

struct PeriodEdges {
    double data_p, data_n, edge_p, edge_n;
};

// the four sampling clocks, one data period at a time: clk_dp, the next clk_dn, the first
// clk_ep after clk_dp and the first clk_en after clk_dn
class SamplingClocks {
public:
    SamplingClocks(const ClockEdges& edges, int data_code, int edge_code)
        : data_codes_(data_code),
          edge_codes_(edge_code),
          outputs_{MuxOutput(edges.edge_ps[data_p], false, data_codes_), MuxOutput(edges.edge_ps[data_n], true, data_codes_),
                   MuxOutput(edges.edge_ps[edge_p], false, edge_codes_), MuxOutput(edges.edge_ps[edge_n], true, edge_codes_)} {
        // the table of each mux is read as that mux's own code, so the edge mux at a code lies
        // near the data mux at the same code, not four steps later
        for (int j = 0; j < 16; ++j) {
            double spacing = std::fmod(edges.edge_ps[edge_p][j] - edges.edge_ps[data_p][j], clock_period_ps);
            spacing -= clock_period_ps * std::round(spacing / clock_period_ps);
            if (std::fabs(spacing) > 2 * phase_step_ps)
                throw std::runtime_error("clock_edges: edge_p at code " + std::to_string(j) + " lies " +
                                         std::to_string(spacing) + " ps from data_p at the same code");
        }
        pending_.fill(-std::numeric_limits<double>::infinity());
    }

    // the outputs hold references to the code histories
    SamplingClocks(const SamplingClocks&) = delete;
    SamplingClocks& operator=(const SamplingClocks&) = delete;

    CodeHistory& data_codes() { return data_codes_; }
    CodeHistory& edge_codes() { return edge_codes_; }
    const MuxOutput& output(int which) const { return outputs_[which]; }

    double peek_data_edge() {
        if (!data_ready_) {
            pending_[data_p] = outputs_[data_p].next();
            data_ready_ = true;
        }
        return pending_[data_p];
    }

    PeriodEdges next_period() {
        PeriodEdges e;
        e.data_p = peek_data_edge();
        data_ready_ = false;
        e.data_n = first_after(data_n, e.data_p);
        e.edge_p = first_after(edge_p, e.data_p);
        e.edge_n = first_after(edge_n, e.data_n);
        return e;
    }

private:
    // An edge more than a period on belongs to a later period: it is used here, where this clock
    // has no edge of its own (a merged pulse, or the edge mux still at the data mux's code after
    // reset), and kept for the next period, so the clock cannot run a period ahead for good.
    double first_after(int which, double time) {
        while (pending_[which] <= time) pending_[which] = outputs_[which].next();
        const double edge = pending_[which];
        if (edge <= time + clock_period_ps) pending_[which] = -std::numeric_limits<double>::infinity();
        return edge;
    }

    CodeHistory data_codes_, edge_codes_;
    std::array<MuxOutput, 4> outputs_;
    std::array<double, 4> pending_;
    bool data_ready_ = false;
};

}  // namespace edesel
