#include <fstream>
#include <iostream>

#include "history_summary.hpp"

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: slicer_history_summary FLIPS\n";
        return 2;
    }
    std::ifstream in(argv[1]);
    if (!in) {
        std::cerr << "slicer_history_summary: cannot read " << argv[1] << "\n";
        return 1;
    }
    try {
        auto s = slicer::summarize_history(slicer::read_history(in));
        std::cout << "history_mv " << s.history_mv << "\n"
                  << "worst_level " << s.worst_level << "\n"
                  << "bracket_mv " << s.bracket_mv << "\n"
                  << "unbracketed " << s.unbracketed << "\n";
        for (const auto& flip : s.flips) {
            std::cout << flip.slicer << "_level " << flip.level << "\n"
                      << flip.slicer << "_after_positive_mv " << flip.after_positive_mv << "\n"
                      << flip.slicer << "_after_negative_mv " << flip.after_negative_mv << "\n";
        }
    } catch (const std::exception& e) {
        std::cerr << "slicer_history_summary: " << argv[1] << ": " << e.what() << "\n";
        return 1;
    }
    return 0;
}
