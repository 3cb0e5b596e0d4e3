#include <sstream>

#include <gtest/gtest.h>

#include "history_summary.hpp"

namespace {

slicer::HistorySummary from_text(const std::string& text) {
    std::istringstream in(text);
    return slicer::summarize_history(slicer::read_history(in));
}

bool fails(const std::string& text) {
    try {
        from_text(text);
    } catch (const std::runtime_error&) {
        return true;
    }
    return false;
}

std::string line(const std::string& slicer, double positive, double negative, int edge = 0) {
    std::ostringstream out;
    out << "slicer " << slicer << " start_mv 1 after_positive_mv " << positive << " after_negative_mv " << negative
        << " bracket_mv 0.125 unbracketed " << edge << "\n";
    return out.str();
}

const std::string levels = "level d0 4\nlevel e0 64\nlevel d1 123\n";

}  // namespace

TEST(SlicerHistory, change_is_the_difference_of_the_two_flips) {
    auto s = from_text(levels + line("d0", 80.5, 80.0) + line("e0", 0.1, -0.2) + line("d1", -90, -90.25));
    EXPECT_NEAR(s.history_mv, 0.5, 1e-9) << "d0 leans most";
    EXPECT_EQ(s.worst_slicer, "d0");
    EXPECT_EQ(s.worst_level, 4);
    EXPECT_NEAR(s.bracket_mv, 0.125, 1e-12);
    EXPECT_EQ(s.unbracketed, 0);
}

TEST(SlicerHistory, either_sign_counts) {
    auto lower = from_text(levels + line("d0", 80, 80) + line("e0", -0.6, 0.6) + line("d1", -90, -90));
    auto higher = from_text(levels + line("d0", 80, 80) + line("e0", 0.6, -0.6) + line("d1", -90, -90));
    EXPECT_NEAR(lower.history_mv, 1.2, 1e-9) << "flip lower after positive inputs";
    EXPECT_NEAR(higher.history_mv, 1.2, 1e-9) << "flip higher after positive inputs";
}

TEST(SlicerHistory, worst_in_both_orders) {
    auto first = from_text(levels + line("d0", 3, 0) + line("e0", 1, 0) + line("d1", 0, 0));
    auto last = from_text(levels + line("d0", 0, 0) + line("e0", 1, 0) + line("d1", 3, 0));
    EXPECT_NEAR(first.history_mv, 3, 1e-9);
    EXPECT_EQ(first.worst_level, 4);
    EXPECT_NEAR(last.history_mv, 3, 1e-9);
    EXPECT_EQ(last.worst_level, 123);
}

TEST(SlicerHistory, unbracketed_are_counted) {
    auto s = from_text(levels + line("d0", 2, -2, 1) + line("e0", 0, 0) + line("d1", 0, 0, 1));
    EXPECT_EQ(s.unbracketed, 2);
    EXPECT_NEAR(s.history_mv, 4, 1e-9);
}

TEST(SlicerHistory, garbled_input_fails) {
    EXPECT_TRUE(fails("")) << "empty";
    EXPECT_TRUE(fails(levels)) << "levels only";
    EXPECT_TRUE(fails(line("d0", 1, 0))) << "no level";
    EXPECT_TRUE(fails(levels + line("d0", 1, 0) + line("e0", 1, 0))) << "a level without its slicer";
    EXPECT_TRUE(fails("level d0 4\n" + line("d0", 1, 0) + line("d0", 1, 0))) << "repeated slicer";
    EXPECT_TRUE(fails("level d0 4\nlevel d0 5\n" + line("d0", 1, 0))) << "repeated level";
    EXPECT_TRUE(fails("level d0 128\n" + line("d0", 1, 0))) << "level out of range";
    EXPECT_TRUE(fails("level d0 4.5\n" + line("d0", 1, 0))) << "level not whole";
    EXPECT_TRUE(fails("level d0 4\nslicer d0 start_mv 1 after_positive_mv x after_negative_mv 0 bracket_mv 0.1 "
                      "unbracketed 0\n"))
        << "bad number";
    EXPECT_TRUE(fails("level d0 4\nslicer d0 start_mv 1 after_positive_mv nan after_negative_mv 0 bracket_mv 0.1 "
                      "unbracketed 0\n"))
        << "not finite";
    EXPECT_TRUE(fails("level d0 4\nslicer d0 start_mv 1 after_negative_mv 0 after_positive_mv 1 bracket_mv 0.1 "
                      "unbracketed 0\n"))
        << "fields swapped";
    EXPECT_TRUE(fails("level d0 4\nslicer d0 start_mv 1 after_positive_mv 1 after_negative_mv 0 bracket_mv 0.1\n"))
        << "field missing";
    EXPECT_TRUE(fails("level d0 4\nslicer d0 start_mv 1 after_positive_mv 1 after_negative_mv 0 bracket_mv 0 "
                      "unbracketed 0\n"))
        << "no bracket";
    EXPECT_TRUE(fails("level d0 4\nslicer d0 start_mv 1 after_positive_mv 1 after_negative_mv 0 bracket_mv 0.1 "
                      "unbracketed 2\n"))
        << "edge flag not 0 or 1";
}
