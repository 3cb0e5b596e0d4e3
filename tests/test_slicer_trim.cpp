#include <sstream>

#include "check.hpp"
#include "trim_summary.hpp"

namespace {

slicer::TrimSummary from_text(const std::string& text) {
    std::istringstream in(text);
    return slicer::summarize(slicer::read_flips(in));
}

bool fails(const std::string& text) {
    try {
        from_text(text);
    } catch (const std::runtime_error&) {
        return true;
    }
    return false;
}

}  // namespace

CHECK_CASE(linear_trim) {
    auto s = from_text("noise line\ncode -31 flip_mv 124\ncode 0 flip_mv 0\ncode 31 flip_mv -124\n");
    check::near(s.range_mv, 124, 1e-9, "range");
    check::near(s.largest_step_mv, 4, 1e-9, "step");
    check::near(s.negative_end_mv, -124, 1e-9, "negative end");
    check::expect(s.monotonic, "a falling flip point is a rising trim");
    check::expect(s.codes == 3, "three codes");
}

CHECK_CASE(reversed_sense_is_not_monotonic) {
    auto s = from_text("code -31 flip_mv -124\ncode 0 flip_mv 0\ncode 31 flip_mv 124\n");
    check::expect(!s.monotonic, "flip point rising with code");
    check::expect(s.range_mv < 0, "range is negative when the sense is reversed");
}

CHECK_CASE(range_is_the_smaller_end) {
    check::near(from_text("code -31 flip_mv 150\ncode 31 flip_mv -120\n").range_mv, 120, 1e-9, "positive end small");
    check::near(from_text("code -31 flip_mv 120\ncode 31 flip_mv -150\n").range_mv, 120, 1e-9, "negative end small");
}

CHECK_CASE(largest_step_in_both_orders) {
    auto early = from_text("code -2 flip_mv 14\ncode -1 flip_mv 4\ncode 0 flip_mv 0\ncode 1 flip_mv -4\n");
    auto late = from_text("code -1 flip_mv 4\ncode 0 flip_mv 0\ncode 1 flip_mv -4\ncode 2 flip_mv -14\n");
    check::near(early.largest_step_mv, 10, 1e-9, "large step first");
    check::near(late.largest_step_mv, 10, 1e-9, "large step last");
}

CHECK_CASE(step_is_averaged_over_a_gap) {
    auto s = from_text("code -4 flip_mv 16\ncode 0 flip_mv 0\ncode 4 flip_mv -16\n");
    check::near(s.largest_step_mv, 4, 1e-9, "sixteen over four codes");
}

CHECK_CASE(negative_zero_is_its_own_code) {
    auto s = from_text("code -0 flip_mv 2\ncode 0 flip_mv -2\n");
    check::near(s.largest_step_mv, 4, 1e-9, "half a step either side of zero");
    check::near(s.range_mv, 2, 1e-9, "range");
    check::expect(s.codes == 2, "two codes");
}

CHECK_CASE(one_reversal_breaks_monotonic) {
    auto s = from_text("code -2 flip_mv 8\ncode -1 flip_mv 9\ncode 1 flip_mv -4\ncode 2 flip_mv -8\n");
    check::expect(!s.monotonic, "code -1 above code -2");
}

CHECK_CASE(garbled_input_fails) {
    check::expect(fails(""), "empty");
    check::expect(fails("code 1 flip_mv -4\n"), "one code");
    check::expect(fails("code 1 flip_mv -4\ncode 2 flip_mv -8\n"), "one sign only");
    check::expect(fails("code -1 flip_mv x\ncode 1 flip_mv -4\n"), "bad number");
    check::expect(fails("code -1 flip_mv 4 extra\ncode 1 flip_mv -4\n"), "trailing text");
    check::expect(fails("code -1 flip_mv nan\ncode 1 flip_mv -4\n"), "not finite");
    check::expect(fails("code -40 flip_mv 4\ncode 1 flip_mv -4\n"), "code out of range");
    check::expect(fails("code -1x flip_mv 4\ncode 1 flip_mv -4\n"), "code with trailing text");
    check::expect(fails("code -1 flip_mv 4\ncode -1 flip_mv 4\ncode 1 flip_mv -4\n"), "repeated code");
    check::expect(fails("code -0 flip_mv 2\ncode -0 flip_mv 2\ncode 1 flip_mv -4\n"), "repeated negative zero");
}

int main() { return check::run("slicer_trim"); }
