#define SLICER_OFFSET_SUMMARY_NO_MAIN
#include "slicer_offset_summary.cpp"

#include <gtest/gtest.h>

#include <sstream>

namespace {

struct Line {
    long seed = 1;
    double cpu = 8;
    int cos = 58;
    int shifted_cos = 52;
    double idle_64 = 16;
    double idle_trimmed = 10;
    double idle_shifted = -2;
    std::vector<int> levels = {60, 64, 66, 70};
    std::vector<int> shifted = {72, 76, 78, 82};
    std::vector<double> residuals = {1, 1, 1, 1};
    bool gain = true;

    std::string text() const {
        std::ostringstream out;
        out << "seed " << seed << " cpu_s " << cpu << " cos " << cos << " idle_64_mv " << idle_64
            << " idle_trimmed_mv " << idle_trimmed;
        if (gain) out << " shifted_cos " << shifted_cos << " idle_shifted_mv " << idle_shifted;
        for (std::size_t i = 0; i < 4; ++i) {
            const std::string& name = slicer_offset::slicers[i];
            out << " level_" << name << " " << levels[i] << " residual_mv_" << name << " " << residuals[i];
            if (gain) out << " shifted_level_" << name << " " << shifted[i];
        }
        return out.str() + "\n";
    }
};

slicer_offset::Summary summary_of(const std::string& text) {
    std::istringstream in(text);
    return slicer_offset::summarise(in);
}

std::string figures_of(const slicer_offset::Summary& s) {
    char buffer[4096] = {};
    std::FILE* out = fmemopen(buffer, sizeof buffer, "w");
    slicer_offset::print_figures(out, s);
    std::fclose(out);
    return buffer;
}

Line with_residuals(long seed, std::vector<double> residuals) {
    Line line;
    line.seed = seed;
    line.residuals = residuals;
    return line;
}

}  // namespace

TEST(SlicerOffsetSummary, WorstSlicerOfOneSeedByMagnitude) {
    const auto s = summary_of(with_residuals(1, {4.2, -7.3, 0.6, 6.1}).text());
    EXPECT_DOUBLE_EQ(s.residual_mv, 7.3);
    EXPECT_EQ(s.seeds[0].worst, 1);
    EXPECT_DOUBLE_EQ(s.seeds[0].residual_mv[1], -7.3);
}

TEST(SlicerOffsetSummary, WorstSlicerFirstOrLast) {
    EXPECT_EQ(summary_of(with_residuals(1, {-9.5, 2, 3, 4}).text()).seeds[0].worst, 0);
    EXPECT_EQ(summary_of(with_residuals(1, {2, 3, 4, 9.5}).text()).seeds[0].worst, 3);
    EXPECT_DOUBLE_EQ(summary_of(with_residuals(1, {2, 3, 4, -9.5}).text()).residual_mv, 9.5);
}

TEST(SlicerOffsetSummary, WorstSeedInEitherOrder) {
    const std::string small = with_residuals(3, {1, -2, 1.5, 0.5}).text();
    const std::string large = with_residuals(7, {1, 2, -8.25, 0.5}).text();
    for (const std::string& text : {small + large, large + small}) {
        const auto s = summary_of(text);
        EXPECT_DOUBLE_EQ(s.residual_mv, 8.25);
        EXPECT_EQ(s.seeds[s.worst_seed].number, 7);
        const std::string figures = figures_of(s);
        EXPECT_NE(figures.find("worst_seed = 7\n"), std::string::npos);
        EXPECT_NE(figures.find("worst_slicer_residual_signed_mv = -8.250\n"), std::string::npos);
    }
}

// the CTLE output fell by 12 mV and every level rose by 12, so the gain is 1 mV a level
TEST(SlicerOffsetSummary, TrimGainFromTheShiftedSearch) {
    Line line;
    line.residuals = {1.5, 0.5, 2, 0};
    const auto s = summary_of(line.text());
    EXPECT_DOUBLE_EQ(s.gain_mv, 1.0);
    EXPECT_EQ(s.gain_slicers, 4);
    EXPECT_DOUBLE_EQ(s.seeds[0].own_offset_mv[0], 1.5 - 4);
    EXPECT_DOUBLE_EQ(s.seeds[0].own_offset_mv[3], 0 + 6);
    EXPECT_NE(figures_of(s).find("trim_gain_mv = 1.000\n"), std::string::npos);

    line.shifted = {66, 70, 72, 76};
    const auto steeper = summary_of(line.text());
    EXPECT_DOUBLE_EQ(steeper.gain_mv, 2.0);
    EXPECT_DOUBLE_EQ(steeper.seeds[0].own_offset_mv[0], 1.5 - 8);
}

