#include <fstream>
#include <iostream>

#include "trim_summary.hpp"

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: slicer_trim_summary TRIM_LOG\n";
        return 2;
    }
    std::ifstream in(argv[1]);
    if (!in) {
        std::cerr << "slicer_trim_summary: cannot read " << argv[1] << "\n";
        return 1;
    }
    try {
        auto s = slicer::summarize(slicer::read_flips(in));
        std::cout << "levels " << s.levels << "\n"
                  << "offset_at_lowest_level_mv " << s.offset_at_lowest_mv << "\n"
                  << "offset_at_highest_level_mv " << s.offset_at_highest_mv << "\n"
                  << "range_mv " << s.range_mv << "\n"
                  << "largest_step_mv " << s.largest_step_mv << "\n"
                  << "largest_step_from_level " << s.largest_step_from << "\n"
                  << "monotonic " << (s.monotonic ? "yes" : "no") << "\n";
    } catch (const std::exception& e) {
        std::cerr << "slicer_trim_summary: " << argv[1] << ": " << e.what() << "\n";
        return 1;
    }
    return 0;
}
