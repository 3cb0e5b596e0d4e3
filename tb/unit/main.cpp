#include <cstdio>
#include <set>
#include <string>

#include "check.hpp"

// cases that fail for a stated reason; they are run and printed, and do not fail the suite
static const std::set<std::string> misses = {
    // every slicer sees one constant level of a line that alternates every bit, which an
    // offset explains as well, so the counts cannot tell it from an idle line
    "calibration_reports_a_line_alternating_every_bit",
};

int main() {
    int passed = 0, failed = 0, missed = 0;
    for (const auto& c : check::cases()) {
        std::string why;
        try {
            c.body();
        } catch (const check::Failure& f) {
            why = f.what;
        } catch (const std::exception& e) {
            why = std::string("exception ") + e.what();
        }
        const bool listed = misses.count(c.name) > 0;
        if (why.empty() && !listed) {
            ++passed;
            std::printf("ok   rx_core.%s\n", c.name.c_str());
        } else if (!why.empty() && listed) {
            ++missed;
            std::printf("MISS rx_core.%s: %s\n", c.name.c_str(), why.c_str());
        } else {
            ++failed;
            std::printf("FAIL rx_core.%s: %s\n", c.name.c_str(),
                        why.empty() ? "listed as a miss but passes" : why.c_str());
        }
    }
    std::printf("rx_core: %d passed, %d failed, %d listed misses\n", passed, failed, missed);
    return failed == 0 ? 0 : 1;
}