// moves of 1, 3, 5 and 3 levels for 6 mV pool to 2 mV a level, where the mean of the four
// ratios would give 2.8
TEST(SlicerOffsetSummary, GainPooledOverTheSlicers) {
    Line line;
    line.idle_trimmed = 10;
    line.idle_shifted = 4;
    line.shifted = {61, 67, 71, 73};
    EXPECT_DOUBLE_EQ(summary_of(line.text()).gain_mv, 2.0);

    // the CTLE output rose, so the levels fell
    line.idle_shifted = 16;
    line.shifted = {59, 61, 61, 67};
    EXPECT_DOUBLE_EQ(summary_of(line.text()).gain_mv, 2.0);
}

// own offsets -20, -4, 6 and 36 mV about a median of 1 mV
TEST(SlicerOffsetSummary, DistanceFromTheMedian) {
    Line line;
    line.levels = {44, 60, 70, 100};
    line.shifted = {56, 72, 82, 112};
    line.residuals = {0, 0, 0, 0};
    const auto s = summary_of(line.text());
    EXPECT_DOUBLE_EQ(s.seeds[0].median_mv, 1.0);
    EXPECT_EQ(s.seeds[0].farthest, 3);
    EXPECT_DOUBLE_EQ(s.median_distance_mv, 35.0);

    Line below = line;
    below.seed = 2;
    below.levels = {4, 60, 70, 80};
    below.shifted = {16, 72, 82, 92};
    for (const std::string& text : {line.text() + below.text(), below.text() + line.text()}) {
        const auto both = summary_of(text);
        EXPECT_DOUBLE_EQ(both.median_distance_mv, 61.0);
        EXPECT_EQ(both.seeds[both.farthest_seed].number, 2);
        EXPECT_NE(figures_of(both).find("median_distance_mv = 61.000\n"), std::string::npos);
    }
}

TEST(SlicerOffsetSummary, PinnedOrWrongWayLevelsDoNotCount) {
    Line line;
    line.levels = {60, 64, 66, 120};
    line.shifted = {72, 80, 84, 127};
    const auto s = summary_of(line.text());
    EXPECT_FALSE(s.seeds[0].gain_measured[3]);
    EXPECT_EQ(s.gain_slicers, 3);
    EXPECT_DOUBLE_EQ(s.gain_mv, 36.0 / 46);

    line.shifted = {72, 60, 78, 82};
    const auto wrong = summary_of(line.text());
    EXPECT_FALSE(wrong.seeds[0].gain_measured[1]);
    EXPECT_DOUBLE_EQ(wrong.gain_mv, 1.0);
}

TEST(SlicerOffsetSummary, SeedsWithoutGainSearchTakeTheMeasuredGain) {
    Line measured;
    measured.shifted = {66, 70, 72, 76};
    Line plain;
    plain.seed = 2;
    plain.gain = false;
    plain.levels = {60, 64, 66, 100};
    plain.residuals = {0, 0, 0, 0};
    for (const std::string& text : {measured.text() + plain.text(), plain.text() + measured.text()}) {
        const auto s = summary_of(text);
        const auto& seed = s.seeds[s.seeds[0].number == 2 ? 0 : 1];
        EXPECT_DOUBLE_EQ(seed.own_offset_mv[3], 72.0);
        EXPECT_EQ(s.gain_slicers, 4);
    }
    EXPECT_THROW(summary_of(plain.text()), std::runtime_error);
    Line pinned;
    pinned.shifted = {127, 127, 127, 127};
    EXPECT_THROW(summary_of(pinned.text()), std::runtime_error);
    EXPECT_THROW(summary_of(measured.text().replace(measured.text().find(" shifted_level_e1 76"), 20, "")),
                 std::runtime_error);
}

TEST(SlicerOffsetSummary, ShareOfTheCtle) {
    Line first, second, third;
    first.idle_64 = 10;
    second.seed = 2;
    second.idle_64 = 20;
    third.seed = 3;
    third.idle_64 = 30;
    const auto s = summary_of(first.text() + second.text() + third.text());
    EXPECT_DOUBLE_EQ(s.ctle_share_mean_mv, 20.0);
    EXPECT_DOUBLE_EQ(s.ctle_share_sigma_mv, 10.0);
    EXPECT_NE(figures_of(s).find("ctle_share_sigma_mv = 10.000\n"), std::string::npos);
    EXPECT_EQ(figures_of(summary_of(first.text())).find("ctle_share_sigma_mv"), std::string::npos);
}

TEST(SlicerOffsetSummary, CodesOfTheWorstSeed) {
    Line quiet;
    Line worst = with_residuals(4, {1, 2, -6.5, 0.5});
    worst.cos = 100;
    worst.shifted_cos = 94;
    worst.levels = {20, 33, 125, 64};
    worst.shifted = {32, 45, 127, 76};
    const std::string figures = figures_of(summary_of(quiet.text() + worst.text()));
    EXPECT_NE(figures.find("worst_seed_cos = 100\n"), std::string::npos);
    EXPECT_NE(figures.find("worst_seed_cos_from_high = 27\n"), std::string::npos);
    EXPECT_NE(figures.find("worst_seed_level_d0_from_low = 20\n"), std::string::npos);
    EXPECT_NE(figures.find("worst_seed_level_e0 = 125\n"), std::string::npos);
    EXPECT_NE(figures.find("worst_seed_level_e0_from_high = 2\n"), std::string::npos);
    EXPECT_NE(figures.find("code_margin = 2\n"), std::string::npos);
    EXPECT_NE(figures.find("pinned_trims = 0\n"), std::string::npos);
}

