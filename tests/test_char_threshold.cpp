#define CHAR_THRESHOLD_NO_MAIN
#include "char_threshold.cpp"

#include <array>
#include <map>
#include <sstream>

#include <gtest/gtest.h>

#include "scratch.hpp"

namespace {

const double vdd = 0.7;
const double cm = 0.55;
const std::map<std::string, double> crossing = {{"d0", 105}, {"e0", 136.25}, {"d1", 167.5}, {"e1", 198.75}};
const std::array<std::string, 4> names = {"d0", "d1", "e0", "e1"};

double clock_level(double t, double rise) {
    const double x = std::fmod(t - rise + 5 + 125 * 100, 125);
    if (x < 10) return vdd * x / 10;
    if (x < 62.5) return vdd;
    if (x < 72.5) return vdd * (1 - (x - 62.5) / 10);
    return 0;
}

// one slicer searched as the bench does it: a first period at the window's centre that is not
// counted, then a bisection of the window; a decision is 1 above the threshold, shifted by half
// the memory band against the previous decision
struct Search {
    explicit Search(double threshold) : threshold_mv(threshold) {}
    double threshold_mv;
    double band_mv = 0;
    double centre_mv = 0;
    double window_mv = 256;
    int steps = 10;
    std::vector<double> levels;
    std::vector<bool> decisions;

    void run() {
        double low = centre_mv - window_mv, high = centre_mv + window_mv;
        double level = centre_mv;
        bool previous = false;
        for (int period = 0; period <= steps; ++period) {
            levels.push_back(level);
            const bool one = level > threshold_mv + band_mv * (previous ? -0.5 : 0.5);
            decisions.push_back(one);
            previous = one;
            if (period > 0) (one ? high : low) = level;
            level = (low + high) / 2;
        }
    }
};

std::string write_searches(const scratch::Directory& directory, std::map<std::string, Search>& searches,
                           bool swap_d0_legs = false) {
    for (auto& [name, search] : searches) search.run();
    std::vector<std::vector<double>> rows;
    const double stop = 198.75 + 125 * 10 + 115;
    for (double t = 0; t <= stop; t += 0.5) {
        std::vector<double> row = {t * 1e-12};
        std::map<std::string, double> q;
        for (const std::string& name : names) {
            const Search& s = searches.at(name);
            const double c = crossing.at(name);
            // the level of period n holds from 85 ps after clock edge n - 1 to 85 ps after edge n
            int period = static_cast<int>(std::floor((t - c - 85) / 125)) + 1;
            period = std::max(0, std::min(period, static_cast<int>(s.levels.size()) - 1));
            const double input = s.levels[period] * 1e-3;
            double pos = cm + input / 2, neg = cm - input / 2;
            if (swap_d0_legs && name == "d0") std::swap(pos, neg);
            row.push_back(pos);
            row.push_back(neg);
            // q takes each decision 40 ps after its clock edge
            const int decided = static_cast<int>(std::floor((t - c - 40) / 125));
            q[name] = decided < 0 ? vdd / 2 : (s.decisions[std::min(decided, static_cast<int>(s.decisions.size()) - 1)] ? vdd : 0);
        }
        for (const std::string& name : names) row.push_back(q[name]);
        row.push_back(clock_level(t, crossing.at("d0")));
        row.push_back(clock_level(t, crossing.at("d1")));
        row.push_back(clock_level(t, crossing.at("e0")));
        row.push_back(clock_level(t, crossing.at("e1")));
        rows.push_back(row);
    }
    return scratch::write_table(directory.file("threshold.txt"),
                                {"time", "v(line_d0p)", "v(line_d0n)", "v(line_d1p)", "v(line_d1n)", "v(line_e0p)",
                                 "v(line_e0n)", "v(line_e1p)", "v(line_e1n)", "v(d0)", "v(d1)", "v(e0)", "v(e1)",
                                 "v(clk_dp)", "v(clk_dn)", "v(clk_ep)", "v(clk_en)"},
                                rows);
}

std::map<std::string, Search> four() {
    std::map<std::string, Search> searches;
    searches.emplace("d0", Search(12.3));
    searches.emplace("d1", Search(-7.7));
    searches.emplace("e0", Search(140.1));
    searches.emplace("e1", Search(-155.1));
    return searches;
}

char_threshold::Options options() {
    char_threshold::Options o;
    o.level = 96;
    o.vdd = vdd;
    o.start_ps = 225;
    return o;
}

double measured(const edesel::WaveTable& table, const std::string& name) {
    for (const auto& slicer : char_threshold::slicers)
        if (slicer.name == name)
            return char_threshold::flip(char_threshold::tests(table, slicer, options()), options(), name).threshold_mv;
    throw std::runtime_error("no slicer " + name);
}

}  // namespace

