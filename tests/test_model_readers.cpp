#include <cmath>
#include <fstream>
#include <stdexcept>
#include <string>

#include <gtest/gtest.h>

#include "characterisation.hpp"
#include "scratch.hpp"

namespace {

const char* pulse_text =
    "corner tt_0p70v_25c\nboost 6\nseed 1\nui_ps 62.5\nidle_mv -3.5  # own offset\nlaunch_ps 812.5\n"
    "amplitude_mv 400\nsaturation_mv 250\npoints 4\n0 0\n10 40.5\n62.5 100\n72.5 -2\n";

const char* slicer_text =
    "corner tt_0p70v_25c\nseed 1\n# slicer code level threshold_mv\n"
    "d0 63 0 150\nd0 32 31 10\nd0 0 32 6\nd0 31 63 -130\n"
    "d1 47 16 80\nd1 16 48 -60\n"
    "e0 63 0 140\ne0 31 63 -140\n"
    "e1 40 23 30\ne1 8 40 -40\n";

std::string clock_text(int rows = 16, const std::string& aperture = "aperture_ps d0 3.5 d1 3.7 e0 3.9 e1 4.1\n") {
    std::string text = "corner tt_0p70v_25c\nseed 1\nperiod_ps 125\n";
    for (int code = 0; code < rows; ++code) {
        const double data = std::fmod(130 + 7.8125 * code, 125);
        text += std::to_string(code) + " " + std::to_string(data) + " " + std::to_string(std::fmod(data + 62.5, 125)) + " " +
                std::to_string(std::fmod(data + 1, 125)) + " " + std::to_string(std::fmod(data + 63, 125)) + "\n";
    }
    return text + aperture;
}

std::string write(const scratch::Directory& folder, const std::string& name, const std::string& text) {
    std::ofstream(folder.file(name)) << text;
    return folder.file(name);
}

template <typename Read>
void expect_failure(Read read, const std::string& text, const std::string& what, const std::string& part = "") {
    scratch::Directory folder;
    const std::string path = write(folder, "file.txt", text);
    try {
        read(path);
    } catch (const std::runtime_error& error) {
        EXPECT_TRUE(part.empty() || scratch::contains(error.what(), part))
            << what + ": message '" + error.what() + "' names " + part;
        return;
    }
    ADD_FAILURE() << what + ": read without error";
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const std::size_t at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("test text lacks " + from);
    return text.replace(at, from.size(), to);
}

}  // namespace

TEST(ModelReaders, trim_levels) {
    EXPECT_TRUE(edesel::trim_level(0) == 32) << "+0 is level 32";
    EXPECT_TRUE(edesel::trim_level(31) == 63) << "+31 is level 63";
    EXPECT_TRUE(edesel::trim_level(32) == 31) << "-0 is level 31";
    EXPECT_TRUE(edesel::trim_level(63) == 0) << "-31 is level 0";
    EXPECT_TRUE(edesel::trim_level(37) == 26) << "-5 is level 26";
    for (int level = 0; level < 64; ++level)
        EXPECT_TRUE(edesel::trim_level(edesel::trim_code(level)) == level) << "code of level " + std::to_string(level);
}

TEST(ModelReaders, pulse_reads) {
    scratch::Directory folder;
    const edesel::PulseResponse pulse = edesel::read_pulse(write(folder, "pulse.txt", pulse_text));
    EXPECT_TRUE(pulse.corner == "tt_0p70v_25c") << "corner";
    EXPECT_TRUE(pulse.boost == 6 && pulse.seed == 1) << "boost and seed";
    EXPECT_NEAR(pulse.idle_mv, -3.5, 1e-12) << "idle";
    EXPECT_NEAR(pulse.launch_ps, 812.5, 1e-12) << "launch";
    ASSERT_TRUE(pulse.t_ps.size() == 4) << "four rows";
    EXPECT_NEAR(pulse.p_mv[1], 40.5, 1e-12) << "second row";
    EXPECT_NEAR(pulse.p_mv[3], -2, 1e-12) << "last row";
    EXPECT_NEAR(pulse.saturation_mv, 250, 1e-12) << "saturation";

    const edesel::PulseResponse linear =
        edesel::read_pulse(write(folder, "linear.txt", replaced(pulse_text, "saturation_mv 250", "saturation_mv none")));
    EXPECT_TRUE(std::isinf(linear.saturation_mv)) << "none reads as no compression";
}

