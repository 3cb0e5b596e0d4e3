#define MISMATCH_NO_MAIN
#include "mismatch.cpp"

#include <sstream>
#include <stdexcept>

#include <gtest/gtest.h>

#include "scratch.hpp"

namespace {

const std::string inverter = R"(.subckt inv a y vdd vss
Nlow y a vss vss nmos_lvt l=20n nfin=2
Nhigh y a vdd vdd pmos_lvt l=20n nfin=2
.ends inv
)";

std::string write(const scratch::Directory& directory, const std::string& name, const std::string& text) {
    std::ofstream file(directory.file(name));
    file << text;
    return directory.file(name);
}

// value of one alter line of the tool's output, by device name
double altered(const std::string& output, const std::string& device) {
    const std::string key = "alter @" + device + "[delvtrand]=";
    const std::size_t at = output.find(key);
    if (at == std::string::npos) throw std::runtime_error("no " + key + " in output: " + output);
    return std::stod(output.substr(at + key.size()));
}

std::string tool(const scratch::Directory& directory, const std::string& deck, const std::string& options) {
    const scratch::Run run = scratch::run_tool("mismatch", options + " " + directory.file(deck));
    EXPECT_TRUE(run.status == 0) << "mismatch ran: " + run.output;
    return run.output;
}

struct Moments {
    double mean;
    double sigma;
};

Moments moments(std::uint64_t seed, double sigma_mv, int count) {
    double sum = 0, square = 0;
    for (int i = 0; i < count; ++i) {
        const double mv = sigma_mv * mismatch::standard_normal(seed, "xslicer_" + std::to_string(i) + ".ninp");
        sum += mv;
        square += mv * mv;
    }
    const double mean = sum / count;
    return {mean, std::sqrt(square / count - mean * mean)};
}

// the statistical check of the draw: mean within 1 mV of zero, sigma within 5 % of 10 mV
bool acceptable(const Moments& m) { return std::fabs(m.mean) <= 1.0 && std::fabs(m.sigma - 10.0) <= 0.5; }

}  // namespace

TEST(Mismatch, same_device_same_value_in_any_deck_order) {
    scratch::Directory directory;
    write(directory, "cells.sp", inverter);
    write(directory, "first.sp", "first deck\n.include cells.sp\nxother a b vdd 0 inv\n"
                                 "xlane a2 b2 vdd 0 inv\n");
    write(directory, "second.sp", "second deck\nxlane a2 b2 vdd 0 inv\n.include cells.sp\n");
    const std::string first = tool(directory, "first.sp", "--seed 7");
    const std::string second = tool(directory, "second.sp", "--seed 7");
    EXPECT_TRUE(altered(first, "n.xlane.nlow") == altered(second, "n.xlane.nlow")) << "same nlow value";
    EXPECT_TRUE(altered(first, "n.xlane.nhigh") == altered(second, "n.xlane.nhigh")) << "same nhigh value";
    EXPECT_TRUE(altered(first, "n.xlane.nlow") != altered(first, "n.xlane.nhigh")) << "two devices differ";

    // a device reached through the lane level gets the value of its stripped path elsewhere
    write(directory, "lane.sp", "lane deck\n.include cells.sp\n.subckt rx_lane a y vdd vss\n"
                                "xslicer_d0 a y vdd vss inv\n.ends\nxlane in out vdd 0 rx_lane\n");
    write(directory, "bench.sp", "bench deck\n.include cells.sp\nxslicer_d0 in out vdd 0 inv\n");
    const std::string lane = tool(directory, "lane.sp", "--seed 1 --strip xlane.");
    const std::string bench = tool(directory, "bench.sp", "--seed 1");
    EXPECT_TRUE(altered(lane, "n.xlane.xslicer_d0.nlow") == altered(bench, "n.xslicer_d0.nlow"))
        << "lane and bench agree on xslicer_d0.nlow";
}

