#pragma once
#include <cmath>
#include <functional>
#include <stdexcept>
#include <vector>

namespace edesel {

struct StepSearch {
    double largest = 0;  // the last value that passed
    std::vector<double> tried;
    bool below_range = false;  // the first value failed
    bool above_range = false;  // no value up to the last one failed
};

// tries first, first + step, ... up to last and stops at the first failure
inline StepSearch step_search(double first, double step, double last, const std::function<bool(double)>& passes) {
    if (!(step > 0) || !(last >= first)) throw std::invalid_argument("a step search needs a positive step and last >= first");
    StepSearch search;
    const long count = static_cast<long>((last - first) / step + 1e-9) + 1;
    for (long k = 0; k < count; ++k) {
        const double value = first + k * step;
        search.tried.push_back(value);
        if (!passes(value)) {
            search.below_range = k == 0;
            return search;
        }
        search.largest = value;
    }
    search.above_range = true;
    return search;
}

// the code k steps from code on the 16-code ring
inline int ring_code(int code, int k) { return ((code + k) % 16 + 16) % 16; }

// the time from edge a to edge b, taken into [-period / 2, period / 2)
inline double wrapped_ps(double a, double b, double period) {
    double difference = std::fmod(b - a, period);
    if (difference >= period / 2) difference -= period;
    if (difference < -period / 2) difference += period;
    return difference;
}

}  // namespace edesel
