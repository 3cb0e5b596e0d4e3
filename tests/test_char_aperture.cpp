#define CHAR_APERTURE_NO_MAIN
#include "char_aperture.cpp"

#include <array>
#include <map>
#include <sstream>

#include <gtest/gtest.h>

#include "scratch.hpp"

namespace {

const double vdd = 0.7;
const double cm = 0.55;
const std::array<std::string, 4> names = {"d0", "d1", "e0", "e1"};
const std::map<std::string, double> crossing = {{"d0", 105}, {"e0", 136.25}, {"d1", 167.5}, {"e1", 198.75}};

double clock_level(double t, double rise) {
    const double x = std::fmod(t - rise + 5 + 125 * 100, 125);
    if (x < 10) return vdd * x / 10;
    if (x < 62.5) return vdd;
    if (x < 72.5) return vdd * (1 - (x - 62.5) / 10);
    return 0;
}

// a slicer whose effective instant is the given delay after its clock edge, searched as the bench
// does it: rising steps on odd periods and falling ones on even, each bisected on its own
struct Search {
    Search(double threshold, double rising, double falling) : threshold_mv(threshold), rising_ps(rising), falling_ps(falling) {}
    double threshold_mv;
    double rising_ps;
    double falling_ps;
    int periods = 20;
    std::vector<double> offsets;
    std::vector<bool> ones;

    void run() {
        double rise_low = -30, rise_high = 30, fall_low = -30, fall_high = 30;
        offsets.push_back(NAN);
        ones.push_back(false);
        for (int period = 1; period < periods; ++period) {
            const bool rising = period % 2 == 1;
            const double offset = rising ? (rise_low + rise_high) / 2 : (fall_low + fall_high) / 2;
            const bool seen = offset < (rising ? rising_ps : falling_ps);
            offsets.push_back(offset);
            ones.push_back(rising ? seen : !seen);
            if (rising) (seen ? rise_low : rise_high) = offset;
            else (seen ? fall_low : fall_high) = offset;
        }
    }

    // the line differential: 50 mV either side of the threshold, 15 ps ramps centred on each step
    double line_mv(double t, double clock) const {
        double level = threshold_mv - 50;
        for (int period = 1; period < periods; ++period) {
            const double centre = clock + 125 * period + offsets[period];
            const double target = threshold_mv + (period % 2 == 1 ? 50 : -50);
            if (t >= centre + 7.5) level = target;
            else if (t > centre - 7.5) return level + (target - level) * (t - centre + 7.5) / 15;
        }
        return level;
    }
};

std::map<std::string, Search> four() {
    std::map<std::string, Search> searches;
    searches.emplace("d0", Search(12.3, 3.7, 4.3));
    searches.emplace("d1", Search(-7.7, 2.0, 2.6));
    searches.emplace("e0", Search(40.1, 5.1, 4.9));
    searches.emplace("e1", Search(-55.0, -1.0, 0.4));
    return searches;
}

std::string write_searches(const scratch::Directory& directory, std::map<std::string, Search>& searches,
                           double glitch_at = -1) {
    for (auto& [name, search] : searches) search.run();
    std::vector<std::vector<double>> rows;
    const double stop = 198.75 + 125 * 19 + 120;
    for (double t = 0; t <= stop; t += 0.25) {
        std::vector<double> row = {t * 1e-12};
        std::map<std::string, double> q;
        for (const std::string& name : names) {
            const Search& s = searches.at(name);
            const double c = crossing.at(name);
            double input = s.line_mv(t, c) * 1e-3;
            if (name == "d0" && glitch_at > 0 && std::fabs(t - glitch_at) < 2) input -= 0.12;
            row.push_back(cm + input / 2);
            row.push_back(cm - input / 2);
            const int decided = static_cast<int>(std::floor((t - c - 40) / 125));
            q[name] = decided < 0 ? vdd / 2 : (s.ones[std::min(decided, s.periods - 1)] ? vdd : 0);
        }
        for (const std::string& name : names) row.push_back(q[name]);
        for (const char* name : {"d0", "d1", "e0", "e1"}) row.push_back(clock_level(t, crossing.at(name)));
        rows.push_back(row);
    }
    return scratch::write_table(directory.file("aperture.txt"),
                                {"time", "v(line_d0p)", "v(line_d0n)", "v(line_d1p)", "v(line_d1n)", "v(line_e0p)",
                                 "v(line_e0n)", "v(line_e1p)", "v(line_e1n)", "v(d0)", "v(d1)", "v(e0)", "v(e1)",
                                 "v(clk_dp)", "v(clk_dn)", "v(clk_ep)", "v(clk_en)"},
                                rows);
}

char_aperture::Options options() {
    char_aperture::Options o;
    o.vdd = vdd;
    o.start_ps = 225;
    o.level_mv = {{"d0", 12.3}, {"d1", -7.7}, {"e0", 40.1}, {"e1", -55.0}};
    return o;
}

char_aperture::Aperture measured(const edesel::WaveTable& table, const std::string& name, const char_aperture::Options& o) {
    for (const auto& slicer : char_aperture::slicers)
        if (slicer.name == name) return char_aperture::aperture(char_aperture::tests(table, slicer, o), o, name);
    throw std::runtime_error("no slicer " + name);
}

}  // namespace

