#include <stdexcept>

#include <gtest/gtest.h>

#include "registers.hpp"
#include "search.hpp"

TEST(ModelSearch, stops_at_the_first_failure) {
    const auto search = edesel::step_search(300, 100, 5000, [](double ppm) { return ppm < 2350; });
    EXPECT_DOUBLE_EQ(search.largest, 2300);
    EXPECT_EQ(search.tried.size(), 22u);
    EXPECT_DOUBLE_EQ(search.tried.back(), 2400);
    EXPECT_FALSE(search.below_range);
    EXPECT_FALSE(search.above_range);
}

TEST(ModelSearch, failure_at_the_first_value_is_below_range) {
    const auto search = edesel::step_search(300, 100, 5000, [](double) { return false; });
    EXPECT_TRUE(search.below_range);
    EXPECT_EQ(search.tried.size(), 1u);
}

TEST(ModelSearch, no_failure_is_a_lower_bound_at_the_last_value) {
    const auto search = edesel::step_search(300, 100, 1000, [](double) { return true; });
    EXPECT_TRUE(search.above_range);
    EXPECT_DOUBLE_EQ(search.largest, 1000);
    EXPECT_EQ(search.tried.size(), 8u);
}

TEST(ModelSearch, a_pass_after_a_failure_is_not_taken) {
    // the search must not step over a failure to a later pass
    const auto search = edesel::step_search(300, 100, 1000, [](double ppm) { return ppm != 500; });
    EXPECT_DOUBLE_EQ(search.largest, 400);
}

TEST(ModelSearch, bad_steps_throw) {
    auto passes = [](double) { return true; };
    EXPECT_THROW(edesel::step_search(300, 0, 1000, passes), std::invalid_argument);
    EXPECT_THROW(edesel::step_search(300, -100, 1000, passes), std::invalid_argument);
    EXPECT_THROW(edesel::step_search(300, 100, 200, passes), std::invalid_argument);
}

TEST(ModelSearch, ring_codes_wrap_both_ways) {
    EXPECT_EQ(edesel::ring_code(3, -5), 14);
    EXPECT_EQ(edesel::ring_code(14, 5), 3);
    EXPECT_EQ(edesel::ring_code(3, 8), 11);
    EXPECT_EQ(edesel::ring_code(3, -8), 11);
}

TEST(ModelSearch, wrapped_time_keeps_its_sign) {
    EXPECT_DOUBLE_EQ(edesel::wrapped_ps(67.338, 75.318, 125), 7.98);
    EXPECT_DOUBLE_EQ(edesel::wrapped_ps(75.318, 67.338, 125), -7.98);
    EXPECT_NEAR(edesel::wrapped_ps(122.0, 5.0, 125), 8.0, 1e-12);
    EXPECT_NEAR(edesel::wrapped_ps(5.0, 122.0, 125), -8.0, 1e-12);
}

TEST(ModelRegisters, loop_fields_in_place) {
    // kp in [1:0], ki in [5:4], dead band in [11:8], as LOOP reads back
    EXPECT_EQ(edesel::reg::loop_setting(2, 3), 0x32u);
    EXPECT_EQ(edesel::reg::loop_setting(3, 2), 0x23u);
    EXPECT_EQ(edesel::reg::loop_setting(1, 0, 5), 0x501u);
    EXPECT_EQ(edesel::reg::loop_setting(edesel::reg::kp_reset, edesel::reg::ki_reset), 0x11u);
}