TEST(CharThreshold, known_thresholds_of_four_slicers) {
    scratch::Directory directory;
    auto searches = four();
    const auto table = edesel::read_wrdata(write_searches(directory, searches));
    for (const auto& [name, search] : searches)
        EXPECT_NEAR(measured(table, name), search.threshold_mv, 0.25) << name + " within half the last bracket";
}

TEST(CharThreshold, first_period_is_not_counted) {
    // the decision at the first edge (105 ps) sits before the start and would widen no bracket,
    // but a 1 there at the centre would pull e1's flip up if it were read
    scratch::Directory directory;
    auto searches = four();
    const auto table = edesel::read_wrdata(write_searches(directory, searches));
    const auto& e1 = char_threshold::slicers[3];
    EXPECT_TRUE(char_threshold::tests(table, e1, options()).size() == 10) << "ten bisection steps after the start";
}

TEST(CharThreshold, order_of_the_tests_does_not_matter) {
    const char_threshold::Options o = options();
    const std::vector<char_threshold::Test> down = {{64, true}, {32, true}, {16, false}, {24, true}, {20, false}};
    const std::vector<char_threshold::Test> up = {{20, false}, {24, true}, {16, false}, {32, true}, {64, true}};
    char_threshold::Options wide = o;
    wide.resolution_mv = 4;
    EXPECT_NEAR(char_threshold::flip(down, wide, "down").threshold_mv, 22, 1e-12) << "between 20 and 24";
    EXPECT_NEAR(char_threshold::flip(up, wide, "up").threshold_mv, 22, 1e-12) << "same tests in another order";
    EXPECT_NEAR(char_threshold::flip(down, wide, "down").gap_mv, 4, 1e-12) << "gap from the highest 0 to the lowest 1";
}

TEST(CharThreshold, crossed_legs_give_another_answer) {
    scratch::Directory directory;
    auto searches = four();
    const auto table = edesel::read_wrdata(write_searches(directory, searches, true));
    bool caught = false;
    try {
        caught = std::fabs(measured(table, "d0") - 12.3) > 1;
    } catch (const std::runtime_error&) {
        caught = true;
    }
    EXPECT_TRUE(caught) << "crossed legs must not read as the right threshold";
}

TEST(CharThreshold, memory_band_gives_its_middle) {
    const char_threshold::Options o = options();
    const std::vector<char_threshold::Test> one_way = {{-3, false}, {-2, false}, {-1, true}, {0, false},
                                                       {1, true}, {2, true}, {3, true}};
    const std::vector<char_threshold::Test> other_way = {{-3, false}, {-2, false}, {-1, false}, {0, true},
                                                         {1, false}, {2, true}, {3, true}};
    EXPECT_NEAR(char_threshold::flip(one_way, o, "a").threshold_mv, -0.5, 1e-12) << "band from -1 to 0";
    EXPECT_NEAR(char_threshold::flip(other_way, o, "b").threshold_mv, 0.5, 1e-12) << "band from 0 to 1";
    EXPECT_NEAR(char_threshold::flip(one_way, o, "a").gap_mv, -1, 1e-12) << "overlap as a negative gap";

    scratch::Directory directory;
    auto searches = four();
    searches.at("e0").band_mv = 1;
    const auto table = edesel::read_wrdata(write_searches(directory, searches));
    EXPECT_NEAR(measured(table, "e0"), 140.1, 0.5 + 0.25) << "within half the band and half the bracket";
}