TEST(Mismatch, another_seed_or_path_gives_another_value) {
    const double base = mismatch::standard_normal(1, "xslicer_d0.ninp");
    EXPECT_TRUE(base != mismatch::standard_normal(2, "xslicer_d0.ninp")) << "seed 2 differs";
    EXPECT_TRUE(base != mismatch::standard_normal(1, "xslicer_d1.ninp")) << "path d1 differs";
    EXPECT_TRUE(base != mismatch::standard_normal(1, "xslicer_d0.ninn")) << "path ninn differs";
    EXPECT_TRUE(mismatch::standard_normal(1, "ab") != mismatch::standard_normal(1, "ba")) << "order of letters counts";
    EXPECT_TRUE(base == mismatch::standard_normal(1, "xslicer_d0.ninp")) << "repeatable";
}

TEST(Mismatch, known_values_stay_fixed) {
    // integer hashing and Box-Muller, so every machine draws these
    EXPECT_NEAR(mismatch::standard_normal(1, "xslicer_d0.ninp"), -0.626106806965045, 1e-12)
        << "seed 1, xslicer_d0.ninp";
    EXPECT_NEAR(mismatch::standard_normal(2, "xfront.xstage1.ninp"), -1.805751333604823, 1e-12)
        << "seed 2, xfront.xstage1.ninp";
}

TEST(Mismatch, statistics_of_a_few_thousand_paths) {
    for (std::uint64_t seed : {1ULL, 2ULL, 12345ULL}) {
        const Moments m = moments(seed, 10.0, 4000);
        EXPECT_TRUE(acceptable(m))
            << "seed " + std::to_string(seed) + ": mean " + std::to_string(m.mean) + " mV, sigma "
               + std::to_string(m.sigma) + " mV";
    }
    EXPECT_TRUE(!acceptable(moments(1, 20.0, 4000))) << "a doubled sigma is caught";
    EXPECT_TRUE(!acceptable({2.0, 10.0})) << "a shifted mean is caught";
}

TEST(Mismatch, sigma_option_scales_the_values) {
    scratch::Directory directory;
    write(directory, "cells.sp", inverter);
    write(directory, "deck.sp", "deck\n.include cells.sp\nxa a b vdd 0 inv\n");
    const double ten = altered(tool(directory, "deck.sp", "--seed 3"), "n.xa.nlow");
    const double twenty = altered(tool(directory, "deck.sp", "--seed 3 --sigma-mv 20"), "n.xa.nlow");
    EXPECT_NEAR(twenty, 2 * ten, 1e-9) << "20 mV doubles every value";
    EXPECT_NEAR(ten, 1e-2 * mismatch::standard_normal(3, "xa.nlow"), 1e-8) << "volts, not millivolts";
}

TEST(Mismatch, nested_subckt_gets_the_full_path) {
    scratch::Directory directory;
    write(directory, "deck.sp", "nested deck\n" + inverter +
                                    ".subckt buffer a y vdd vss\nxfirst a m vdd vss inv\n"
                                    "xsecond m y vdd vss inv\n.ends\n"
                                    ".subckt pair a y vdd vss params: gain=1\nXbuf a m vdd vss buffer\n"
                                    "+ \nxbuf2 m y vdd vss buffer gain = 2\n.ends pair\n"
                                    "Xtop in out vdd 0 pair\n"
                                    "Nbench out in 0 0 nmos_lvt l=20n nfin=1\n"
                                    ".control\nxfake a b c inv\necho \"a = $&b {\"\n.endc\n");
    const std::string output = tool(directory, "deck.sp", "--seed 5");
    EXPECT_TRUE(scratch::contains(output, "alter @n.xtop.xbuf.xfirst.nlow[delvtrand]=")) << "two levels: " + output;
    EXPECT_TRUE(scratch::contains(output, "alter @n.xtop.xbuf2.xsecond.nhigh[delvtrand]=")) << "second branch";
    EXPECT_TRUE(scratch::contains(output, "alter @nbench[delvtrand]=")) << "top-level device";
    EXPECT_TRUE(!scratch::contains(output, "xfake")) << "control section skipped";
    std::istringstream lines(output);
    int count = 0;
    for (std::string line; std::getline(lines, line);) ++count;
    EXPECT_TRUE(count == 9) << "eight devices in the pair and one at the top, got " + std::to_string(count);
    EXPECT_NEAR(altered(output, "n.xtop.xbuf.xfirst.nlow"), 1e-2 * mismatch::standard_normal(5,
                "xtop.xbuf.xfirst.nlow"), 1e-8)
        << "value from the whole path";
}

