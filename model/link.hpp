#pragma once
#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <vector>

#include "characterisation.hpp"
#include "clocks.hpp"
#include "din.hpp"
#include "line.hpp"
#include "registers.hpp"
#include "slips.hpp"

class Vrx_core;
class VerilatedContext;

namespace edesel {

struct LinkOptions {
    double jitter_rms_ps = 1.0;
    uint64_t jitter_seed = 1;
    uint64_t payload_seed = 0x5eed;
    int reset_cycles = 16;
    // the LOOP setting a training from reset writes when write_loop is set; the write delays the
    // STATUS polls behind it, and with them the far end's start, by one transfer (4 ns)
    bool write_loop = false;
    int kp = reg::kp_reset;
    int ki = reg::ki_reset;
};

// the far end follows training (idle while STATUS names offset calibration, the pattern
// otherwise), or the bench sets the far end's pattern itself
enum class Drive { training, manual };

struct Tally {
    long data_bits = 0;
    long errors = 0;
    long slips = 0;
    // 32-bit words of data samples with no error and no slip, in a row
    long clean_words = 0;
    long words = 0;
};

// the whole link, one c2 cycle at a time: far end and CTLE response, four slicers on the
// clocks of two phase muxes, din into the Verilated rx_core and its codes back to the muxes
class Link {
public:
    Link(const Characterisation& characterisation, const LinkOptions& options = {});
    ~Link();
    Link(const Link&) = delete;
    Link& operator=(const Link&) = delete;

    // time
    void cycle();
    void run(long cycles) {
        for (long i = 0; i < cycles; ++i) cycle();
    }
    // runs until done() holds, at most max_cycles; false if it never did
    bool run_until(const std::function<bool()>& done, long max_cycles);
    long cycles() const { return cycle_; }
    double time_ps() const { return time_ps_; }

    const Characterisation& characterisation() const { return characterisation_; }
    const LinkOptions& options() const { return options_; }

    // far end
    FarEnd& far_end() { return far_end_; }
    Line& line() { return line_; }
    void set_drive(Drive drive);
    void set_pattern(Pattern pattern);
    Pattern pattern() const { return pattern_; }

    // register bus, one transfer at a time, STATUS polled while nothing else waits
    void write(int address, uint32_t data);
    void read(int address, std::function<void(uint32_t)> done);
    uint32_t read_now(int address, long max_cycles = 4096);
    void write_now(int address, uint32_t data, long max_cycles = 4096);
    bool bus_idle() const { return queue_.empty() && !active_; }
    uint32_t status() const { return status_; }
    int state() const { return reg::state(status_); }
    long status_reads() const { return status_reads_; }

    // outputs of the logic, codes in binary
    int sel_data() const { return data_code_; }
    int sel_edge() const { return edge_code_; }
    int sel_data_gray() const;
    int sel_edge_gray() const;
    int trim(int slicer) const { return trims_[slicer]; }
    int common_code() const { return common_code_; }
    int boost() const { return boost_; }
    bool rx_valid() const;
    uint32_t rx_data() const;
    bool in_reset() const { return cycle_ < options_.reset_cycles; }

    // counts of data samples against the sent bits, from the last reset_tally
    const Tally& tally() const { return tally_; }
    void reset_tally();

    // bench hooks: a threshold shift per slicer, and a rewrite of each din group
    std::array<double, 4> threshold_shift_mv{};
    std::function<uint16_t(uint16_t)> din_override;
    // called at every clk_word rising edge with rx_data and rx_valid
    std::function<void(uint32_t, bool)> on_word;

    // the slicer's threshold at its level, less the common code's change of v(t)
    double threshold_mv(int slicer) const;

private:
    struct Transfer {
        int address;
        bool write;
        uint32_t data;
        std::function<void(uint32_t)> done;
    };

    void word_edge(uint32_t prdata_before, bool pready_before);
    void start_transfer();
    void status_read(uint32_t value);
    void apply_drive();
    uint16_t sample_cycle();
    void account(double instant_ps, int decision);

    Characterisation characterisation_;
    LinkOptions options_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrx_core> core_;

    FarEnd far_end_;
    Line line_;
    std::unique_ptr<SamplingClocks> clocks_;
    Random jitter_;
    std::array<std::array<double, code_top + 1>, 4> thresholds_{};
    std::array<double, code_top + 1> common_mv_{};

    long cycle_ = 0;
    double time_ps_ = 0;
    std::deque<uint16_t> din_pipeline_;
    DinAssembler assembler_;

    int data_code_ = 0, edge_code_ = 0, boost_ = 0;
    std::array<int, 4> trims_{};
    int common_code_ = code_middle;

    Drive drive_ = Drive::training;
    Pattern pattern_ = Pattern::prbs7;
    bool left_reset_state_ = false;

    std::deque<Transfer> queue_;
    bool active_ = false;
    bool access_ = false;
    Transfer current_{};
    uint32_t status_ = 0;
    long status_reads_ = 0;

    Tally tally_;
    Alignment alignment_;
    long data_samples_ = 0;
    long word_samples_ = 0;
    bool word_clean_ = true;
};

}  // namespace edesel
