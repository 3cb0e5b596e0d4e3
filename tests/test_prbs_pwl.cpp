#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/wait.h>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

namespace {

const double ui = 62.5;

// hand-worked from x^7 + x^6 + 1, the new bit being state bit 6 xor bit 5
const std::vector<int> seed_7f_bits{0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0};
const std::vector<int> seed_01_bits{0, 0, 0, 0, 0, 1, 1, 0};

// x^15 + x^14 + 1 from 0x7fff: the first one comes when the seed's ones reach bit 13, and the
// 15 ones of the seed are the last bits of the previous period
const std::vector<int> prbs15_bits{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1};

std::string tool() {
    const char* path = std::getenv("PRBS_PWL");
    return path ? path : "build/bin/prbs_pwl";
}

struct Run {
    int status = -1;
    std::string out;
    std::string err;
};

Run run(const std::string& arguments) {
    std::ifstream probe(tool());
    if (!probe.good()) throw std::runtime_error("cannot find " + tool() + " (set PRBS_PWL or run make)");
    std::string err_path = "build/tests/prbs_pwl_stderr.txt";
    std::string command = tool() + " " + arguments + " 2>" + err_path;
    FILE* pipe = popen(command.c_str(), "r");
    if (pipe == nullptr) throw std::runtime_error("cannot run " + command);
    Run result;
    char buffer[4096];
    std::size_t count;
    while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0) result.out.append(buffer, count);
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::ifstream err(err_path);
    result.err.assign(std::istreambuf_iterator<char>(err), std::istreambuf_iterator<char>());
    return result;
}

using Wave = std::vector<std::pair<double, double>>;

Wave source(const std::string& text, const std::string& name) {
    std::istringstream lines(text);
    std::string line;
    Wave wave;
    bool inside = false;
    while (std::getline(lines, line)) {
        if (line.rfind(name + " ", 0) == 0) {
            inside = true;
            continue;
        }
        if (!inside) continue;
        EXPECT_TRUE(line.rfind("+ ", 0) == 0) << "pwl line without continuation: " + line;
        std::istringstream fields(line.substr(2));
        std::string time;
        double volts;
        fields >> time >> volts;
        EXPECT_TRUE(!time.empty() && time.back() == 'p') << "time not in ps: " + line;
        wave.emplace_back(std::stod(time.substr(0, time.size() - 1)), volts);
        if (line.back() == ')') break;
    }
    EXPECT_TRUE(wave.size() >= 2) << "no pwl points for " + name;
    for (std::size_t i = 1; i < wave.size(); ++i)
        EXPECT_TRUE(wave[i].first > wave[i - 1].first) << name + " times do not increase";
    return wave;
}

double at(const Wave& wave, double ps) {
    if (ps <= wave.front().first) return wave.front().second;
    for (std::size_t i = 1; i < wave.size(); ++i)
        if (ps <= wave[i].first) {
            auto [t0, v0] = wave[i - 1];
            auto [t1, v1] = wave[i];
            return v0 + (v1 - v0) * (ps - t0) / (t1 - t0);
        }
    return wave.back().second;
}

std::vector<int> bits_at(const Wave& wave, int first, int count) {
    std::vector<int> bits;
    for (int k = first; k < first + count; ++k) bits.push_back(at(wave, k * ui + 40.0) > 0 ? 1 : 0);
    return bits;
}

std::string text(const std::vector<int>& bits) {
    std::string s;
    for (int b : bits) s += char('0' + b);
    return s;
}

}  // namespace

TEST(PrbsPwl, first_bits_from_default_seed) {
    auto r = run("--idle 0 --bits 16");
    EXPECT_TRUE(r.status == 0) << "exit status " + std::to_string(r.status) + ": " + r.err;
    auto bits = bits_at(source(r.out, "Vfarp"), 0, 16);
    EXPECT_TRUE(bits == seed_7f_bits) << "got " + text(bits) + ", want " + text(seed_7f_bits);
}

TEST(PrbsPwl, first_bits_from_seed_option) {
    auto r = run("--seed 0x01 --idle 0 --bits 8");
    EXPECT_TRUE(r.status == 0) << "exit status " + std::to_string(r.status);
    auto bits = bits_at(source(r.out, "Vfarp"), 0, 8);
    EXPECT_TRUE(bits == seed_01_bits) << "got " + text(bits) + ", want " + text(seed_01_bits);
}

TEST(PrbsPwl, prbs15_first_bits_and_idle) {
    auto r = run("--pattern prbs15 --idle 16 --bits 30");
    EXPECT_TRUE(r.status == 0) << "exit status " + std::to_string(r.status) + ": " + r.err;
    Wave p = source(r.out, "Vfarp");
    auto bits = bits_at(p, 16, 30);
    EXPECT_TRUE(bits == prbs15_bits) << "got " + text(bits) + ", want " + text(prbs15_bits);
    auto idle = bits_at(p, 0, 16);
    EXPECT_TRUE(text(idle) == "0111111111111111") << "idle ends in 15 ones, got " + text(idle);
    EXPECT_TRUE(r.out.find("* prbs-15 seed 0x7fff, 16 UI of prbs idle, 30 bits from UI 16\n") != std::string::npos)
        << "header line";
}

TEST(PrbsPwl, prbs15_seed_option) {
    auto seeded = bits_at(source(run("--pattern prbs15 --seed 0x4000 --idle 0 --bits 20").out, "Vfarp"), 0, 20);
    EXPECT_TRUE(text(seeded) == "10000000000000110000") << "got " + text(seeded);
}

