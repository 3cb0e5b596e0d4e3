#define CHAR_PULSE_NO_MAIN
#include "char_pulse.cpp"

#include <map>
#include <sstream>

#include <gtest/gtest.h>

#include "scratch.hpp"

namespace {

const double ps = 1e-12;
const std::string small_options = " --small-plus-ps 5625 --small-minus-ps 6625 --small-length-ps 1000 --small-amplitude-mv 100";

// a main cursor of 150 mV at 240 ps and a second bump of 120 mV at 500 ps, in either order
double shape(double t_ps, bool larger_first) {
    auto bump = [](double t, double centre, double height) {
        const double distance = t - centre;
        return std::fabs(distance) < 60 ? height * std::pow(std::cos(M_PI * distance / 120), 2) : 0.0;
    };
    const double first = larger_first ? 150 : 120;
    const double second = larger_first ? 120 : 150;
    return bump(t_ps, 240, first) + bump(t_ps, 500, second) - bump(t_ps, 800, 10);
}

struct Record {
    double idle_mv = 20;
    double plus_ps = 625;
    double minus_ps = 3125;
    double small_plus_ps = 5625;
    double small_minus_ps = 6625;
    double small_scale = 0.25;
    double stop_ps = 7625;
    bool larger_first = true;
    bool swap_legs = false;
    double saturation_mv = INFINITY;
};

// ctlep and ctlen about a common mode, the full pulses through a tanh compression and the small
// ones linear, with an even-order term that the half difference cancels
std::string write_record(const scratch::Directory& directory, const Record& r) {
    std::vector<std::vector<double>> rows;
    for (double t = 0; t <= r.stop_ps + 1e-9; t += (static_cast<long>(t) % 7 == 0 ? 0.7 : 1.3)) {
        const double full = shape(t - r.plus_ps, r.larger_first) - shape(t - r.minus_ps, r.larger_first);
        const double compressed = std::isfinite(r.saturation_mv) ? r.saturation_mv * std::tanh(full / r.saturation_mv) : full;
        const double small = r.small_scale * (shape(t - r.small_plus_ps, r.larger_first) - shape(t - r.small_minus_ps, r.larger_first));
        const double output = compressed + small;
        const double difference = r.idle_mv + output + 0.002 * output * output;
        const double cm = 0.55 + 0.01 * std::sin(t / 50);
        double pos = cm + difference * 0.5e-3, neg = cm - difference * 0.5e-3;
        if (r.swap_legs) std::swap(pos, neg);
        rows.push_back({t * ps, pos, neg});
    }
    return scratch::write_table(directory.file("waves.txt"), {"time", "v(ctlep)", "v(ctlen)"}, rows);
}

char_pulse::Options options(const scratch::Directory& directory) {
    char_pulse::Options o;
    o.plus_ps = 625;
    o.minus_ps = 3125;
    o.length_ps = 2500;
    o.idle_from_ps = 250;
    o.idle_to_ps = 625;
    o.launch_ps = 0;
    o.small_plus_ps = 5625;
    o.small_minus_ps = 6625;
    o.small_length_ps = 1000;
    o.small_amplitude_mv = 100;
    o.corner = "tt_0p70v_25c";
    o.boost = "6";
    o.seed = "1";
    o.output = directory.file("pulse.txt");
    return o;
}

}  // namespace