TEST(Mismatch, the_title_line_is_not_read) {
    scratch::Directory directory;
    write(directory, "deck.sp", "xnot an instance\n" + inverter + "xa a b vdd 0 inv\n");
    const std::string output = tool(directory, "deck.sp", "--seed 1");
    EXPECT_TRUE(scratch::contains(output, "@n.xa.nlow")) << "instance after the title";
}

TEST(Mismatch, missing_include_fails) {
    scratch::Directory directory;
    write(directory, "deck.sp", "deck\n.include nothere.sp\nxa a b vdd 0 inv\n");
    const scratch::Run run = scratch::run_tool("mismatch", "--seed 1 " + directory.file("deck.sp"));
    EXPECT_TRUE(run.status != 0 && scratch::contains(run.output, "missing include")) << run.output;
}

TEST(Mismatch, undefined_subckt_fails) {
    scratch::Directory directory;
    write(directory, "deck.sp", "deck\n" + inverter + "xa a b vdd 0 inverter\n");
    const scratch::Run run = scratch::run_tool("mismatch", "--seed 1 " + directory.file("deck.sp"));
    EXPECT_TRUE(run.status != 0 && scratch::contains(run.output, "undefined subckt inverter")) << run.output;
}

TEST(Mismatch, garbled_instance_lines_fail) {
    const std::vector<std::string> garbled = {
        "xa a b vdd inv\n",        // one node short
        "xa a b vdd 0 0 inv\n",    // one node too many
        "xa\n",                    // nothing after the name
        "xa a b vdd 0 {inv\n",     // open brace
        "Nlone y a\n",             // device with too few fields
    };
    for (const std::string& line : garbled) {
        scratch::Directory directory;
        write(directory, "deck.sp", "deck\n" + inverter + line);
        const scratch::Run run = scratch::run_tool("mismatch", "--seed 1 " + directory.file("deck.sp"));
        EXPECT_TRUE(run.status != 0) << "garbled '" + line + "' must fail: " + run.output;
    }
}

TEST(Mismatch, bad_command_lines_fail) {
    scratch::Directory directory;
    write(directory, "deck.sp", "deck\n" + inverter + "xa a b vdd 0 inv\n");
    const std::string deck = directory.file("deck.sp");
    for (const std::string& arguments : std::vector<std::string>{deck, "--seed x " + deck, "--seed 1 --sigma-mv -1 " + deck,
                                         "--seed 1 --bogus 2 " + deck, "--seed 1", "--seed 1 " + directory.file("no.sp")})
        EXPECT_TRUE(scratch::run_tool("mismatch", arguments).status != 0) << "must fail: " + arguments;
    write(directory, "empty.sp", "deck\n" + inverter);
    EXPECT_TRUE(scratch::run_tool("mismatch", "--seed 1 " + directory.file("empty.sp")).status != 0)
        << "a deck with no device fails";
    write(directory, "loop.sp", "deck\n.subckt a x\nxb x a\n.ends\nxtop n a\n");
    EXPECT_TRUE(scratch::run_tool("mismatch", "--seed 1 " + directory.file("loop.sp")).status != 0)
        << "a subckt that instantiates itself fails";
}