TEST(ModelReaders, pulse_garbled) {
    auto read = [](const std::string& path) { edesel::read_pulse(path); };
    expect_failure(read, replaced(pulse_text, "idle_mv -3.5  # own offset\n", ""), "missing key", "idle_mv");
    expect_failure(read, replaced(pulse_text, "points 4", "points 5"), "short of rows", "points");
    expect_failure(read, replaced(pulse_text, "points 4", "points 3"), "extra row", "points");
    expect_failure(read, replaced(pulse_text, "10 40.5", "10 4O.5"), "letter in a number", "4O.5");
    expect_failure(read, replaced(pulse_text, "10 40.5", "10 40.5 1"), "three fields");
    expect_failure(read, replaced(pulse_text, "62.5 100", "5 100"), "time going back", "increase");
    expect_failure(read, replaced(pulse_text, "seed 1", "seed 1\nseed 2"), "key twice", "twice");
    expect_failure(read, replaced(pulse_text, "boost 6", "bost 6"), "unknown key");
    expect_failure(read, replaced(pulse_text, "corner tt_0p70v_25c\n", "") + "corner tt_0p70v_25c\n", "key after the rows",
                   "after the rows");
    expect_failure(read, "", "empty file");
    expect_failure(read, replaced(pulse_text, "saturation_mv 250\n", ""), "missing saturation", "saturation_mv");
    expect_failure(read, replaced(pulse_text, "saturation_mv 250", "saturation_mv 99"), "saturation under the peak", "peak");
    expect_failure(read, replaced(pulse_text, "saturation_mv 250", "saturation_mv nan"), "saturation not a number");
    expect_failure(read, replaced(pulse_text, "saturation_mv 250", "saturation_mv"), "saturation without a value");
}

TEST(ModelReaders, pulse_missing_file) {
    EXPECT_THROW(edesel::read_pulse("/nonexistent/pulse.txt"), std::runtime_error) << "a missing file fails";
}

TEST(ModelReaders, thresholds_at_and_between_codes) {
    scratch::Directory folder;
    const edesel::SlicerThresholds t = edesel::read_slicer_offset(write(folder, "slicer_offset.txt", slicer_text));

    // at characterised codes
    EXPECT_NEAR(t.threshold_mv(edesel::d0, 63), 150, 1e-9) << "d0 at -31";
    EXPECT_NEAR(t.threshold_mv(edesel::d0, 32), 10, 1e-9) << "d0 at -0";
    EXPECT_NEAR(t.threshold_mv(edesel::d0, 0), 6, 1e-9) << "d0 at +0";
    EXPECT_NEAR(t.threshold_mv(edesel::d0, 31), -130, 1e-9) << "d0 at +31";

    // between codes, on the negative side (level 10 of 0..31) and the positive side (level 40 of 32..63)
    EXPECT_NEAR(t.threshold_mv(edesel::d0, edesel::trim_code(10)), 150 - 140.0 * 10 / 31, 1e-9) << "d0 at level 10";
    EXPECT_NEAR(t.threshold_mv(edesel::d0, edesel::trim_code(40)), 6 - 136.0 * 8 / 31, 1e-9) << "d0 at level 40";

    // past the characterised codes, along the end segment, in both directions
    EXPECT_NEAR(t.threshold_mv(edesel::d1, edesel::trim_code(0)), 80 + 140.0 / 32 * 16, 1e-9) << "d1 below its codes";
    EXPECT_NEAR(t.threshold_mv(edesel::d1, edesel::trim_code(63)), -60 - 140.0 / 32 * 15, 1e-9) << "d1 above its codes";
    EXPECT_NEAR(t.threshold_mv(edesel::e1, edesel::trim_code(30)), 30 - 70.0 / 17 * 7, 1e-9) << "e1 between its codes";
    EXPECT_NEAR(t.threshold_mv(edesel::e1, edesel::trim_code(10)), 30 + 70.0 / 17 * 13, 1e-9) << "e1 below its codes";
    EXPECT_NEAR(t.threshold_mv(edesel::e0, 32), 140 - 280.0 * 31 / 63, 1e-9) << "e0 at -0";
}