TEST(CharThreshold, undecided_or_contradictory_decisions_fail) {
    const char_threshold::Options o = options();
    auto fails = [&](const std::vector<char_threshold::Test>& tests) {
        try {
            char_threshold::flip(tests, o, "x");
        } catch (const std::runtime_error&) {
            return true;
        }
        return false;
    };
    EXPECT_TRUE(fails({{-5, false}, {0, false}, {5, false}})) << "all zeros";
    EXPECT_TRUE(fails({{-5, true}, {0, true}, {5, true}})) << "all ones";
    EXPECT_TRUE(fails({{-5, false}, {0, false}, {5, true}})) << "bracket wider than the resolution";
    EXPECT_TRUE(fails({{-5, false}, {-4, true}, {0, true}, {1, false}, {2, true}})) << "band wider than the limit";
    EXPECT_TRUE(fails({{0, false}, {1, true}})) << "too few tests";
    EXPECT_TRUE(fails({})) << "no decision";

    scratch::Directory directory;
    auto searches = four();
    searches.at("d1").threshold_mv = 300;
    const auto table = edesel::read_wrdata(write_searches(directory, searches));
    bool caught = false;
    try {
        measured(table, "d1");
    } catch (const std::runtime_error&) {
        caught = true;
    }
    EXPECT_TRUE(caught) << "a flip outside the window must fail";
}

TEST(CharThreshold, bad_input_fails) {
    scratch::Directory directory;
    auto searches = four();
    const std::string waves = write_searches(directory, searches);
    const scratch::Run good = scratch::run_tool("char_threshold", waves + " --level 96 --vdd 0.7 --start-ps 225");
    EXPECT_TRUE(good.status == 0) << "tool ran: " + good.output;
    std::map<std::string, double> rows_read;
    std::istringstream lines(good.output);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream fields(line);
        std::string name;
        int level = 0;
        double threshold = 0;
        if (fields >> name >> level >> threshold && level == 96 && fields.eof()) rows_read[name] = threshold;
    }
    EXPECT_TRUE(rows_read.size() == 4) << "four rows of slicer, level and threshold: " + good.output;
    EXPECT_NEAR(rows_read["e0"], 140.1, 0.25) << "e0 row";
    EXPECT_NEAR(rows_read["d1"], -7.7, 0.25) << "d1 row";
    const std::vector<std::string> failing = {
        waves + " --level 128 --vdd 0.7",
        waves + " --level 2.5 --vdd 0.7",
        waves + " --level 96",
        waves + " --vdd 0.7",
        directory.file("none.txt") + " --level 96 --vdd 0.7",
        waves + " --level 96 --vdd 0.7 --start-ps 5000",
    };
    for (const std::string& arguments : failing)
        EXPECT_TRUE(scratch::run_tool("char_threshold", arguments).status != 0) << "must fail: " + arguments;

    std::vector<std::vector<double>> rows = {{0, 0.5, 0.5}, {1e-12, 0.5, 0.5}};
    scratch::write_table(directory.file("short.txt"), {"time", "v(line_d0p)", "v(line_d0n)"}, rows);
    EXPECT_TRUE(scratch::run_tool("char_threshold", directory.file("short.txt") + " --level 96 --vdd 0.7").status != 0)
        << "missing columns";
    std::ofstream(directory.file("garbled.txt")) << " time v(line_d0p)\n 0 0.5\n 1e-12 x\n";
    EXPECT_TRUE(scratch::run_tool("char_threshold", directory.file("garbled.txt") + " --level 96 --vdd 0.7").status != 0)
        << "garbled line";
}