TEST(CharAperture, known_apertures_of_four_slicers) {
    scratch::Directory directory;
    auto searches = four();
    const auto table = edesel::read_wrdata(write_searches(directory, searches));
    for (const auto& [name, search] : searches) {
        const auto result = measured(table, name, options());
        EXPECT_NEAR(result.rising_ps, search.rising_ps, 0.15) << name + " rising";
        EXPECT_NEAR(result.falling_ps, search.falling_ps, 0.15) << name + " falling";
        EXPECT_NEAR(result.mean_ps(), (search.rising_ps + search.falling_ps) / 2, 0.1) << name + " mean";
    }
}

TEST(CharAperture, wrong_level_or_edge_is_caught) {
    scratch::Directory directory;
    auto searches = four();
    const auto table = edesel::read_wrdata(write_searches(directory, searches));

    // a level 30 mV off moves the crossing by 4.5 ps on a 100 mV step of 15 ps
    char_aperture::Options shifted = options();
    shifted.level_mv["d0"] = 42.3;
    const auto result = measured(table, "d0", shifted);
    EXPECT_TRUE(std::fabs(result.rising_ps - 3.7) > 3 && std::fabs(result.falling_ps - 4.3) > 3)
        << "a wrong level reads as another instant";

    // a glitch that crosses the level twice more near one edge fails
    scratch::Directory other;
    auto glitched = four();
    const auto bad = edesel::read_wrdata(write_searches(other, glitched, crossing.at("d0") + 125 * 2 - 20));
    bool failed = false;
    try {
        measured(bad, "d0", options());
    } catch (const std::runtime_error& error) {
        failed = scratch::contains(error.what(), "two line crossings");
    }
    EXPECT_TRUE(failed) << "a glitch near a clock edge must fail";
}

TEST(CharAperture, undecided_or_contradictory_steps_fail) {
    const char_aperture::Options o = options();
    auto fails = [&](const std::vector<char_aperture::Test>& tests) {
        try {
            char_aperture::aperture(tests, o, "x");
        } catch (const std::runtime_error&) {
            return true;
        }
        return false;
    };
    const std::vector<char_aperture::Test> good = {{3, true, true}, {3.5, true, false}, {4, false, true}, {4.5, false, false}};
    EXPECT_TRUE(!fails(good)) << "consistent steps pass";
    EXPECT_NEAR(char_aperture::aperture(good, o, "x").mean_ps(), (3.25 + 4.25) / 2, 1e-12) << "mean of both edges";
    EXPECT_TRUE(fails({{3, true, true}, {4, true, true}, {4, false, true}, {5, false, false}}))
        << "rising never missed";
    EXPECT_TRUE(fails({{3, true, true}, {5, true, false}, {4, false, true}, {4.5, false, false}}))
        << "bracket too wide";
    EXPECT_TRUE(fails({{5, true, true}, {3, true, false}, {4, false, true}, {4.5, false, false}}))
        << "seen after missed";
    EXPECT_TRUE(fails({{3, true, true}, {3.5, true, false}})) << "no falling step";
}

TEST(CharAperture, bad_input_fails) {
    scratch::Directory directory;
    auto searches = four();
    const std::string waves = write_searches(directory, searches);
    const std::string levels = " --level-d0 12.3 --level-d1 -7.7 --level-e0 40.1 --level-e1 -55";
    const scratch::Run good = scratch::run_tool("char_aperture", waves + " --vdd 0.7 --start-ps 225" + levels);
    EXPECT_TRUE(good.status == 0) << "tool ran: " + good.output;
    const std::size_t at = good.output.find("aperture_ps");
    ASSERT_TRUE(at != std::string::npos) << "aperture line: " + good.output;
    std::istringstream line(good.output.substr(at));
    std::string key, name;
    double value = 0;
    line >> key;
    std::map<std::string, double> read;
    while (line >> name >> value) read[name] = value;
    EXPECT_NEAR(read["d0"], 4.0, 0.1) << "d0 in the line";
    EXPECT_NEAR(read["e1"], -0.3, 0.1) << "e1 in the line, negative";
    const std::vector<std::string> failing = {
        waves + " --start-ps 225" + levels,
        waves + " --vdd 0.7 --level-d0 12.3 --level-d1 -7.7 --level-e0 40.1",
        directory.file("none.txt") + " --vdd 0.7" + levels,
    };
    for (const std::string& arguments : failing)
        EXPECT_TRUE(scratch::run_tool("char_aperture", arguments).status != 0) << "must fail: " + arguments;
}
