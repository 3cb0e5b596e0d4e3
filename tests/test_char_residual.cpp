#define CHAR_RESIDUAL_NO_MAIN
#include "char_residual.cpp"

#include <array>
#include <map>

#include <gtest/gtest.h>

#include "scratch.hpp"

namespace {

const double vdd = 0.7;
const double idle_mv = 21.0;
const std::array<std::string, 4> names = {"d0", "d1", "e0", "e1"};
const std::map<std::string, double> crossing = {{"d0", 105}, {"e0", 136.25}, {"d1", 167.5}, {"e1", 198.75}};

double clock_level(double t, double rise) {
    const double x = std::fmod(t - rise + 5 + 125 * 100, 125);
    if (x < 10) return vdd * x / 10;
    if (x < 62.5) return vdd;
    if (x < 72.5) return vdd * (1 - (x - 62.5) / 10);
    return 0;
}

// the CTLE differential: idle until 500 ps, then -20 mV from idle, then a ramp of 40 mV over
// 3.5 ns from 850 ps; each slicer decides 1 above its own flip, given in mV from idle
double ctle_mv(double t) {
    if (t < 500) return idle_mv;
    if (t < 850) return idle_mv - 20;
    return idle_mv - 20 + 40 * std::min(1.0, (t - 850) / 3500);
}

std::string write_run(const scratch::Directory& directory, const std::map<std::string, double>& flips) {
    std::vector<std::vector<double>> rows;
    std::map<std::string, double> q;
    for (const std::string& name : names) q[name] = 0;
    for (double t = 0; t <= 4450; t += 0.5) {
        for (const std::string& name : names) {
            // the decision of each clock edge appears 40 ps after it
            const double c = crossing.at(name);
            const double since = std::fmod(t - c + 125 * 100, 125);
            if (t > c + 40 && since >= 40 && since < 40.5) {
                const double sampled = ctle_mv(t - 40) - idle_mv;
                q[name] = sampled > flips.at(name) ? vdd : 0;
            }
        }
        const double difference = ctle_mv(t) * 1e-3;
        std::vector<double> row = {t * 1e-12, 0.55 + difference / 2, 0.55 - difference / 2};
        for (const std::string& name : names) row.push_back(q[name]);
        row.push_back(clock_level(t, crossing.at("d0")));
        row.push_back(clock_level(t, crossing.at("d1")));
        row.push_back(clock_level(t, crossing.at("e0")));
        row.push_back(clock_level(t, crossing.at("e1")));
        rows.push_back(row);
    }
    return scratch::write_table(directory.file("residual.txt"),
                                {"time", "v(ctlep)", "v(ctlen)", "v(d0)", "v(d1)", "v(e0)", "v(e1)", "v(clk_dp)",
                                 "v(clk_dn)", "v(clk_ep)", "v(clk_en)"},
                                rows);
}

char_residual::Options options() {
    char_residual::Options o;
    o.vdd = vdd;
    o.idle_from_ps = 225;
    o.idle_to_ps = 475;
    o.ramp_from_ps = 850;
    return o;
}

}  // namespace

TEST(CharResidual, known_residuals_and_the_worst_either_way) {
    scratch::Directory directory;
    const std::map<std::string, double> flips = {{"d0", 4.2}, {"d1", -7.3}, {"e0", 0.6}, {"e1", 6.1}};
    const auto r = char_residual::measure(edesel::read_wrdata(write_run(directory, flips)), options());
    EXPECT_NEAR(r.idle_mv, idle_mv, 0.01) << "idle";
    for (std::size_t i = 0; i < names.size(); ++i)
        EXPECT_NEAR(r.residual_mv[i], flips.at(names[i]), 0.8) << names[i] + " within half a ramp step";
    EXPECT_NEAR(r.worst_mv, -7.3, 0.8) << "worst is the negative one";

    scratch::Directory other;
    const std::map<std::string, double> swapped = {{"d0", 4.2}, {"d1", 7.3}, {"e0", 0.6}, {"e1", -6.1}};
    const auto s = char_residual::measure(edesel::read_wrdata(write_run(other, swapped)), options());
    EXPECT_NEAR(s.worst_mv, 7.3, 0.8) << "worst is the positive one";
}

