#include <cmath>
#include <complex>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "scratch.hpp"

namespace {

using Impedance = std::function<std::complex<double>(double)>;

const double pi = 3.14159265358979323846;

// 100 ohm across the pads with a capacitance from each pad to ground
Impedance shunt_loaded(double farad_per_leg) {
    return [farad_per_leg](double f) {
        return 100.0 / std::complex<double>(1.0, 2 * pi * f * 50.0 * farad_per_leg);
    };
}

Impedance resistive(double ohm) {
    return [ohm](double) { return std::complex<double>(ohm, 0.0); };
}

// |(Z - 100) / (Z + 100)| for Z = 100 / (1 + jx) is x / sqrt(4 + x^2)
double shunt_loaded_db(double farad_per_leg, double f) {
    const double x = 2 * pi * f * 50.0 * farad_per_leg;
    return 20 * std::log10(x / std::sqrt(4 + x * x));
}

// the layout of ngspice's wrdata for a complex vector, 50 MHz steps from 100 MHz
std::string write_sweep(const std::string& path, const Impedance& impedance, double stop = 8e9,
                        const std::vector<std::string>& header = {"frequency", "zdiff", "zdiff"}) {
    const int points = static_cast<int>(std::lround((stop - 100e6) / 50e6)) + 1;
    std::vector<std::vector<double>> rows;
    for (int i = 0; i < points; ++i) {
        const double f = i + 1 == points ? stop : 100e6 + i * 50e6;
        const std::complex<double> z = impedance(f);
        rows.push_back({f, z.real(), z.imag()});
    }
    return scratch::write_table(path, header, rows);
}

using scratch::contains;
using scratch::Run;

Run run_tool(const std::string& arguments) { return scratch::run_tool("return_loss", arguments); }

double printed(const Run& run, const std::string& key) {
    EXPECT_TRUE(run.status == 0) << "exit status 0, got " + std::to_string(run.status) + ": " + run.output;
    return scratch::printed(run.output, key);
}

void expect_failure(const Run& run, const std::string& message) {
    EXPECT_TRUE(run.status != 0) << "must fail: " + run.output;
    EXPECT_TRUE(contains(run.output, message)) << "message '" + message + "' in: " + run.output;
}

// rewrites one line of a sweep file
std::string edit_line(const std::string& path, int line_index, const std::function<std::string(std::string)>& edit) {
    std::ifstream in(path);
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    in.close();
    lines.at(line_index) = edit(lines.at(line_index));
    std::ofstream out(path);
    for (const std::string& line : lines) out << line << "\n";
    return path;
}

}  // namespace

TEST(ReturnLoss, matched_load) {
    const scratch::Directory directory;
    const auto run = run_tool(write_sweep(directory.file("code0.txt"), resistive(100.0)));
    EXPECT_TRUE(printed(run, "worst_db") < -40) << "matched load below -40 dB: " + run.output;
}

TEST(ReturnLoss, half_impedance_load) {
    const scratch::Directory directory;
    const auto run = run_tool(write_sweep(directory.file("code0.txt"), resistive(50.0)));
    EXPECT_NEAR(printed(run, "worst_db"), 20 * std::log10(1.0 / 3.0), 0.01) << "50 ohm load";
}

TEST(ReturnLoss, shunt_capacitance_at_8ghz) {
    const scratch::Directory directory;
    const auto run = run_tool(write_sweep(directory.file("code0.txt"), shunt_loaded(200e-15)));
    EXPECT_NEAR(printed(run, "worst_db"), shunt_loaded_db(200e-15, 8e9), 0.01) << "200 fF a leg at 8 GHz";
    EXPECT_NEAR(printed(run, "worst_freq_ghz"), 8.0, 1e-6) << "worst at the top of the sweep";
    EXPECT_TRUE(printed(run, "worst_code") == 0) << "single file is code 0: " + run.output;
    EXPECT_TRUE(printed(run, "worst_state") == 0) << "single file is state 0: " + run.output;
}

TEST(ReturnLoss, worst_of_two_codes_in_both_orders) {
    const scratch::Directory directory;
    const std::string light = write_sweep(directory.file("light.txt"), shunt_loaded(200e-15));
    const std::string heavy = write_sweep(directory.file("heavy.txt"), shunt_loaded(400e-15));
    const double want = shunt_loaded_db(400e-15, 8e9);

    const auto heavy_second = run_tool(light + " " + heavy);
    EXPECT_NEAR(printed(heavy_second, "worst_db"), want, 0.01) << "heavy load as code 1";
    EXPECT_TRUE(printed(heavy_second, "worst_code") == 1) << "worst code 1: " + heavy_second.output;

    const auto heavy_first = run_tool(heavy + " " + light);
    EXPECT_NEAR(printed(heavy_first, "worst_db"), want, 0.01) << "heavy load as code 0";
    EXPECT_TRUE(printed(heavy_first, "worst_code") == 0) << "worst code 0: " + heavy_first.output;
}