TEST(PrbsPwl, levels_and_leg_polarity) {
    auto r = run("--idle 0 --bits 16");
    Wave p = source(r.out, "Vfarp");
    Wave n = source(r.out, "Vfarn");
    EXPECT_NEAR(at(p, 5 * ui + 40), -0.4, 1e-9) << "outp on a zero";
    EXPECT_NEAR(at(p, 6 * ui + 40), 0.4, 1e-9) << "outp on a one";
    EXPECT_NEAR(at(n, 6 * ui + 40), -0.4, 1e-9) << "outn on a one";
    EXPECT_NEAR(at(n, 5 * ui + 40), 0.4, 1e-9) << "outn on a zero";
    EXPECT_TRUE(r.out.find("Rfarp sourcep outp 50\n") != std::string::npos) << "outp leg resistor";
    EXPECT_TRUE(r.out.find("Rfarn sourcen outn 50\n") != std::string::npos) << "outn leg resistor";
}

TEST(PrbsPwl, edge_times) {
    Wave p = source(run("--idle 0 --bits 16").out, "Vfarp");
    EXPECT_NEAR(at(p, 374.0), -0.4, 1e-9) << "before the first rising edge";
    EXPECT_NEAR(at(p, 375.0), -0.4, 1e-9) << "rising edge starts at 6 UI";
    EXPECT_NEAR(at(p, 382.5), 0.0, 1e-9) << "rising edge crosses at 6 UI + 7.5 ps";
    EXPECT_NEAR(at(p, 390.0), 0.4, 1e-9) << "rising edge ends after 15 ps";
    EXPECT_NEAR(at(p, 437.5), 0.4, 1e-9) << "falling edge starts at 7 UI";
    EXPECT_NEAR(at(p, 445.0), 0.0, 1e-9) << "falling edge crosses at 7 UI + 7.5 ps";
    EXPECT_NEAR(p.front().second, 0.0, 1e-12) << "line starts at the common mode";
    EXPECT_NEAR(p.back().first, 14 * ui + 15, 1e-9) << "waveform ends with the last edge";
    EXPECT_NEAR(at(p, 16 * ui), -0.4, 1e-9) << "last bit held";
}

TEST(PrbsPwl, idle_is_the_previous_prbs_period) {
    auto r = run("--idle 32 --bits 127");
    Wave p = source(r.out, "Vfarp");
    auto compared = bits_at(p, 32, 16);
    EXPECT_TRUE(compared == seed_7f_bits) << "compared bits start " + text(compared);
    EXPECT_TRUE(bits_at(p, 0, 32) == bits_at(p, 127, 32)) << "idle is not the end of the period";
    EXPECT_TRUE(p.back().first <= 159 * ui) << "waveform runs past the last bit";
}

TEST(PrbsPwl, bit_file_holds_compared_bits) {
    std::string path = "build/tests/prbs_pwl_bits.txt";
    auto r = run("--idle 32 --bits 16 --bit-file " + path);
    EXPECT_TRUE(r.status == 0) << "exit status " + std::to_string(r.status);
    std::ifstream file(path);
    std::string line;
    std::getline(file, line);
    EXPECT_TRUE(line == text(seed_7f_bits)) << "bit file holds " + line;
}

TEST(PrbsPwl, isolated_pulse) {
    auto r = run("--pulse --idle 4 --bits 4");
    EXPECT_TRUE(r.status == 0) << "exit status " + std::to_string(r.status);
    Wave p = source(r.out, "Vfarp");
    Wave n = source(r.out, "Vfarn");
    EXPECT_NEAR(at(p, 3 * ui + 40), 0.0, 1e-9) << "before the pulse";
    EXPECT_NEAR(at(p, 4 * ui + 40) - at(n, 4 * ui + 40), 0.8, 1e-9) << "pulse height, differential";
    EXPECT_NEAR(at(p, 5 * ui + 40), 0.0, 1e-9) << "after the pulse";
    EXPECT_NEAR(at(p, 4 * ui + 7.5), 0.2, 1e-9) << "half height on the rising edge";
    EXPECT_NEAR(at(p, 5 * ui + 7.5), 0.2, 1e-9) << "half height on the falling edge, 1 UI later";
}

TEST(PrbsPwl, only_spice_in_the_include) {
    auto r = run("");
    EXPECT_TRUE(r.status == 0) << "exit status " + std::to_string(r.status);
    EXPECT_TRUE(r.err.empty()) << "stderr not empty: " + r.err;
    std::istringstream lines(r.out);
    std::string line;
    int count = 0;
    while (std::getline(lines, line)) {
        ++count;
        EXPECT_TRUE(!line.empty() && std::string("*.+VR").find(line[0]) != std::string::npos)
            << "not a spice line: " + line;
    }
    EXPECT_TRUE(count > 10) << "output too short";
    EXPECT_TRUE(r.out.find(".subckt far_end outp outn\n") != std::string::npos) << "subckt line";
}

TEST(PrbsPwl, bad_arguments_fail) {
    for (std::string arguments :
         {"--seed 0", "--seed 0x80", "--pattern prbs15 --seed 0x8000", "--pattern prbs9", "--pattern", "--bits 0", "--bits 12x", "--idle -1", "--frobnicate", "--bits"}) {
        auto r = run(arguments);
        EXPECT_TRUE(r.status != 0) << "'" + arguments + "' exited 0";
        EXPECT_TRUE(r.out.empty()) << "'" + arguments + "' wrote to stdout";
        EXPECT_TRUE(r.err.find("prbs_pwl: ") == 0) << "'" + arguments + "' gave no message: " + r.err;
    }
}
