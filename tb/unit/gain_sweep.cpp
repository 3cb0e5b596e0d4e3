#include <algorithm>
#include <cstdio>

#include "bench.hpp"

using namespace unit;

namespace {

struct Result {
    long worst_lock = 0;
    int not_ready = 0;
    long errors = 0;
    double worst_error = 0.0;
};

// the 16 start codes, alternately at +300 and -300 ppm, then 4000 words after ready
Result run(int kp, int ki, double sj_uipp) {
    Result result;
    for (int start = 0; start < 16; ++start) {
        LinkSettings settings;
        settings.ppm = (start & 1) ? 300.0 : -300.0;
        settings.jitter_ps = 1.0;
        settings.ddj_ps = 8.0;
        settings.sj_uipp = sj_uipp;
        settings.seed = 101 + start;
        Bench bench(settings);
        bench.start_at(start, static_cast<uint32_t>(kp | (ki << 4)));
        const long words = bench.words_to_lock(4000);
        result.worst_lock = std::max(result.worst_lock, words < 0 ? 4000L : words);
        if (bench.core.wait_state({READY}, 4000) != READY) {
            ++result.not_ready;
            continue;
        }
        bench.core.write(PRBS_ERRORS, 0);
        result.worst_error = std::max(result.worst_error, bench.worst_phase_error(4000));
        result.errors += bench.core.read(PRBS_ERRORS);
    }
    return result;
}

}  // namespace

int main() {
    std::printf("# ideal samplers, 1 ps rms random jitter, 8 ps data-dependent jitter, +-300 ppm;\n");
    std::printf("# the sj columns add 0.3 UIpp of sinusoidal jitter at 20 MHz\n");
    std::printf("# kp ki  lock_words_worst  not_ready  errors  worst_sample_ui  sj_not_ready  sj_errors\n");
    for (int kp = 0; kp < 4; ++kp)
        for (int ki = 0; ki < 4; ++ki) {
            const Result plain = run(kp, ki, 0.0);
            const Result jitter = run(kp, ki, 0.3);
            std::printf("%4d %2d %17ld %10d %7ld %16.3f %13d %10ld\n", kp, ki, plain.worst_lock, plain.not_ready,
                        plain.errors, plain.worst_error, jitter.not_ready, jitter.errors);
        }
    return 0;
}