// three codes in two load states: the worst point names its code and its state
TEST(ReturnLoss, worst_of_two_states_in_both_orders) {
    const scratch::Directory directory;
    const std::string light = write_sweep(directory.file("light.txt"), shunt_loaded(200e-15));
    const std::string middle = write_sweep(directory.file("middle.txt"), shunt_loaded(300e-15));
    const std::string heavy = write_sweep(directory.file("heavy.txt"), shunt_loaded(400e-15));
    const double want = shunt_loaded_db(400e-15, 8e9);

    const auto heavy_late =
        run_tool("--codes 3 " + light + " " + middle + " " + light + " " + light + " " + light + " " + heavy);
    EXPECT_NEAR(printed(heavy_late, "worst_db"), want, 0.01) << "heavy load as code 2 of state 1";
    EXPECT_TRUE(printed(heavy_late, "worst_code") == 2) << "worst code 2: " + heavy_late.output;
    EXPECT_TRUE(printed(heavy_late, "worst_state") == 1) << "worst state 1: " + heavy_late.output;

    const auto heavy_early =
        run_tool("--codes 3 " + light + " " + heavy + " " + light + " " + light + " " + middle + " " + light);
    EXPECT_NEAR(printed(heavy_early, "worst_db"), want, 0.01) << "heavy load as code 1 of state 0";
    EXPECT_TRUE(printed(heavy_early, "worst_code") == 1) << "worst code 1: " + heavy_early.output;
    EXPECT_TRUE(printed(heavy_early, "worst_state") == 0) << "worst state 0: " + heavy_early.output;
}

TEST(ReturnLoss, partial_state_fails) {
    const scratch::Directory directory;
    const std::string good = write_sweep(directory.file("code0.txt"), resistive(100.0));
    expect_failure(run_tool("--codes 2 " + good + " " + good + " " + good), "not a whole number of states");
}

TEST(ReturnLoss, bad_code_count_fails) {
    const scratch::Directory directory;
    const std::string good = write_sweep(directory.file("code0.txt"), resistive(100.0));
    expect_failure(run_tool("--codes 1.5 " + good), "positive whole number");
    expect_failure(run_tool("--codes 0 " + good), "positive whole number");
}

TEST(ReturnLoss, frequency_above_fmax_ignored) {
    const scratch::Directory directory;
    const std::string path = write_sweep(directory.file("code0.txt"), shunt_loaded(200e-15), 12e9);

    const auto by_default = run_tool(path);
    EXPECT_NEAR(printed(by_default, "worst_db"), shunt_loaded_db(200e-15, 8e9), 0.01) << "default fmax of 8 GHz";
    EXPECT_NEAR(printed(by_default, "worst_freq_ghz"), 8.0, 1e-6) << "worst at 8 GHz";

    const auto lower = run_tool("--fmax 4e9 " + path);
    EXPECT_NEAR(printed(lower, "worst_db"), shunt_loaded_db(200e-15, 4e9), 0.01) << "fmax of 4 GHz";
    EXPECT_NEAR(printed(lower, "worst_freq_ghz"), 4.0, 1e-6) << "worst at 4 GHz";
}

TEST(ReturnLoss, sweep_short_of_fmax_fails) {
    const scratch::Directory directory;
    expect_failure(run_tool(write_sweep(directory.file("code0.txt"), resistive(100.0), 6e9)), "below fmax");
}

TEST(ReturnLoss, missing_file_fails) {
    const scratch::Directory directory;
    const std::string good = write_sweep(directory.file("code0.txt"), resistive(100.0));
    expect_failure(run_tool(good + " " + directory.file("code1.txt")), "cannot open");
}

TEST(ReturnLoss, missing_column_fails) {
    const scratch::Directory directory;
    const std::string path = write_sweep(directory.file("code0.txt"), resistive(100.0), 8e9,
                                         {"frequency", "zin", "zin"});
    expect_failure(run_tool(path), "no column named zdiff");
}

TEST(ReturnLoss, real_only_column_fails) {
    const scratch::Directory directory;
    const std::string path = write_sweep(directory.file("code0.txt"), resistive(100.0), 8e9,
                                         {"frequency", "zdiff", "other"});
    expect_failure(run_tool(path), "zdiff has one column");
}

TEST(ReturnLoss, transient_table_fails) {
    const scratch::Directory directory;
    const std::string path = write_sweep(directory.file("code0.txt"), resistive(100.0), 8e9,
                                         {"time", "zdiff", "zdiff"});
    expect_failure(run_tool(path), "not frequency");
}

TEST(ReturnLoss, garbled_line_fails) {
    const scratch::Directory directory;
    const std::string path = write_sweep(directory.file("code0.txt"), resistive(100.0));
    edit_line(path, 40, [](std::string line) { return line.replace(line.find("e+"), 2, "x+"); });
    expect_failure(run_tool(path), "is not a number");
}

TEST(ReturnLoss, short_line_fails) {
    const scratch::Directory directory;
    const std::string path = write_sweep(directory.file("code0.txt"), resistive(100.0));
    edit_line(path, 60, [](std::string line) { return line.substr(0, line.rfind(' ', line.size() - 2)); });
    expect_failure(run_tool(path), "2 fields, header has 3");
}

TEST(ReturnLoss, frequency_going_back_fails) {
    const scratch::Directory directory;
    const std::string path = write_sweep(directory.file("code0.txt"), resistive(100.0));
    edit_line(path, 80, [](std::string line) { return line.replace(1, 14, "1.00000000e+08"); });
    expect_failure(run_tool(path), "frequency does not increase");
}

TEST(ReturnLoss, header_only_fails) {
    const scratch::Directory directory;
    const std::string path = directory.file("code0.txt");
    std::ofstream(path) << " frequency       zdiff           zdiff          \n";
    expect_failure(run_tool(path), "0 rows, at least 1 needed");
}

TEST(ReturnLoss, no_file_fails) {
    expect_failure(run_tool(""), "no impedance file given");
}
