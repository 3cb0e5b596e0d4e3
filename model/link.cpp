#include "link.hpp"

#include <memory>
#include <stdexcept>
#include <string>

#include "Vrx_core.h"
#include "verilated.h"

namespace edesel {

Link::Link(const Characterisation& characterisation, const LinkOptions& options)
    : characterisation_(characterisation),
      options_(options),
      context_(std::make_unique<VerilatedContext>()),
      far_end_(1 << 14, options.payload_seed),
      line_(characterisation_.pulse, far_end_),
      jitter_(options.jitter_seed) {
    if (characterisation_.latency.din_cycles < 1) throw std::runtime_error("the din pipeline needs at least one cycle");
    context_->randReset(0);
    core_ = std::make_unique<Vrx_core>(context_.get(), "rx_core");

    for (int s = 0; s < 4; ++s)
        for (int level = 0; level <= code_top; ++level) thresholds_[s][level] = characterisation_.slicers.threshold_mv(s, level);
    for (int code = 0; code <= code_top; ++code) common_mv_[code] = characterisation_.common.change_mv(code);

    // bus idle, line idle
    core_->rst_n = 1;
    core_->clk_2g = 0;
    core_->din = 0;
    core_->psel = 0;
    core_->penable = 0;
    core_->pwrite = 0;
    core_->paddr = 0;
    core_->pwdata = 0;
    core_->eval();

    // Verilator starts every flop at 0, so the reset synchronisers never fall and the outputs
    // would read 0 until the first word edge. The clock runs with reset released until both
    // synchronisers have risen, and the falling rst_n then clears every flop as in the lane.
    for (int i = 0; i < 32; ++i) {
        core_->clk_2g = !core_->clk_2g;
        core_->eval();
        context_->timeInc(1);
    }
    core_->clk_2g = 0;
    core_->rst_n = 0;
    core_->eval();
    data_code_ = gray_to_binary(core_->sel_data);
    edge_code_ = gray_to_binary(core_->sel_edge);
    trims_ = {core_->trim_d0, core_->trim_d1, core_->trim_e0, core_->trim_e1};
    common_code_ = core_->cos;
    boost_ = core_->boost;
    clocks_ = std::make_unique<SamplingClocks>(characterisation_.clocks, data_code_, edge_code_);
    din_pipeline_.assign(static_cast<std::size_t>(characterisation_.latency.din_cycles), 0);
    far_end_.set_pattern(Pattern::idle);
}

Link::~Link() { core_->final(); }

int Link::sel_data_gray() const { return core_->sel_data; }
int Link::sel_edge_gray() const { return core_->sel_edge; }
bool Link::rx_valid() const { return core_->rx_valid; }
uint32_t Link::rx_data() const { return core_->rx_data; }

double Link::threshold_mv(int slicer) const {
    return thresholds_[slicer][trims_[slicer] & code_top] + threshold_shift_mv[slicer] - common_mv_[common_code_ & code_top];
}

void Link::set_pattern(Pattern pattern) {
    pattern_ = pattern;
    apply_drive();
}

void Link::set_drive(Drive drive) {
    drive_ = drive;
    apply_drive();
}

void Link::apply_drive() {
    if (drive_ == Drive::manual) {
        far_end_.set_pattern(pattern_);
        return;
    }
    const int state = reg::state(status_);
    const bool idle = state == reg::state_calibration || (state == reg::state_reset && !left_reset_state_);
    far_end_.set_pattern(idle ? Pattern::idle : pattern_);
}

void Link::cycle() {
    const double opening = clocks_->peek_data_edge();
    time_ps_ = opening + characterisation_.latency.code_delay_ps;

    core_->rst_n = cycle_ >= options_.reset_cycles;
    core_->din = din_pipeline_.front();
    din_pipeline_.pop_front();

    const uint32_t prdata_before = core_->prdata;
    const bool pready_before = core_->pready;
    const bool word_before = core_->clk_word;
    core_->clk_2g = 1;
    core_->eval();
    if (!word_before && core_->clk_word) word_edge(prdata_before, pready_before);

    // codes, trims and common code from this edge on
    data_code_ = gray_to_binary(core_->sel_data);
    edge_code_ = gray_to_binary(core_->sel_edge);
    clocks_->data_codes().set(time_ps_, data_code_);
    clocks_->edge_codes().set(time_ps_, edge_code_);
    trims_ = {core_->trim_d0, core_->trim_d1, core_->trim_e0, core_->trim_e1};
    common_code_ = core_->cos;
    boost_ = core_->boost;

    core_->clk_2g = 0;
    core_->eval();
    context_->timeInc(1);

    uint16_t din = sample_cycle();
    if (din_override) din = din_override(din);
    din_pipeline_.push_back(din);
    ++cycle_;
}

bool Link::run_until(const std::function<bool()>& done, long max_cycles) {
    for (long i = 0; i < max_cycles; ++i) {
        if (done()) return true;
        cycle();
    }
    return done();
}

uint16_t Link::sample_cycle() {
    const auto& aperture = characterisation_.clocks.aperture_ps;
    std::array<double, 4> threshold;
    for (int s = 0; s < 4; ++s) threshold[s] = threshold_mv(s);

    std::array<std::array<int, 4>, 4> decisions{};
    for (int p = 0; p < 4; ++p) {
        const PeriodEdges edges = clocks_->next_period();
        const double instants[4] = {edges.data_p + aperture[d0], edges.data_n + aperture[d1],
                                    edges.edge_p + aperture[e0], edges.edge_n + aperture[e1]};
        for (int s = 0; s < 4; ++s) {
            const double t = instants[s] + options_.jitter_rms_ps * jitter_.normal();
            decisions[p][s] = line_.value_mv(t) > threshold[s];
            if (s == d0 || s == d1) account(t, decisions[p][s]);
        }
    }
    const uint16_t din = assembler_.group(decisions);
    return din;
}

void Link::account(double instant_ps, int decision) {
    const double position = line_.bit_position(instant_ps);
    const long sent = static_cast<long>(std::lround(position));
    const int symbol = far_end_.symbol(sent);
    const long index = data_samples_++;

    bool clean = symbol != 0;
    if (symbol != 0) {
        ++tally_.data_bits;
        if (decision != (symbol > 0)) {
            ++tally_.errors;
            clean = false;
        }
        const int slips = alignment_.add(position, index);
        if (slips) {
            tally_.slips += slips;
            clean = false;
        }
    }

    word_clean_ = word_clean_ && clean;
    if (++word_samples_ == 32) {
        ++tally_.words;
        tally_.clean_words = word_clean_ ? tally_.clean_words + 1 : 0;
        word_samples_ = 0;
        word_clean_ = true;
    }
}

void Link::reset_tally() {
    tally_ = Tally{};
    alignment_.restart();
    word_samples_ = 0;
    word_clean_ = true;
}

void Link::word_edge(uint32_t prdata_before, bool pready_before) {
    if (on_word) on_word(core_->rx_data, core_->rx_valid);

    // the bus moves on clk_word: setup, then access until pready
    if (active_) {
        if (!access_) {
            access_ = true;
            core_->penable = 1;
            return;
        }
        if (!pready_before) return;
        Transfer finished = current_;
        active_ = false;
        access_ = false;
        core_->psel = 0;
        core_->penable = 0;
        core_->pwrite = 0;
        if (finished.done) finished.done(finished.write ? 0 : prdata_before);
    }
    if (in_reset()) return;
    if (queue_.empty()) read(reg::status, [this](uint32_t value) { status_read(value); });
    start_transfer();
}

void Link::start_transfer() {
    current_ = std::move(queue_.front());
    queue_.pop_front();
    active_ = true;
    access_ = false;
    core_->psel = 1;
    core_->penable = 0;
    core_->pwrite = current_.write;
    core_->paddr = static_cast<uint8_t>(current_.address & 63);
    core_->pwdata = current_.data;
}

void Link::status_read(uint32_t value) {
    status_ = value;
    ++status_reads_;
    const int state = reg::state(value);
    if (state != reg::state_reset && state != reg::state_calibration) left_reset_state_ = true;
    apply_drive();
}

void Link::write(int address, uint32_t data) { queue_.push_back({address, true, data, nullptr}); }

void Link::read(int address, std::function<void(uint32_t)> done) {
    queue_.push_back({address, false, 0, std::move(done)});
}

// the result lives in a shared cell, so a transfer that finishes after a failed wait
// writes to nothing that has gone
uint32_t Link::read_now(int address, long max_cycles) {
    auto result = std::make_shared<std::pair<bool, uint32_t>>(false, 0);
    read(address, [result](uint32_t data) { *result = {true, data}; });
    if (!run_until([&] { return result->first; }, max_cycles))
        throw std::runtime_error("register read of address " + std::to_string(address) + " did not complete");
    return result->second;
}

void Link::write_now(int address, uint32_t data, long max_cycles) {
    auto finished = std::make_shared<bool>(false);
    queue_.push_back({address, true, data, [finished](uint32_t) { *finished = true; }});
    if (!run_until([&] { return *finished; }, max_cycles))
        throw std::runtime_error("register write of address " + std::to_string(address) + " did not complete");
}

}  // namespace edesel
