#pragma once
#include <cstdint>

namespace edesel::reg {

// word addresses
constexpr int ctrl = 0x00;
constexpr int boost = 0x01;
constexpr int loop = 0x02;
constexpr int timeout_cal = 0x03;
constexpr int timeout_acq = 0x04;
constexpr int timeout_prbs = 0x05;
constexpr int phase_manual = 0x06;
constexpr int trim_manual = 0x07;
constexpr int lock = 0x08;
constexpr int cos_manual = 0x09;
constexpr int status = 0x10;
constexpr int phase = 0x11;
constexpr int trims = 0x12;
constexpr int prbs_errors = 0x13;
constexpr int cos = 0x18;

// CTRL
constexpr uint32_t train = 1u << 0;
constexpr uint32_t retrain = 1u << 1;
constexpr uint32_t auto_train = 1u << 2;
constexpr uint32_t manual_phase = 1u << 3;
constexpr uint32_t manual_trim = 1u << 4;
constexpr uint32_t prbs15 = 1u << 5;
constexpr uint32_t lol_enable = 1u << 6;
constexpr uint32_t ctrl_reset = auto_train | lol_enable;

// LOOP
constexpr int kp_reset = 1;
constexpr int ki_reset = 1;
inline uint32_t loop_setting(int kp, int ki, int dead_band = 0) {
    return static_cast<uint32_t>((kp & 3) | (ki & 3) << 4 | (dead_band & 15) << 8);
}

// STATUS
enum State { state_reset = 0, state_calibration = 1, state_acquisition = 2, state_prbs = 3, state_ready = 4, state_error = 7 };
inline int state(uint32_t status) { return status & 7; }
inline bool valid(uint32_t status) { return (status >> 3) & 1; }
inline int timed_out_stage(uint32_t status) { return (status >> 4) & 7; }
inline bool error(uint32_t status) { return (status >> 7) & 1; }
inline bool line_not_idle(uint32_t status) { return (status >> 8) & 1; }
inline bool offset_out_of_range(uint32_t status) { return (status >> 9) & 1; }
inline bool prbs_locked(uint32_t status) { return (status >> 10) & 1; }

}  // namespace edesel::reg