TEST(CharResidual, flip_outside_the_ramp_fails) {
    for (double outside : {-25.0, 25.0}) {
        scratch::Directory directory;
        const std::map<std::string, double> flips = {{"d0", 0}, {"d1", 0}, {"e0", outside}, {"e1", 0}};
        bool failed = false;
        try {
            char_residual::measure(edesel::read_wrdata(write_run(directory, flips)), options());
        } catch (const std::runtime_error& error) {
            failed = scratch::contains(error.what(), "outside the ramp");
        }
        EXPECT_TRUE(failed) << "a flip at " + std::to_string(outside) + " mV must fail";
    }
}

TEST(CharResidual, flip_outside_the_ramp_gives_the_ramp_end_as_a_bound) {
    for (double outside : {-25.0, 25.0}) {
        scratch::Directory directory;
        const std::map<std::string, double> flips = {{"d0", 3.0}, {"d1", 0}, {"e0", outside}, {"e1", -2.0}};
        char_residual::Options o = options();
        o.bound_outside = true;
        const auto r = char_residual::measure(edesel::read_wrdata(write_run(directory, flips)), o);
        const double end = outside < 0 ? -20.0 : 20.0;
        EXPECT_NEAR(r.residual_mv[2], end, 1.5) << "e0 at the last read before the ramp end it lies past";
        EXPECT_NEAR(r.residual_mv[0], 3.0, 0.8) << "d0 still measured";
        EXPECT_NEAR(r.worst_mv, end, 1.5) << "the bound is the worst";
        EXPECT_EQ(r.unbracketed, 1);
    }
}

TEST(CharResidual, tool_prints_the_figures_and_bad_input_fails) {
    scratch::Directory directory;
    const std::string waves = write_run(directory, {{"d0", 4.2}, {"d1", -7.3}, {"e0", 0.6}, {"e1", 6.1}});
    const std::string arguments = " --vdd 0.7 --idle-from-ps 225 --idle-to-ps 475 --ramp-from-ps 850";
    const scratch::Run run = scratch::run_tool("char_residual", waves + arguments);
    EXPECT_TRUE(run.status == 0) << "tool ran: " + run.output;
    EXPECT_NEAR(scratch::printed(run.output, "residual_mv_d1"), -7.3, 0.8) << "signed figure";
    EXPECT_NEAR(scratch::printed(run.output, "residual_mv"), 7.3, 0.8) << "largest magnitude, positive";
    const scratch::Run bounded = scratch::run_tool("char_residual", waves + arguments + " --outside-ramp bound");
    EXPECT_TRUE(bounded.status == 0) << "tool ran: " + bounded.output;
    EXPECT_EQ(scratch::printed(bounded.output, "unbracketed"), 0) << "every flip on the ramp";
    const std::vector<std::string> failing = {
        waves + " --vdd 0.7 --idle-from-ps 225 --idle-to-ps 475",
        waves + " --vdd 0.7 --idle-from-ps 225 --idle-to-ps 900 --ramp-from-ps 850",
        waves + " --vdd 0.7 --idle-from-ps 225 --idle-to-ps 475 --ramp-from-ps 9000",
        directory.file("none.txt") + arguments,
        waves + arguments + " --outside-ramp maybe",
    };
    for (const std::string& bad : failing)
        EXPECT_TRUE(scratch::run_tool("char_residual", bad).status != 0) << "must fail: " + bad;
    std::vector<std::vector<double>> rows = {{0, 0.5, 0.5}, {1e-12, 0.5, 0.5}};
    scratch::write_table(directory.file("short.txt"), {"time", "v(ctlep)", "v(ctlen)"}, rows);
    EXPECT_TRUE(scratch::run_tool("char_residual", directory.file("short.txt") + arguments).status != 0)
        << "missing columns";
}
