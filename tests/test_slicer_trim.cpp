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
    auto s = from_text("noise line\nlevel 0 flip_mv 128\nlevel 64 flip_mv 0\nlevel 127 flip_mv -126\n");
    EXPECT_NEAR(s.range_mv, 126, 1e-9) << "range";
    EXPECT_NEAR(s.largest_step_mv, 2, 1e-9) << "step";
    EXPECT_NEAR(s.offset_at_lowest_mv, -128, 1e-9) << "offset at level 0";
    EXPECT_NEAR(s.offset_at_highest_mv, 126, 1e-9) << "offset at level 127";
    EXPECT_TRUE(s.monotonic) << "a falling flip is a rising trim";
    EXPECT_EQ(s.levels, 3);
}

TEST(SlicerTrim, reversed_sense_is_not_monotonic) {
    auto s = from_text("level 0 flip_mv -128\nlevel 64 flip_mv 0\nlevel 127 flip_mv 126\n");
    EXPECT_FALSE(s.monotonic) << "flip rising with the level";
    EXPECT_LT(s.range_mv, 0) << "range is negative when the sense is reversed";
}

TEST(SlicerTrim, range_is_the_smaller_side_about_level_64) {
    EXPECT_NEAR(from_text("level 0 flip_mv 150\nlevel 64 flip_mv 10\nlevel 127 flip_mv -120\n").range_mv, 130, 1e-9)
        << "upper side small";
    EXPECT_NEAR(from_text("level 0 flip_mv 120\nlevel 64 flip_mv -10\nlevel 127 flip_mv -150\n").range_mv, 130, 1e-9)
        << "lower side small";
}

TEST(SlicerTrim, largest_step_in_both_orders) {
    auto early = from_text("level 0 flip_mv 20\nlevel 1 flip_mv 15\nlevel 64 flip_mv 0\nlevel 65 flip_mv -1\n");
    auto late = from_text("level 0 flip_mv 20\nlevel 63 flip_mv 1\nlevel 64 flip_mv 0\nlevel 65 flip_mv -5\n");
    EXPECT_NEAR(early.largest_step_mv, 5, 1e-9) << "large step first";
    EXPECT_EQ(early.largest_step_from, 0);
    EXPECT_NEAR(late.largest_step_mv, 5, 1e-9) << "large step last";
    EXPECT_EQ(late.largest_step_from, 64);
}

TEST(SlicerTrim, step_is_averaged_over_a_gap) {
    auto s = from_text("level 0 flip_mv 128\nlevel 64 flip_mv 0\nlevel 68 flip_mv -8\n");
    EXPECT_NEAR(s.largest_step_mv, 2, 1e-9) << "eight over four levels";
}

TEST(SlicerTrim, one_reversal_breaks_monotonic) {
    auto s = from_text("level 0 flip_mv 100\nlevel 63 flip_mv -1\nlevel 64 flip_mv 0\nlevel 127 flip_mv -100\n");
    EXPECT_FALSE(s.monotonic) << "level 64 above level 63";
    auto flat = from_text("level 0 flip_mv 100\nlevel 63 flip_mv 0\nlevel 64 flip_mv 0\nlevel 127 flip_mv -100\n");
    EXPECT_FALSE(flat.monotonic) << "a flat step is not a step";
}

TEST(SlicerTrim, garbled_input_fails) {
    EXPECT_TRUE(fails("")) << "empty";
    EXPECT_TRUE(fails("level 0 flip_mv 100\nlevel 127 flip_mv -100\n")) << "no level 64";
    EXPECT_TRUE(fails("level 64 flip_mv 0\nlevel 127 flip_mv -100\n")) << "nothing below 64";
    EXPECT_TRUE(fails("level 0 flip_mv 100\nlevel 64 flip_mv 0\n")) << "nothing above 64";
    EXPECT_TRUE(fails("level 0 flip_mv x\nlevel 64 flip_mv 0\nlevel 127 flip_mv -100\n")) << "bad number";
    EXPECT_TRUE(fails("level 0 flip_mv 100 extra\nlevel 64 flip_mv 0\nlevel 127 flip_mv -100\n")) << "trailing text";
    EXPECT_TRUE(fails("level 0 flip_mv nan\nlevel 64 flip_mv 0\nlevel 127 flip_mv -100\n")) << "not finite";
    EXPECT_TRUE(fails("level 0 flip_mv 100\nlevel 64 flip_mv 0\nlevel 128 flip_mv -100\n")) << "level out of range";
    EXPECT_TRUE(fails("level -1 flip_mv 100\nlevel 64 flip_mv 0\nlevel 127 flip_mv -100\n")) << "negative level";
    EXPECT_TRUE(fails("level 0x flip_mv 100\nlevel 64 flip_mv 0\nlevel 127 flip_mv -100\n")) << "level with trailing text";
    EXPECT_TRUE(fails("level 0 flip_mv 100\nlevel 0 flip_mv 100\nlevel 64 flip_mv 0\nlevel 127 flip_mv -1\n"))
        << "repeated level";
    EXPECT_TRUE(fails("level 0 flip_v 100\nlevel 64 flip_mv 0\nlevel 127 flip_mv -100\n")) << "wrong unit";
}