TEST(CharPulse, known_pulse_and_idle) {
    scratch::Directory directory;
    const auto table = edesel::read_wrdata(write_record(directory, Record{}));
    const char_pulse::Pulse pulse = char_pulse::extract(table, options(directory));
    EXPECT_NEAR(pulse.idle_mv, 20, 0.01) << "idle level";
    EXPECT_NEAR(pulse.peak_mv, 150, 0.05) << "peak of the +1 response";
    EXPECT_NEAR(pulse.peak_ps, 240, 0.5) << "peak time from the start of the pulse bit";
    ASSERT_TRUE(pulse.t_ps.size() == 2500) << "one point a ps over 2500 ps";
    EXPECT_NEAR(pulse.v_mv[270], 150 * 0.5, 0.1) << "half way down the main cursor";
    EXPECT_NEAR(pulse.v_mv[225], 150 * std::pow(std::cos(M_PI * 15 / 120), 2), 0.1) << "on the rising side";
    EXPECT_NEAR(pulse.v_mv[500], 120, 0.1) << "second bump";
    EXPECT_NEAR(pulse.v_mv[800], -10, 0.1) << "undershoot keeps its sign";
    EXPECT_NEAR(pulse.v_mv[100], 0, 1e-9) << "nothing before the response";
}

TEST(CharPulse, peak_is_the_largest_in_either_order) {
    scratch::Directory directory;
    Record later;
    later.larger_first = false;
    const auto table = edesel::read_wrdata(write_record(directory, later));
    const char_pulse::Pulse pulse = char_pulse::extract(table, options(directory));
    EXPECT_NEAR(pulse.peak_mv, 150, 0.05) << "larger bump second";
    EXPECT_NEAR(pulse.peak_ps, 500, 0.5) << "its time";
}

TEST(CharPulse, inverted_response_is_kept_with_its_sign) {
    // crossed legs, or the pulses given in the wrong order, read as an inverting front end
    scratch::Directory directory;
    Record legs;
    legs.swap_legs = true;
    legs.idle_mv = -20;
    const auto crossed = edesel::read_wrdata(write_record(directory, legs));
    const char_pulse::Pulse inverted = char_pulse::extract(crossed, options(directory));
    EXPECT_NEAR(inverted.peak_mv, -150, 0.05) << "negative peak of crossed legs";
    EXPECT_NEAR(inverted.peak_ps, 240, 0.5) << "at the main cursor";
    EXPECT_NEAR(inverted.idle_mv, 20, 0.01) << "idle level of crossed legs";

    Record later;
    later.larger_first = false;
    const auto table = edesel::read_wrdata(write_record(directory, later));
    char_pulse::Options swapped = options(directory);
    swapped.minus_ps = 625;
    swapped.plus_ps = 3125;
    swapped.idle_from_ps = 250;
    swapped.idle_to_ps = 625;
    EXPECT_THROW(char_pulse::extract(table, swapped), std::runtime_error)
        << "a -1 pulse before the +1 pulse is a schedule the tool cannot read";
}

TEST(CharPulse, negative_peak_of_either_order) {
    // a larger negative lobe is the peak whether it comes before or after the positive one
    std::vector<double> time, a, b;
    for (double t = 0; t <= 6000; t += 1) {
        auto lobe = [](double x, double centre, double height) {
            return std::fabs(x - centre) < 60 ? height * std::pow(std::cos(M_PI * (x - centre) / 120), 2) : 0.0;
        };
        const double first = t - 625, second = t - 3125;
        const double shape_a = lobe(first, 240, -150) + lobe(first, 500, 120);
        const double shape_b = lobe(first, 240, 120) + lobe(first, 500, -150);
        const double minus_a = -(lobe(second, 240, -150) + lobe(second, 500, 120));
        const double minus_b = -(lobe(second, 240, 120) + lobe(second, 500, -150));
        time.push_back(t * ps);
        a.push_back(0.55 + 0.5e-3 * (shape_a + minus_a));
        b.push_back(0.55 + 0.5e-3 * (shape_b + minus_b));
    }
    scratch::Directory directory;
    std::vector<std::vector<double>> rows_a, rows_b;
    for (std::size_t i = 0; i < time.size(); ++i) {
        rows_a.push_back({time[i], a[i], 0.55 - (a[i] - 0.55)});
        rows_b.push_back({time[i], b[i], 0.55 - (b[i] - 0.55)});
    }
    const auto ta = edesel::read_wrdata(scratch::write_table(directory.file("a.txt"), {"time", "v(ctlep)", "v(ctlen)"}, rows_a));
    const auto tb = edesel::read_wrdata(scratch::write_table(directory.file("b.txt"), {"time", "v(ctlep)", "v(ctlen)"}, rows_b));
    const auto pa = char_pulse::extract(ta, options(directory));
    const auto pb = char_pulse::extract(tb, options(directory));
    EXPECT_NEAR(pa.peak_mv, -150, 0.05) << "negative lobe first";
    EXPECT_NEAR(pa.peak_ps, 240, 0.5) << "its time";
    EXPECT_NEAR(pb.peak_mv, -150, 0.05) << "negative lobe second";
    EXPECT_NEAR(pb.peak_ps, 500, 0.5) << "its time";
}

