#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <exception>
#include <functional>
#include <memory>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "procedures.hpp"

namespace {

using edesel::Link;
namespace reg = edesel::reg;

const long train_words = 200000;

struct Result {
    bool pass = false;
    std::string figure;
};

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

class Bench {
public:
    explicit Bench(const edesel::Characterisation& c) : characterisation_(c) {}

    std::unique_ptr<Link> link(edesel::Pattern pattern = edesel::Pattern::prbs7) const {
        auto made = std::make_unique<Link>(characterisation_);
        made->set_pattern(pattern);
        return made;
    }

    // trains from reset and fails the case unless ready follows
    edesel::Training ready(Link& link) const {
        const edesel::Training training = edesel::train_from_reset(link, train_words);
        if (!training.ready) throw std::runtime_error(format("no ready after training, STATUS 0x%x", training.status));
        return training;
    }

    const edesel::Characterisation& characterisation() const { return characterisation_; }

private:
    edesel::Characterisation characterisation_;
};

uint32_t packed_trims(const Link& link) {
    uint32_t value = 0;
    for (int s = 0; s < 4; ++s) value |= static_cast<uint32_t>(link.trim(s)) << (8 * s);
    return value;
}

// a training from reset started at each of four phase codes, set through the manual code
Result training_from_start_phases(const Bench& bench) {
    Result result{true, ""};
    double slowest = 0;
    std::vector<std::string> misses;
    for (int code : {0, 4, 8, 12}) {
        auto link = bench.link();
        while (link->in_reset()) link->cycle();
        link->write_now(reg::boost, static_cast<uint32_t>(bench.characterisation().pulse.boost));
        link->write_now(reg::phase_manual, static_cast<uint32_t>(code));
        link->write_now(reg::ctrl, reg::ctrl_reset | reg::manual_phase);
        if (!link->run_until([&] { return link->sel_data() == code; }, 1024))
            throw std::runtime_error(format("sel_data did not reach code %d", code));
        const double start = link->time_ps();
        link->write_now(reg::ctrl, reg::ctrl_reset | reg::train);
        const bool ready = link->run_until([&] { return link->rx_valid(); }, 4 * train_words);
        const double time_ns = (link->time_ps() - start) * 1e-3;

        // ready must mean error-free data
        link->reset_tally();
        link->run(4 * 256);
        const edesel::Tally& tally = link->tally();
        if (!ready || tally.errors || tally.slips || !link->rx_valid()) {
            result.pass = false;
            misses.push_back(format("code %d: ready %d, %ld errors", code, ready, tally.errors));
        }
        slowest = std::max(slowest, time_ns);
    }
    result.figure = format("4 start codes, slowest ready after %.0f ns", slowest);
    for (const auto& miss : misses) result.figure += "; " + miss;
    return result;
}

// one slicer's thresholds moved beyond what its trim and the common code reach together, so
// calibration cannot converge
Result calibration_time_out(const Bench& bench) {
    const edesel::Characterisation& c = bench.characterisation();
    const double reach_mv = std::fabs(c.slicers.threshold_mv(edesel::d1, 0) - c.slicers.threshold_mv(edesel::d1, edesel::code_top)) +
                            std::fabs(c.common.change_mv(edesel::code_top) - c.common.change_mv(0));
    const double shift_mv = reach_mv + 50;
    auto link = bench.link();
    link->threshold_shift_mv[edesel::d1] = shift_mv;
    while (link->in_reset()) link->cycle();
    const double start = link->time_ps();
    link->run_until([&] { return link->state() == reg::state_error; }, 4 * train_words);
    const uint32_t status = link->read_now(reg::status);
    Result result;
    result.pass = reg::state(status) == reg::state_error && reg::error(status) &&
                  reg::timed_out_stage(status) == reg::state_calibration && !link->rx_valid();
    result.figure = format("d1 moved %.0f mV, STATUS 0x%03x after %.2f us: state %d, timed-out stage %d, offset out of range %d",
                           shift_mv, status, (link->time_ps() - start) * 1e-6, reg::state(status),
                           reg::timed_out_stage(status), reg::offset_out_of_range(status));
    return result;
}

// the far end sends PRBS-7 from the start, so the line is never idle during calibration
Result live_line_during_calibration(const Bench& bench) {
    auto link = bench.link();
    link->set_drive(edesel::Drive::manual);
    link->run_until([&] { return link->state() == reg::state_error || link->rx_valid(); }, 4 * train_words);
    const uint32_t status = link->read_now(reg::status);
    Result result;
    result.pass = reg::state(status) == reg::state_error && reg::timed_out_stage(status) == reg::state_calibration &&
                  reg::line_not_idle(status) && !link->rx_valid();
    result.figure = format("STATUS 0x%03x: state %d, timed-out stage %d, line not idle %d", status, reg::state(status),
                           reg::timed_out_stage(status), reg::line_not_idle(status));
    return result;
}

// random payload after ready, then the line dead for 4 us, then PRBS-7 again
Result payload_and_loss_of_lock(const Bench& bench) {
    auto link = bench.link();
    bench.ready(*link);
    const uint32_t trims_before = link->read_now(reg::trims);
    const uint32_t common_before = link->read_now(reg::cos);

    link->set_drive(edesel::Drive::manual);
    link->set_pattern(edesel::Pattern::random);
    link->run(64);
    link->reset_tally();
    long invalid_cycles = 0;
    const long payload_words = 10000;
    for (long i = 0; i < 4 * payload_words; ++i) {
        link->cycle();
        invalid_cycles += !link->rx_valid();
    }
    const edesel::Tally payload = link->tally();

    std::set<int> states;
    long status_reads = link->status_reads();
    auto watch = [&] {
        if (link->status_reads() != status_reads) {
            states.insert(link->state());
            status_reads = link->status_reads();
        }
    };
    link->set_pattern(edesel::Pattern::idle);
    bool dropped = false;
    for (long i = 0; i < 4 * 2000; ++i) {
        link->cycle();
        dropped = dropped || !link->rx_valid();
        watch();
    }
    link->set_pattern(edesel::Pattern::prbs7);
    link->set_drive(edesel::Drive::training);
    const bool ready_again = link->run_until(
        [&] {
            watch();
            return link->rx_valid() && link->state() == reg::state_ready;
        },
        4 * train_words);
    const uint32_t trims_after = link->read_now(reg::trims);
    const uint32_t common_after = link->read_now(reg::cos);

    Result result;
    result.pass = invalid_cycles == 0 && payload.errors == 0 && dropped && states.count(reg::state_acquisition) &&
                  !states.count(reg::state_calibration) && ready_again && trims_after == trims_before &&
                  trims_after == packed_trims(*link) && common_after == common_before &&
                  common_after == static_cast<uint32_t>(link->common_code());
    std::string seen;
    for (int state : states) seen += std::to_string(state);
    result.figure = format("payload %ld words, %ld cycles without rx_valid, %ld errors; dead line: rx_valid dropped %d, "
                           "states seen %s, ready again %d, trims 0x%08x before and 0x%08x after, common code %u before and %u after",
                           payload_words, invalid_cycles, payload.errors, dropped, seen.c_str(), ready_again, trims_before,
                           trims_after, common_before, common_after);
    return result;
}

// a manual write from code 0 to code 8 must move sel_data one Gray step per c2 cycle at most
Result far_manual_code(const Bench& bench) {
    auto link = bench.link();
    bench.ready(*link);
    link->write_now(reg::phase_manual, 0);
    link->write_now(reg::ctrl, reg::ctrl_reset | reg::manual_phase);
    if (!link->run_until([&] { return link->sel_data() == 0; }, 1024)) throw std::runtime_error("no manual code 0");
    link->run(16);

    link->write_now(reg::phase_manual, 8);
    int previous = link->sel_data_gray();
    int steps = 0, direction = 0, bad = 0, edge_mismatch = 0;
    long cycles = 0;
    while (link->sel_data() != 8 && cycles < 256) {
        link->cycle();
        ++cycles;
        const int gray = link->sel_data_gray();
        if (edesel::binary_to_gray((link->sel_data() + 4) % 16) != link->sel_edge_gray()) ++edge_mismatch;
        if (gray == previous) continue;
        const int changed = gray ^ previous;
        const int step = ((edesel::gray_to_binary(gray) - edesel::gray_to_binary(previous)) % 16 + 16) % 16;
        const int sense = step == 1 ? 1 : step == 15 ? -1 : 0;
        if ((changed & (changed - 1)) || sense == 0 || (direction && sense != direction)) ++bad;
        direction = sense;
        previous = gray;
        ++steps;
    }
    Result result;
    result.pass = link->sel_data() == 8 && steps == 8 && bad == 0 && edge_mismatch == 0;
    result.figure = format("%d steps in %ld c2 cycles, %d not a single Gray step, %d cycles with sel_edge not +4", steps,
                           cycles, bad, edge_mismatch);
    return result;
}

// a boost write while ready waits for the next training from reset, and a retraining does not take it
Result boost_after_ready(const Bench& bench) {
    auto link = bench.link();
    bench.ready(*link);
    const int trained = link->boost();
    const int requested = (trained + 3) % 8;
    link->write_now(reg::boost, static_cast<uint32_t>(requested));
    bool moved_early = false;
    for (long i = 0; i < 4 * 1000; ++i) {
        link->cycle();
        moved_early = moved_early || link->boost() != trained;
    }
    link->write_now(reg::ctrl, reg::ctrl_reset | reg::retrain);
    const bool retrained = link->run_until([&] { return link->state() == reg::state_acquisition; }, 4096) &&
                           link->run_until([&] { return link->rx_valid(); }, 4 * train_words);
    moved_early = moved_early || link->boost() != trained;

    link->write_now(reg::ctrl, reg::ctrl_reset | reg::train);
    const bool taken = link->run_until([&] { return link->boost() == requested; }, 64);
    const bool ready = link->run_until([&] { return link->rx_valid(); }, 4 * train_words);
    Result result;
    result.pass = !moved_early && retrained && taken && ready;
    result.figure = format("boost %d while ready, %d requested: moved before the training %d, retrained %d, "
                           "taken at the training %d, ready after it %d",
                           trained, requested, moved_early, retrained, taken, ready);
    return result;
}

struct LatencyRun {
    long first_taken = -1;  // c2 edge that takes the first group of early votes
    long moved = -1;        // c2 edge at which sel_data moves
    int step = 0;
};

// After ready and a quiet spell, groups of early votes from the c2 cycle of the word given by
// phase, taken up to the edge last (all of them when last is negative), quiet groups after
// that. Groups without a transition give no vote. The run is deterministic, so it can be
// repeated with an earlier last group.
LatencyRun latency_run(const Bench& bench, int phase, long last) {
    auto link = bench.link();
    bench.ready(*link);
    enum { normal, quiet, early } feed = normal;
    link->din_override = [&](uint16_t din) -> uint16_t {
        if (feed == quiet) return 0x0000;
        // alternating data, each edge sample equal to the earlier bit: all eight votes early
        if (feed == early) return 0xf0f0;
        return din;
    };
    const long pipeline = link->characterisation().latency.din_cycles;
    link->run(4 * 64);
    feed = quiet;
    int code = -1;
    long quiet_since = 0;
    for (long i = 0; i < 512 && (quiet_since < 32 || link->cycles() % 4 != phase); ++i) {
        link->cycle();
        quiet_since = link->sel_data() == code ? quiet_since + 1 : 0;
        code = link->sel_data();
    }
    if (quiet_since < 32) throw std::runtime_error("sel_data kept moving without votes");

    LatencyRun run;
    run.first_taken = link->cycles() + pipeline;
    for (long i = 0; i < 128 && run.moved < 0; ++i) {
        feed = last < 0 || link->cycles() + pipeline <= last ? early : quiet;
        link->cycle();
        if (link->sel_data() != code) {
            run.moved = link->cycles() - 1;
            run.step = ((link->sel_data() - code) % 16 + 16) % 16;
        }
    }
    return run;
}

// The code moves once the phase accumulator crosses a step, which takes several groups from
// an unknown fraction. The group that completes the crossing is found by repeating the run
// with the early groups cut short until the move goes; the latency counts from the edge that
// takes that group. Each of the four c2 cycles of the word is tried, and the worst is kept.
Result loop_latency(const Bench& bench, double& latency_ns) {
    long worst = -1;
    std::string latencies;
    for (int phase = 0; phase < 4; ++phase) {
        const LatencyRun full = latency_run(bench, phase, -1);
        if (full.moved < 0 || full.step != 1) {
            Result result;
            result.figure = format("start at c2 cycle %d of the word: sel_data %s", phase,
                                   full.moved < 0 ? "did not move within 128 c2 cycles" : "did not move one step up");
            return result;
        }
        long trigger = full.first_taken;
        for (long last = full.moved - 1; last >= full.first_taken; --last)
            if (latency_run(bench, phase, last).moved != full.moved) {
                trigger = last + 1;
                break;
            }
        worst = std::max(worst, full.moved - trigger);
        latencies += format("%s%ld", latencies.empty() ? "" : ", ", full.moved - trigger);
    }
    latency_ns = worst * 0.5;
    Result result;
    result.pass = latency_ns <= 4.0;
    result.figure = format("%.1f ns, the worst of %s c2 cycles from the edge that takes the group completing a step",
                           latency_ns, latencies.c_str());
    return result;
}

// one flipped bit at the far end counts one error in the checker, for PRBS-7 and PRBS-15
Result one_injected_error(const Bench& bench) {
    Result result{true, ""};
    for (edesel::Pattern pattern : {edesel::Pattern::prbs7, edesel::Pattern::prbs15}) {
        const char* name = pattern == edesel::Pattern::prbs7 ? "PRBS-7" : "PRBS-15";
        auto link = bench.link(pattern);
        bench.ready(*link);
        link->run(4 * 64);
        link->write_now(reg::prbs_errors, 0);
        link->run(4 * 128);
        const uint32_t before = link->read_now(reg::prbs_errors);
        link->reset_tally();
        link->far_end().flip_next();
        link->run(4 * 256);
        const uint32_t after = link->read_now(reg::prbs_errors);
        const bool pass = before == 0 && after == 1 && link->tally().errors == 0;
        result.pass = result.pass && pass;
        result.figure += format("%s%s: %u before, %u after one flipped bit, %ld decision errors", result.figure.empty() ? "" : "; ",
                                name, before, after, link->tally().errors);
    }
    return result;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_bench CHARACTERISATION_FOLDER\n");
        return 2;
    }
    edesel::Characterisation characterisation;
    try {
        characterisation = edesel::read_characterisation(argv[1]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 2;
    }
    const Bench bench(characterisation);

    double latency_ns = -1;
    const std::vector<std::pair<std::string, std::function<Result()>>> cases = {
        {"training from reset to ready from four start phases", [&] { return training_from_start_phases(bench); }},
        {"calibration that cannot converge times out (offset beyond both trims)", [&] { return calibration_time_out(bench); }},
        {"PRBS during calibration is reported as a line that is not idle", [&] { return live_line_during_calibration(bench); }},
        {"payload keeps rx_valid, a dead line retrains from acquisition with the trims and common code kept",
         [&] { return payload_and_loss_of_lock(bench); }},
        {"a manual write from 0 to 8 moves sel_data one Gray step a cycle", [&] { return far_manual_code(bench); }},
        {"a boost write while ready waits for the next training from reset", [&] { return boost_after_ready(bench); }},
        {"loop latency from a din group to a moved sel_data, at most 4 ns", [&] { return loop_latency(bench, latency_ns); }},
        {"each PRBS checker counts one injected error exactly", [&] { return one_injected_error(bench); }},
    };

    int failures = 0;
    for (std::size_t i = 0; i < cases.size(); ++i) {
        Result result;
        try {
            result = cases[i].second();
        } catch (const std::exception& error) {
            result = {false, std::string("could not finish: ") + error.what()};
        }
        failures += !result.pass;
        std::printf("case %zu %s: %s, %s\n", i + 1, result.pass ? "pass" : "FAIL", cases[i].first.c_str(), result.figure.c_str());
        std::fflush(stdout);
    }
    if (latency_ns >= 0) std::printf("latency_ns = %.1f\n", latency_ns);
    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", cases.size());
    return 0;
}
