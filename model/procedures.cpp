#include "procedures.hpp"

#include <cmath>
#include <stdexcept>

#include "search.hpp"

namespace edesel {

namespace {

uint32_t ctrl_base(const Link& link) {
    return reg::ctrl_reset | (link.pattern() == Pattern::prbs15 ? reg::prbs15 : 0);
}

}  // namespace

Training train_from_reset(Link& link, long max_words) {
    // the first transfer after reset, long before the PRBS check stage
    if (link.pattern() == Pattern::prbs15) link.write(reg::ctrl, ctrl_base(link));
    const LinkOptions& options = link.options();
    if (options.write_loop) link.write(reg::loop, reg::loop_setting(options.kp, options.ki));
    while (link.in_reset()) link.cycle();
    const double released = link.time_ps();

    // the logic must run at the boost the pulse response was characterised at, which it takes
    // only at a training from reset
    const int boost = link.characterisation().pulse.boost;
    if (link.boost() != boost) {
        link.write(reg::boost, static_cast<uint32_t>(boost));
        link.write(reg::ctrl, ctrl_base(link) | reg::train);
    }
    Training training;
    const long start = link.cycles();
    link.run_until([&] { return link.rx_valid() || link.state() == reg::state_error; }, 4 * max_words);
    if (link.rx_valid() && link.boost() != boost)
        throw std::runtime_error("training ended at boost " + std::to_string(link.boost()) + ", the characterisation is at " +
                                 std::to_string(boost));
    training.ready = link.rx_valid();
    training.status = link.status();
    training.lock_time_ns = (link.time_ps() - released) * 1e-3;
    training.words = (link.cycles() - start) / 4;
    return training;
}

Settled settle(Link& link, long words) {
    std::vector<int> codes;
    for (long w = 0; w < words; ++w) {
        link.run(4);
        codes.push_back(link.sel_data());
    }
    Settled settled;
    settled.data_code = nearest_mean_code(codes);
    settled.edge_code = (settled.data_code + 4) % 16;
    for (int s = 0; s < 4; ++s) settled.trims[s] = link.trim(s);
    settled.common_code = link.common_code();
    settled.boost = link.boost();
    return settled;
}

std::vector<LockStart> lock_sweep(const Characterisation& c, const LinkOptions& options, const LockOptions& lock) {
    std::vector<LockStart> starts;
    const double ui = c.pulse.ui_ps;
    const long max_cycles = static_cast<long>(std::ceil(lock.max_ui * ui / (4 * clock_period_ps)));
    for (double offset : lock.offsets_ps) {
        Link link(c, options);
        link.line().set_launch(c.pulse.launch_ps + offset);
        if (!train_from_reset(link, lock.max_train_words).ready) {
            for (int code = 0; code < 16; ++code) {
                LockStart result;
                result.offset_ps = offset;
                result.code = code;
                result.trained = false;
                starts.push_back(result);
            }
            continue;
        }

        for (int code = 0; code < 16; ++code) {
            link.write_now(reg::phase_manual, static_cast<uint32_t>(code));
            link.write_now(reg::ctrl, ctrl_base(link) | reg::manual_phase);
            if (!link.run_until([&] { return link.sel_data() == code && link.sel_edge() == (code + 4) % 16; }, 1024))
                throw std::runtime_error("lock sweep: sel_data did not reach manual code " + std::to_string(code));
            // three periods of the mux synchroniser and more
            link.run(4);

            link.write_now(reg::ctrl, ctrl_base(link) | reg::retrain);
            const double start = link.time_ps();
            link.reset_tally();
            LockStart result;
            result.offset_ps = offset;
            result.code = code;
            result.locked = link.run_until([&] { return link.tally().clean_words >= lock.clean_words; }, max_cycles);
            result.lock_ui = (link.time_ps() - start) / ui;
            if (result.lock_ui > lock.max_ui) result.locked = false;
            starts.push_back(result);
        }
    }
    return starts;
}

Tracking track(const Characterisation& c, const LinkOptions& options, double ppm, long bits, long max_train_words) {
    Link link(c, options);
    link.line().set_frequency_offset(ppm * 1e-6);
    if (!train_from_reset(link, max_train_words).ready) return Tracking{ppm, false, Tally{}};
    link.reset_tally();
    // eight data bits a c2 cycle, and twice that many cycles at most
    if (!link.run_until([&] { return link.tally().data_bits >= bits; }, bits / 4 + 1000))
        throw std::runtime_error("tracking: the far end sent too few data bits");
    return Tracking{ppm, true, link.tally()};
}

OffsetSearch offset_search(const Characterisation& c, const LinkOptions& options, double sign, double first_ppm,
                           double step_ppm, double last_ppm, long bits, long max_train_words) {
    OffsetSearch result;
    const StepSearch search = step_search(first_ppm, step_ppm, last_ppm, [&](double ppm) {
        result.points.push_back(track(c, options, sign * ppm, bits, max_train_words));
        const Tracking& point = result.points.back();
        return point.trained && point.tally.slips == 0;
    });
    result.largest_ppm = search.largest;
    result.below_range = search.below_range;
    result.above_range = search.above_range;
    return result;
}

MarginScan phase_margin(const Characterisation& c, const LinkOptions& options, int reach, long bits, long settle_words,
                        long max_train_words) {
    Link link(c, options);
    MarginScan scan;
    if (!train_from_reset(link, max_train_words).ready) return scan;
    scan.trained = true;
    scan.trained_code = settle(link, settle_words).data_code;

    // the scan's own errors must not start a retrain, so loss-of-lock detection is off
    const uint32_t ctrl = (ctrl_base(link) & ~reg::lol_enable) | reg::manual_phase;
    const auto& edges = c.clocks.edge_ps[d0];
    for (int k = -reach; k <= reach; ++k) {
        const int code = ring_code(scan.trained_code, k);
        link.write_now(reg::phase_manual, static_cast<uint32_t>(code));
        link.write_now(reg::ctrl, ctrl);
        if (!link.run_until([&] { return link.sel_data() == code && link.sel_edge() == (code + 4) % 16; }, 1024))
            throw std::runtime_error("margin scan: sel_data did not reach manual code " + std::to_string(code));
        // the mux synchroniser and the din pipeline
        link.run(8);

        link.reset_tally();
        if (!link.run_until([&] { return link.tally().data_bits >= bits; }, bits / 4 + 1000))
            throw std::runtime_error("margin scan: the far end sent too few data bits");
        MarginPoint point;
        point.code_offset = k;
        point.code = code;
        // k steps of a sixteenth of the period, and the characterised departure from them
        const double nominal = k * c.clocks.period_ps / 16;
        point.offset_ps = nominal + wrapped_ps(edges[scan.trained_code] + nominal, edges[code], c.clocks.period_ps);
        point.tally = link.tally();
        scan.points.push_back(point);
    }
    return scan;
}

JitterPoint jitter_point(const Characterisation& c, const LinkOptions& options, double frequency_hz, double uipp,
                         long bits, long max_train_words) {
    Link link(c, options);
    JitterPoint point;
    point.uipp = uipp;
    if (!train_from_reset(link, max_train_words).ready) {
        point.trained = false;
        return point;
    }
    link.line().set_jitter(uipp, frequency_hz, link.time_ps());
    link.reset_tally();
    if (!link.run_until([&] { return link.tally().data_bits >= bits; }, bits / 4 + 1000))
        throw std::runtime_error("jitter tolerance: the far end sent too few data bits");
    point.tally = link.tally();
    point.passed = point.tally.errors == 0 && point.tally.slips == 0;
    return point;
}

JitterTolerance jitter_tolerance(const Characterisation& c, const LinkOptions& options, double frequency_hz, long bits,
                                 double resolution_uipp, long max_train_words) {
    JitterTolerance result;
    auto passes = [&](double uipp) {
        result.points.push_back(jitter_point(c, options, frequency_hz, uipp, bits, max_train_words));
        return result.points.back().passed;
    };
    if (!passes(0.0)) {
        result.below_range = true;
        return result;
    }

    // double until a failure, then bisect on the grid of the resolution
    double low = 0, high = 0.5;
    while (passes(high)) {
        low = high;
        high *= 2;
        if (high > 8) {
            result.above_range = true;
            result.uipp = low;
            return result;
        }
    }
    while (high - low > resolution_uipp * 1.5) {
        const double middle = std::round((low + high) / 2 / resolution_uipp) * resolution_uipp;
        if (passes(middle)) low = middle;
        else high = middle;
    }
    result.uipp = low;
    return result;
}

}  // namespace edesel
