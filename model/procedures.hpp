#pragma once
#include <cstdint>
#include <string>
#include <vector>

#include "link.hpp"

namespace edesel {

struct Training {
    bool ready = false;
    uint32_t status = 0;
    double lock_time_ns = 0;  // from the release of reset to STATUS naming ready
    long words = 0;
};

// from reset, with auto_train, until STATUS names ready or error, at most max_words
Training train_from_reset(Link& link, long max_words);

struct Settled {
    int data_code = 0;
    int edge_code = 0;
    std::array<int, 4> trims{};
    int common_code = code_middle;
    int boost = 0;
};

// runs the given number of words and returns the code nearest the mean of sel_data over them,
// with the trims, common code and boost in force at the end
Settled settle(Link& link, long words);

struct LockStart {
    double offset_ps = 0;
    int code = 0;
    bool trained = true;  // the training from reset before the starts reached ready
    bool locked = false;
    double lock_ui = 0;  // from the retrain write to the end of the clean run of words
};

struct LockOptions {
    std::vector<double> offsets_ps{0.0, 3.90625, 31.25};
    double max_ui = 1e4;
    long clean_words = 64;
    long max_train_words = 200000;
};

// one training at each data arrival offset, then a start of acquisition from every code; where
// the training fails, every start of that offset counts as failed
std::vector<LockStart> lock_sweep(const Characterisation& c, const LinkOptions& options, const LockOptions& lock);

struct Tracking {
    double ppm = 0;
    bool trained = true;  // false: training never reached ready, so nothing was tracked
    Tally tally;
};

// trains with the frequency offset in place, then counts errors and slips over bits data bits;
// a training that fails is returned as such, not thrown
Tracking track(const Characterisation& c, const LinkOptions& options, double ppm, long bits, long max_train_words);

struct OffsetSearch {
    double largest_ppm = 0;  // largest offset tracked without a slip
    std::vector<Tracking> points;
    bool below_range = false;
    bool above_range = false;
};

// tracking at first_ppm, first_ppm + step_ppm, ... (times sign) up to the first that slips or
// does not train, or up to last_ppm
OffsetSearch offset_search(const Characterisation& c, const LinkOptions& options, double sign, double first_ppm,
                           double step_ppm, double last_ppm, long bits, long max_train_words);

struct MarginPoint {
    int code_offset = 0;
    int code = 0;
    double offset_ps = 0;  // of the d0 clock edge from the trained code's, from the characterisation
    Tally tally;
};

struct MarginScan {
    bool trained = false;
    int trained_code = 0;
    std::vector<MarginPoint> points;
};

// after a training, the data code is forced with manual_phase to each code within reach of the
// trained one, and the errors of bits data bits are counted at each
MarginScan phase_margin(const Characterisation& c, const LinkOptions& options, int reach, long bits, long settle_words,
                        long max_train_words);

struct JitterPoint {
    double uipp = 0;
    bool trained = true;
    bool passed = false;
    Tally tally;
};

struct JitterTolerance {
    double uipp = 0;  // largest amplitude that passed
    std::vector<JitterPoint> points;
    bool below_range = false;  // failed even at the smallest amplitude tried
    bool above_range = false;  // passed at the largest amplitude tried
};

JitterTolerance jitter_tolerance(const Characterisation& c, const LinkOptions& options, double frequency_hz, long bits,
                                 double resolution_uipp, long max_train_words);

JitterPoint jitter_point(const Characterisation& c, const LinkOptions& options, double frequency_hz, double uipp,
                         long bits, long max_train_words);

}  // namespace edesel
