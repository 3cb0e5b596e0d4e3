#define SLICER_OFFSET_SUMMARY_NO_MAIN
#include "slicer_offset_summary.cpp"

#include <gtest/gtest.h>

#include <sstream>

namespace {

std::string seed_line(long seed, const std::vector<int>& levels, const std::vector<double>& residuals, double cpu = 8) {
    std::ostringstream line;
    line << "seed " << seed << " cpu_s " << cpu;
    for (std::size_t i = 0; i < 4; ++i)
        line << " level_" << slicer_offset::slicers[i] << " " << levels[i] << " residual_mv_"
             << slicer_offset::slicers[i] << " " << residuals[i];
    return line.str() + "\n";
}

slicer_offset::Summary summary_of(const std::string& text) {
    std::istringstream in(text);
    return slicer_offset::summarise(in);
}

const std::vector<int> centre = {30, 33, 28, 35};

}  // namespace

TEST(SlicerOffsetSummary, WorstSlicerOfOneSeedByMagnitude) {
    const auto s = summary_of(seed_line(1, centre, {4.2, -7.3, 0.6, 6.1}));
    EXPECT_DOUBLE_EQ(s.residual_mv, 7.3);
    EXPECT_EQ(s.seeds.size(), 1u);
    EXPECT_EQ(s.seeds[0].worst, 1);
    EXPECT_DOUBLE_EQ(s.seeds[0].residual_mv[1], -7.3);
}

TEST(SlicerOffsetSummary, WorstSlicerFirstOrLast) {
    EXPECT_EQ(summary_of(seed_line(1, centre, {-9.5, 2, 3, 4})).seeds[0].worst, 0);
    EXPECT_EQ(summary_of(seed_line(1, centre, {2, 3, 4, 9.5})).seeds[0].worst, 3);
    EXPECT_DOUBLE_EQ(summary_of(seed_line(1, centre, {2, 3, 4, -9.5})).residual_mv, 9.5);
}

TEST(SlicerOffsetSummary, WorstSeedInEitherOrder) {
    const std::string small = seed_line(3, centre, {1, -2, 1.5, 0.5});
    const std::string large = seed_line(7, {12, 33, 28, 35}, {1, 2, -8.25, 0.5});
    for (const std::string& text : {small + large, large + small}) {
        const auto s = summary_of(text);
        EXPECT_DOUBLE_EQ(s.residual_mv, 8.25);
        EXPECT_EQ(s.seeds[s.worst_seed].number, 7);
        EXPECT_EQ(s.seeds.size(), 2u);
    }
}

TEST(SlicerOffsetSummary, CpuTimeAddsUp) {
    const auto s = summary_of(seed_line(1, centre, {1, 1, 1, 1}, 8.5) + seed_line(2, centre, {1, 1, 1, 1}, 9.25));
    EXPECT_DOUBLE_EQ(s.cpu_s, 17.75);
}

TEST(SlicerOffsetSummary, LevelToCode) {
    EXPECT_EQ(slicer_offset::level_code(32), 0);
    EXPECT_EQ(slicer_offset::level_code(63), 31);
    EXPECT_EQ(slicer_offset::level_code(31), 32);
    EXPECT_EQ(slicer_offset::level_code(0), 63);
    EXPECT_EQ(slicer_offset::level_code(16), 47);
}

TEST(SlicerOffsetSummary, PinnedTrimsAndMargin) {
    const auto s = summary_of(seed_line(1, {0, 33, 61, 35}, {1, 1, 1, 1}) + seed_line(2, {30, 63, 28, 5}, {1, 1, 1, 1}));
    EXPECT_EQ(s.pinned, 2);
    EXPECT_EQ(s.level_margin, 0);
    const auto free = summary_of(seed_line(1, {4, 33, 61, 35}, {1, 1, 1, 1}));
    EXPECT_EQ(free.pinned, 0);
    EXPECT_EQ(free.level_margin, 2);
}

TEST(SlicerOffsetSummary, FiguresOfTheWorstSeed) {
    const auto s = summary_of(seed_line(4, {20, 33, 58, 35}, {1, 2, -6.5, 0.5}) + seed_line(5, centre, {1, 1, 1, 1}));
    char buffer[2048] = {};
    std::FILE* out = fmemopen(buffer, sizeof buffer, "w");
    ASSERT_NE(out, nullptr);
    slicer_offset::print_figures(out, s);
    std::fclose(out);
    const std::string text = buffer;
    EXPECT_NE(text.find("residual_mv = 6.500\n"), std::string::npos);
    EXPECT_NE(text.find("seeds = 2\n"), std::string::npos);
    EXPECT_NE(text.find("worst_seed = 4\n"), std::string::npos);
    EXPECT_NE(text.find("worst_slicer_residual_signed_mv = -6.500\n"), std::string::npos);
    EXPECT_NE(text.find("worst_level = 58\n"), std::string::npos);
    EXPECT_NE(text.find("worst_code = 26\n"), std::string::npos);
    EXPECT_NE(text.find("worst_levels_from_high_end = 5\n"), std::string::npos);
    EXPECT_NE(text.find("worst_seed_level_margin = 5\n"), std::string::npos);
}

TEST(SlicerOffsetSummary, TableHoldsEverySeed) {
    const auto s = summary_of(seed_line(4, {20, 33, 58, 35}, {1, 2, -6.5, 0.5}) + seed_line(5, centre, {1, 1, 1, 1}));
    std::ostringstream table;
    slicer_offset::write_table(table, s);
    EXPECT_NE(table.str().find("\n4 e0 6.500 1.000 20 43 2.000 33 1 -6.500 58 26 0.500 35 3\n"), std::string::npos);
    EXPECT_NE(table.str().find("\n5 d0 1.000 "), std::string::npos);
}

TEST(SlicerOffsetSummary, MissingOrGarbledInputFails) {
    const std::string good = seed_line(1, centre, {1, 2, 3, 4});
    EXPECT_THROW(summary_of(""), std::runtime_error);
    EXPECT_THROW(summary_of("\n  \n"), std::runtime_error);
    EXPECT_THROW(summary_of(good + good), std::runtime_error);
    EXPECT_THROW(summary_of("seed 1 cpu_s 8 level_d0 30 residual_mv_d0 1\n"), std::runtime_error);
    EXPECT_THROW(summary_of(good.substr(0, good.size() - 4) + "\n"), std::runtime_error);
    EXPECT_THROW(summary_of(seed_line(1, centre, {1, 2, 3, 4}).replace(0, 6, "seed x")), std::runtime_error);
    EXPECT_THROW(summary_of(seed_line(1, {30, 64, 28, 35}, {1, 2, 3, 4})), std::runtime_error);
    EXPECT_THROW(summary_of(seed_line(1, {30, 33, -1, 35}, {1, 2, 3, 4})), std::runtime_error);
    EXPECT_THROW(summary_of(seed_line(1, {30, 33, 28, 35}, {1, 2, 3, 4}) + "garbage\n"), std::runtime_error);
    EXPECT_THROW(summary_of(good.substr(0, good.size() - 1) + " extra 1\n"), std::runtime_error);
    std::string nan_residual = seed_line(1, centre, {1, 2, 3, 4});
    nan_residual.replace(nan_residual.find("residual_mv_e1 4"), 16, "residual_mv_e1 nan");
    EXPECT_THROW(summary_of(nan_residual), std::runtime_error);
}