TEST(ModelReaders, thresholds_garbled) {
    auto read = [](const std::string& path) { edesel::read_slicer_offset(path); };
    expect_failure(read, replaced(slicer_text, "d0 63 0 150", "d0 63 1 150"), "level not of its code", "level");
    expect_failure(read, replaced(slicer_text, "e1 40 23 30\n", ""), "one code for a slicer", "e1");
    expect_failure(read, replaced(slicer_text, "d1 47", "d2 47"), "unknown slicer", "d2");
    expect_failure(read, replaced(slicer_text, "d0 0 32 6", "d0 0 32"), "short row");
    expect_failure(read, replaced(slicer_text, "d0 0 32 6", "d0 64 32 6"), "code past 63");
    expect_failure(read, replaced(slicer_text, "d0 0 32 6", "d0 0 32 6\nd0 0 32 7"), "code twice", "twice");
    expect_failure(read, replaced(slicer_text, "seed 1\n", ""), "missing seed", "seed");
    expect_failure(read, replaced(slicer_text, "d0 31 63 -130", "d0 31 63 nan"), "not a number");
}

TEST(ModelReaders, clock_edges_read) {
    scratch::Directory folder;
    const edesel::ClockEdges edges = edesel::read_clock_edges(write(folder, "clock_edges.txt", clock_text()));
    EXPECT_NEAR(edges.period_ps, 125, 1e-12) << "period";
    EXPECT_NEAR(edges.edge_ps[edesel::data_p][0], 5, 1e-5) << "data_p at code 0";
    EXPECT_NEAR(edges.edge_ps[edesel::data_n][0], 67.5, 1e-5) << "data_n at code 0";
    EXPECT_NEAR(edges.edge_ps[edesel::edge_n][15], std::fmod(130 + 7.8125 * 15 + 63, 125), 1e-5) << "edge_n at code 15";
    EXPECT_NEAR(edges.aperture_ps[edesel::d1], 3.7, 1e-12) << "d1 aperture";
    EXPECT_NEAR(edges.aperture_ps[edesel::e1], 4.1, 1e-12) << "e1 aperture";
}

TEST(ModelReaders, clock_edges_garbled) {
    auto read = [](const std::string& path) { edesel::read_clock_edges(path); };
    expect_failure(read, clock_text(15), "fifteen codes", "15 code rows");
    expect_failure(read, clock_text(16, ""), "no aperture", "aperture");
    expect_failure(read, clock_text(16, "aperture_ps d0 3.5 d1 3.7 e0 3.9\n"), "three apertures");
    expect_failure(read, clock_text(16, "aperture_ps d0 3.5 d1 3.7 e0 3.9 e0 4.1\n"), "aperture named twice");
    expect_failure(read, replaced(clock_text(), "\n3 ", "\n2 "), "code twice", "twice");
    expect_failure(read, replaced(clock_text(), "period_ps 125\n", ""), "no period", "period_ps");
    expect_failure(read, replaced(clock_text(), "\n0 5.000000", "\n0 135.000000"), "edge past the period", "outside");
    expect_failure(read, replaced(clock_text(), "\n0 5.000000", "\n0 5.0x"), "garbled number");
}

TEST(ModelReaders, characterisation_folder) {
    scratch::Directory folder;
    write(folder, "pulse.txt", pulse_text);
    write(folder, "slicer_offset.txt", slicer_text);
    write(folder, "clock_edges.txt", clock_text());
    const std::string path = folder.file("");
    const edesel::Characterisation c = edesel::read_characterisation(path);
    EXPECT_TRUE(c.clocks.corner == "tt_0p70v_25c") << "read whole";

    write(folder, "slicer_offset.txt", replaced(slicer_text, "tt_0p70v_25c", "ss_0p665v_125c"));
    bool failed = false;
    try {
        edesel::read_characterisation(path);
    } catch (const std::runtime_error& error) {
        failed = scratch::contains(error.what(), "corner");
    }
    EXPECT_TRUE(failed) << "files of two corners fail";

    write(folder, "slicer_offset.txt", slicer_text);
    std::remove(folder.file("clock_edges.txt").c_str());
    EXPECT_THROW(edesel::read_characterisation(path), std::runtime_error) << "a missing file fails";
}