TEST(CharPulse, written_file_reads_back) {
    scratch::Directory directory;
    write_record(directory, Record{});
    const std::string arguments = directory.file("waves.txt") +
                                  " --plus-ps 625 --minus-ps 3125 --length-ps 2500 --idle-from-ps 250 --idle-to-ps 625"
                                  " --launch-ps 0" + small_options + " --corner tt_0p70v_25c --boost 6 --seed 1"
                                  " --output " +
                                  directory.file("pulse.txt");
    const scratch::Run run = scratch::run_tool("char_pulse", arguments);
    EXPECT_TRUE(run.status == 0) << "tool ran: " + run.output;
    EXPECT_NEAR(scratch::printed(run.output, "peak_mv"), 150, 0.05) << "printed peak";
    std::ifstream file(directory.file("pulse.txt"));
    std::map<std::string, std::string> keys;
    int rows = 0;
    double at_240 = NAN;
    for (std::string line; std::getline(file, line);) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string first, second;
        fields >> first >> second;
        if (std::isdigit(static_cast<unsigned char>(first[0]))) {
            ++rows;
            if (std::stod(first) == 240) at_240 = std::stod(second);
        } else {
            keys[first] = second;
        }
    }
    EXPECT_TRUE(keys["corner"] == "tt_0p70v_25c" && keys["boost"] == "6" && keys["seed"] == "1") << "header keys";
    EXPECT_NEAR(std::stod(keys["ui_ps"]), 62.5, 0) << "ui";
    EXPECT_NEAR(std::stod(keys["idle_mv"]), 20, 0.01) << "idle";
    EXPECT_NEAR(std::stod(keys["amplitude_mv"]), 400, 0) << "amplitude";
    EXPECT_TRUE(keys.count("launch_ps") == 1) << "launch";
    EXPECT_TRUE(keys["saturation_mv"] == "none") << "a linear record has no saturation";
    EXPECT_TRUE(std::stoi(keys["points"]) == 2500 && rows == 2500) << "points and rows agree";
    EXPECT_NEAR(at_240, 150, 0.05) << "row at the peak";
}

TEST(CharPulse, bad_input_fails) {
    scratch::Directory directory;
    write_record(directory, Record{});
    const std::string tail = " --plus-ps 625 --minus-ps 3125 --length-ps 2500 --idle-from-ps 250 --idle-to-ps 625"
                             " --launch-ps 0" + small_options + " --corner c --boost 6 --seed 1"
                             " --output " + directory.file("out.txt");
    const std::string waves = directory.file("waves.txt");
    const std::vector<std::string> failing = {
        directory.file("none.txt") + tail,                                    // missing file
        waves + tail + " --pos 'v(ctlex)'",                                     // missing column
        waves + " --plus-ps 625 --minus-ps 3125 --length-ps 2500 --idle-from-ps 250 --idle-to-ps 625"
                " --launch-ps 0 --corner c --boost 6 --output x",             // no seed
        waves + tail + " --length-ps 3000",                                   // responses overlap
        waves + tail + " --minus-ps 4000",                                    // record too short
        waves + tail + " --idle-to-ps 700",                                   // idle window over the pulse
        waves + tail + " --small-plus-ps 5000",                               // small pulse over the -1 record
        waves + tail + " --small-minus-ps 7000",                              // record too short for it
        waves + tail + " --small-amplitude-mv 400",                           // not smaller
        waves + tail + " --small-length-ps 3000",                             // small responses overlap
        waves + " --plus-ps 625 --minus-ps 3125 --length-ps 2500 --idle-from-ps 250 --idle-to-ps 625"
                " --launch-ps 0 --corner c --boost 6 --seed 1 --output x",    // no small pulses
    };
    for (const std::string& arguments : failing)
        EXPECT_TRUE(scratch::run_tool("char_pulse", arguments).status != 0) << "must fail: " + arguments;

    std::ofstream garbled(directory.file("garbled.txt"));
    garbled << " time v(ctlep) v(ctlen)\n 0 0.5 0.5\n 1e-12 0.5 x\n";
    garbled.close();
    EXPECT_TRUE(scratch::run_tool("char_pulse", directory.file("garbled.txt") + tail).status != 0) << "garbled file";
}