TEST(SlicerOffsetSummary, PinnedTrims) {
    Line line;
    line.levels = {0, 64, 66, 127};
    line.shifted = {12, 76, 78, 127};
    line.cos = 0;
    line.shifted_cos = 6;
    const auto s = summary_of(line.text());
    EXPECT_EQ(s.pinned, 3);
    EXPECT_EQ(s.level_margin, 0);
}

TEST(SlicerOffsetSummary, CpuTimeAddsUp) {
    Line first, second;
    first.cpu = 8.5;
    second.seed = 2;
    second.cpu = 9.25;
    const auto s = summary_of(first.text() + second.text());
    EXPECT_DOUBLE_EQ(s.cpu_s, 17.75);
    EXPECT_DOUBLE_EQ(s.largest_seed_cpu_s, 9.25);
}

TEST(SlicerOffsetSummary, StartPointCountsOnceInCpuTime) {
    Line first, second;
    first.cpu = 8.5;
    second.seed = 2;
    second.cpu = 9.3;
    const auto s = summary_of(first.text() + "start cpu_s 1.5\n" + second.text());
    EXPECT_DOUBLE_EQ(s.start_cpu_s, 1.5);
    EXPECT_DOUBLE_EQ(s.cpu_s, 19.3);
    EXPECT_DOUBLE_EQ(s.largest_seed_cpu_s, 9.3);
    EXPECT_NE(figures_of(s).find("offset_cpu_s = 19.3\nlargest_seed_cpu_s = 9.3\nstart_cpu_s = 1.5\n"), std::string::npos);
}

TEST(SlicerOffsetSummary, GarbledStartLineFails) {
    const std::string good = Line().text();
    EXPECT_THROW(summary_of(good + "start cpu_s\n"), std::runtime_error);
    EXPECT_THROW(summary_of(good + "start cpu_s x\n"), std::runtime_error);
    EXPECT_THROW(summary_of(good + "start cpu_s -1\n"), std::runtime_error);
    EXPECT_THROW(summary_of(good + "start seed 1\n"), std::runtime_error);
    EXPECT_THROW(summary_of(good + "start cpu_s 1 extra 2\n"), std::runtime_error);
    EXPECT_THROW(summary_of(good + "start cpu_s 1\nstart cpu_s 2\n"), std::runtime_error);
    EXPECT_THROW(summary_of("start cpu_s 1\n"), std::runtime_error);
}

TEST(SlicerOffsetSummary, TableHoldsEverySeed) {
    Line line = with_residuals(4, {1, 2, -6.5, 0.5});
    std::ostringstream table;
    slicer_offset::write_table(table, summary_of(line.text()));
    EXPECT_NE(table.str().find("\n4 e0 6.500 58 16.000 10.000 1.000 60 -3.000 2.000 64 2.000 "), std::string::npos);
}

TEST(SlicerOffsetSummary, MissingOrGarbledInputFails) {
    const std::string good = Line().text();
    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        text.replace(text.find(from), from.size(), to);
        return text;
    };
    EXPECT_THROW(summary_of(""), std::runtime_error);
    EXPECT_THROW(summary_of("\n  \n"), std::runtime_error);
    EXPECT_THROW(summary_of(good + good), std::runtime_error);
    EXPECT_THROW(summary_of("seed 1 cpu_s 8 cos 58\n"), std::runtime_error);
    EXPECT_THROW(summary_of(good.substr(0, good.size() - 4) + "\n"), std::runtime_error);
    EXPECT_THROW(summary_of(replaced("seed 1", "seed x")), std::runtime_error);
    EXPECT_THROW(summary_of(replaced("level_d1 64", "level_d1 128")), std::runtime_error);
    EXPECT_THROW(summary_of(replaced("level_e0 66", "level_e0 -1")), std::runtime_error);
    EXPECT_THROW(summary_of(replaced("cos 58", "cos 58.5")), std::runtime_error);
    EXPECT_THROW(summary_of(replaced("shifted_cos 52", "shifted_cos 58")), std::runtime_error);
    EXPECT_THROW(summary_of(replaced("residual_mv_e1 1", "residual_mv_e1 nan")), std::runtime_error);
    EXPECT_THROW(summary_of(replaced("idle_64_mv 16", "idle_64_mv")), std::runtime_error);
    EXPECT_THROW(summary_of(good + "garbage\n"), std::runtime_error);
    EXPECT_THROW(summary_of(good.substr(0, good.size() - 1) + " extra 1\n"), std::runtime_error);
}
