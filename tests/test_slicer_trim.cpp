#include <sstream>

#include <gtest/gtest.h>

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

TEST(SlicerTrim, linear_trim) {
    auto s = from_text("noise line\ncode -31 flip_mv 124\ncode 0 flip_mv 0\ncode 31 flip_mv -124\n");
    EXPECT_NEAR(s.range_mv, 124, 1e-9) << "range";
    EXPECT_NEAR(s.largest_step_mv, 4, 1e-9) << "step";
    EXPECT_NEAR(s.negative_end_mv, -124, 1e-9) << "negative end";
    EXPECT_TRUE(s.monotonic) << "a falling flip point is a rising trim";
    EXPECT_TRUE(s.codes == 3) << "three codes";
}

TEST(SlicerTrim, reversed_sense_is_not_monotonic) {
    auto s = from_text("code -31 flip_mv -124\ncode 0 flip_mv 0\ncode 31 flip_mv 124\n");
    EXPECT_TRUE(!s.monotonic) << "flip point rising with code";
    EXPECT_TRUE(s.range_mv < 0) << "range is negative when the sense is reversed";
}

TEST(SlicerTrim, range_is_the_smaller_end) {
    EXPECT_NEAR(from_text("code -31 flip_mv 150\ncode 31 flip_mv -120\n").range_mv, 120, 1e-9) << "positive end small";
    EXPECT_NEAR(from_text("code -31 flip_mv 120\ncode 31 flip_mv -150\n").range_mv, 120, 1e-9) << "negative end small";
}

TEST(SlicerTrim, largest_step_in_both_orders) {
    auto early = from_text("code -2 flip_mv 14\ncode -1 flip_mv 4\ncode 0 flip_mv 0\ncode 1 flip_mv -4\n");
    auto late = from_text("code -1 flip_mv 4\ncode 0 flip_mv 0\ncode 1 flip_mv -4\ncode 2 flip_mv -14\n");
    EXPECT_NEAR(early.largest_step_mv, 10, 1e-9) << "large step first";
    EXPECT_NEAR(late.largest_step_mv, 10, 1e-9) << "large step last";
}

TEST(SlicerTrim, step_is_averaged_over_a_gap) {
    auto s = from_text("code -4 flip_mv 16\ncode 0 flip_mv 0\ncode 4 flip_mv -16\n");
    EXPECT_NEAR(s.largest_step_mv, 4, 1e-9) << "sixteen over four codes";
}

TEST(SlicerTrim, negative_zero_is_its_own_code) {
    auto s = from_text("code -0 flip_mv 2\ncode 0 flip_mv -2\n");
    EXPECT_NEAR(s.largest_step_mv, 4, 1e-9) << "half a step either side of zero";
    EXPECT_NEAR(s.range_mv, 2, 1e-9) << "range";
    EXPECT_TRUE(s.codes == 2) << "two codes";
}

TEST(SlicerTrim, one_reversal_breaks_monotonic) {
    auto s = from_text("code -2 flip_mv 8\ncode -1 flip_mv 9\ncode 1 flip_mv -4\ncode 2 flip_mv -8\n");
    EXPECT_TRUE(!s.monotonic) << "code -1 above code -2";
}

TEST(SlicerTrim, garbled_input_fails) {
    EXPECT_TRUE(fails("")) << "empty";
    EXPECT_TRUE(fails("code 1 flip_mv -4\n")) << "one code";
    EXPECT_TRUE(fails("code 1 flip_mv -4\ncode 2 flip_mv -8\n")) << "one sign only";
    EXPECT_TRUE(fails("code -1 flip_mv x\ncode 1 flip_mv -4\n")) << "bad number";
    EXPECT_TRUE(fails("code -1 flip_mv 4 extra\ncode 1 flip_mv -4\n")) << "trailing text";
    EXPECT_TRUE(fails("code -1 flip_mv nan\ncode 1 flip_mv -4\n")) << "not finite";
    EXPECT_TRUE(fails("code -40 flip_mv 4\ncode 1 flip_mv -4\n")) << "code out of range";
    EXPECT_TRUE(fails("code -1x flip_mv 4\ncode 1 flip_mv -4\n")) << "code with trailing text";
    EXPECT_TRUE(fails("code -1 flip_mv 4\ncode -1 flip_mv 4\ncode 1 flip_mv -4\n")) << "repeated code";
    EXPECT_TRUE(fails("code -0 flip_mv 2\ncode -0 flip_mv 2\ncode 1 flip_mv -4\n")) << "repeated negative zero";
}