TEST(CharPulse, saturation_known_answer) {
    // a saturation twice as high is found twice as high; the full peak is 250 tanh(150 / 250)
    for (const double saturation : {250.0, 500.0}) {
        scratch::Directory directory;
        Record record;
        record.saturation_mv = saturation;
        const auto table = edesel::read_wrdata(write_record(directory, record));
        const char_pulse::Pulse pulse = char_pulse::extract(table, options(directory));
        EXPECT_NEAR(pulse.peak_mv, saturation * std::tanh(150 / saturation), 0.05) << "compressed peak";
        const char_pulse::Saturation fit = char_pulse::fit_saturation(table, pulse, options(directory));
        EXPECT_NEAR(fit.saturation_mv, saturation, saturation * 0.005) << "saturation of the record";
        EXPECT_NEAR(fit.small_peak_mv, 150, 0.1) << "scaled small peak";
        EXPECT_NEAR(fit.ratio, std::tanh(150 / saturation) * saturation / 150, 1e-3) << "peak ratio";
        EXPECT_TRUE(fit.residual_mv < 0.2) << "tanh meets the record";
    }
}

TEST(CharPulse, saturation_of_crossed_legs_and_linear_record) {
    scratch::Directory directory;
    Record crossed;
    crossed.saturation_mv = 300;
    crossed.swap_legs = true;
    crossed.idle_mv = -20;
    auto table = edesel::read_wrdata(write_record(directory, crossed));
    char_pulse::Pulse pulse = char_pulse::extract(table, options(directory));
    EXPECT_NEAR(char_pulse::fit_saturation(table, pulse, options(directory)).saturation_mv, 300, 1.5) << "crossed legs";

    table = edesel::read_wrdata(write_record(directory, Record{}));
    pulse = char_pulse::extract(table, options(directory));
    EXPECT_TRUE(!std::isfinite(char_pulse::fit_saturation(table, pulse, options(directory)).saturation_mv))
        << "no compression, no saturation";

    // full pulses above the scaled small ones are not a compression
    Record expanded;
    expanded.small_scale = 0.2;
    table = edesel::read_wrdata(write_record(directory, expanded));
    pulse = char_pulse::extract(table, options(directory));
    const char_pulse::Saturation fit = char_pulse::fit_saturation(table, pulse, options(directory));
    EXPECT_TRUE(!std::isfinite(fit.saturation_mv)) << "expansion gives no saturation";
    EXPECT_NEAR(fit.ratio, 1.25, 1e-3) << "its ratio";
}

TEST(CharPulse, small_pulses_of_the_wrong_sign_fail) {
    scratch::Directory directory;
    Record inverted;
    inverted.small_scale = -0.25;
    const auto table = edesel::read_wrdata(write_record(directory, inverted));
    const char_pulse::Pulse pulse = char_pulse::extract(table, options(directory));
    EXPECT_THROW(char_pulse::fit_saturation(table, pulse, options(directory)), std::runtime_error)
        << "small pulses of the opposite sign";
}
