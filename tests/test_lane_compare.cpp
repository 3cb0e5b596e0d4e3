#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "prbs.hpp"
#include "scratch.hpp"

namespace {

const double ps = 1e-12;
const double word_period = 500 * ps;
const double vdd = 0.7;

// d0, d1, e0 and e1 of one word, each oldest bit first
struct Word {
    int group[4][4];
};

enum class Edges { random, early, late, alternate };

// words as the demuxes deliver them: the data stream runs d0[0], d1[0], d0[1], ... and the edge
// bits e0[i] and e1[i] are the crossings after d0[i-1] and d1[i-1], one period older. Between
// equal bits an edge sample equals them; between differing bits the policy picks the earlier
// bit (an early edge clock), the later one, or each in turn. Random edges ignore the data.
std::vector<Word> prbs_words(int count, int phase, Edges edges = Edges::alternate, const std::string& name = "prbs7") {
    const std::vector<int> pattern = edesel::prbs_period(name, edesel::prbs_default_seed(name));
    const long period = static_cast<long>(pattern.size());
    auto data = [&](long n) { return pattern[((phase + n) % period + period) % period]; };
    unsigned edge_state = 12345;
    long crossings = 0;
    auto edge = [&](long n) {
        edge_state = edge_state * 1103515245u + 12345u;
        if (edges == Edges::random) return static_cast<int>((edge_state >> 16) & 1);
        if (data(n) == data(n + 1)) return data(n);
        const bool early = edges == Edges::early || (edges == Edges::alternate && crossings++ % 2 == 0);
        return early ? data(n) : data(n + 1);
    };
    std::vector<Word> words(count);
    for (int w = 0; w < count; ++w) {
        for (int i = 0; i < 4; ++i) {
            const long n = 8L * w + 2 * i;
            words[w].group[0][i] = data(n);
            words[w].group[1][i] = data(n + 1);
            words[w].group[2][i] = edge(n - 2);
            words[w].group[3][i] = edge(n - 1);
        }
    }
    return words;
}

// data transitions among the crossings that the edge bits of the words cover
long transitions(int count, int phase) {
    const std::vector<int> pattern = edesel::prbs7_sequence(127);
    auto data = [&](long n) { return pattern[((phase + n) % 127 + 127) % 127]; };
    long total = 0;
    for (long n = -2; n < 8L * count - 2; ++n) total += data(n) != data(n + 1);
    return total;
}

struct Layout {
    bool vector_names = true;
    bool shuffled = false;
    std::vector<int> drop;
};

// c2p rises through vdd/2 at 250 ps + n * 500 ps with 20 ps edges. Word n is launched
// at 30 ps + n * 500 ps with 15 ps edges, so it is centred on that rising edge.
double clock_at(double t) {
    const double phase = std::fmod(t, word_period);
    const double rise = 250 * ps, edge = 20 * ps;
    auto ramp = [&](double x) { return std::clamp(x / edge + 0.5, 0.0, 1.0); };
    if (phase < rise - edge) return vdd * (1 - ramp(phase));
    if (phase < word_period - edge) return vdd * ramp(phase - rise);
    return vdd * (1 - ramp(phase - word_period));
}

double data_at(const std::vector<Word>& words, int column, double t) {
    const double launch = 30 * ps, edge = 15 * ps;
    const int n = static_cast<int>(std::floor((t - launch) / word_period));
    auto bit = [&](int w) { return w < 0 ? 0 : words[std::min<std::size_t>(w, words.size() - 1)].group[column / 4][column % 4]; };
    const double fraction = std::clamp((t - launch - n * word_period) / edge, 0.0, 1.0);
    return vdd * (bit(n - 1) + fraction * (bit(n) - bit(n - 1)));
}

std::string write_lane(const std::string& path, const std::vector<Word>& words, const Layout& layout = {}) {
    std::vector<std::string> names{"c2p"};
    std::vector<int> sources{-1};
    for (int k = 0; k < 16; ++k) {
        if (std::find(layout.drop.begin(), layout.drop.end(), k) != layout.drop.end()) continue;
        names.push_back("din" + std::to_string(k));
        sources.push_back(k);
    }
    if (layout.shuffled) {
        std::reverse(names.begin(), names.end());
        std::reverse(sources.begin(), sources.end());
        std::swap(names[2], names[9]);
        std::swap(sources[2], sources[9]);
    }

    std::vector<std::string> header{"time"};
    for (const std::string& name : names) header.push_back(layout.vector_names ? "v(" + name + ")" : name);
    std::vector<std::vector<double>> rows;
    const double steps[] = {3 * ps, 7 * ps, 4 * ps, 6 * ps};
    const double end = words.size() * word_period;
    int n = 0;
    for (double t = 0; t < end; t += steps[n++ % 4]) {
        std::vector<double> row{t};
        for (int source : sources) row.push_back(source < 0 ? clock_at(t) : data_at(words, source, t));
        rows.push_back(row);
    }
    return scratch::write_table(path, header, rows);
}

using scratch::contains;
using scratch::printed;
using scratch::Run;

Run run_tool(const std::string& arguments) { return scratch::run_tool("lane_compare", arguments); }

Run compare(const std::vector<Word>& words, const std::string& options = "", const Layout& layout = {}) {
    const scratch::Directory directory;
    return run_tool(write_lane(directory.file("lane.txt"), words, layout) + " " + options);
}

void expect_clean(const Run& run, long bits) {
    EXPECT_TRUE(run.status == 0) << "exit status 0, got " + std::to_string(run.status) + ": " + run.output;
    EXPECT_TRUE(printed(run.output, "errors") == 0) << "no errors: " + run.output;
    EXPECT_TRUE(printed(run.output, "bits_compared") == bits) << "bits compared: " + run.output;
    EXPECT_TRUE(printed(run.output, "edge_errors") == 0) << "no edge errors: " + run.output;
    EXPECT_TRUE(printed(run.output, "edge_bits_checked") + printed(run.output, "early_votes")
                + printed(run.output, "late_votes") == bits)
        << "every edge bit checked or voting: " + run.output;
}

}  // namespace

TEST(LaneCompare, clean_stream) {
    const auto run = compare(prbs_words(24, 0));
    expect_clean(run, 192);
    EXPECT_TRUE(printed(run.output, "alignment") == 0) << "alignment 0: " + run.output;
}

TEST(LaneCompare, other_prbs_phase) {
    const auto run = compare(prbs_words(24, 50));
    expect_clean(run, 192);
    EXPECT_TRUE(printed(run.output, "alignment") == 50) << "alignment 50: " + run.output;
}

TEST(LaneCompare, prbs15_stream) {
    const auto run = compare(prbs_words(24, 20000, Edges::alternate, "prbs15"), "--pattern prbs15");
    expect_clean(run, 192);
    EXPECT_TRUE(printed(run.output, "alignment") == 20000) << "alignment 20000: " + run.output;
}

// the first PRBS-15 bits from its seed hold a run of 14 zeros, which no PRBS-7 alignment matches
TEST(LaneCompare, prbs15_stream_against_prbs7) {
    const auto run = compare(prbs_words(24, 0, Edges::alternate, "prbs15"));
    EXPECT_TRUE(run.status == 0) << "exit status 0, got " + std::to_string(run.status) + ": " + run.output;
    EXPECT_TRUE(printed(run.output, "errors") >= 10) << "PRBS-15 read as PRBS-7: " + run.output;
}

TEST(LaneCompare, prbs7_stream_against_prbs15) {
    const auto run = compare(prbs_words(24, 0), "--pattern prbs15");
    EXPECT_TRUE(printed(run.output, "errors") >= 10) << "PRBS-7 read as PRBS-15: " + run.output;
}

TEST(LaneCompare, unknown_pattern_fails) {
    const auto run = compare(prbs_words(24, 0), "--pattern prbs9");
    EXPECT_TRUE(run.status == 2) << "exit status 2, got " + std::to_string(run.status) + ": " + run.output;
}

TEST(LaneCompare, plain_names_in_any_order) {
    Layout layout;
    layout.vector_names = false;
    layout.shuffled = true;
    expect_clean(compare(prbs_words(24, 3), "", layout), 192);
}

TEST(LaneCompare, one_injected_error) {
    std::vector<Word> words = prbs_words(24, 0);
    words[9].group[1][2] ^= 1;
    const auto run = compare(words);
    EXPECT_TRUE(run.status == 0) << "exit status 0: " + run.output;
    EXPECT_TRUE(printed(run.output, "errors") == 1) << "exactly one error: " + run.output;
}

TEST(LaneCompare, early_edge_clock_votes_early) {
    const auto run = compare(prbs_words(24, 5, Edges::early));
    expect_clean(run, 192);
    EXPECT_TRUE(printed(run.output, "early_votes") == transitions(24, 5)) << "every crossing early: " + run.output;
    EXPECT_TRUE(printed(run.output, "late_votes") == 0) << "no late vote: " + run.output;
}

TEST(LaneCompare, late_edge_clock_votes_late) {
    const auto run = compare(prbs_words(24, 5, Edges::late));
    expect_clean(run, 192);
    EXPECT_TRUE(printed(run.output, "late_votes") == transitions(24, 5)) << "every crossing late: " + run.output;
    EXPECT_TRUE(printed(run.output, "early_votes") == 0) << "no early vote: " + run.output;
}

TEST(LaneCompare, alternating_votes_split) {
    const auto run = compare(prbs_words(24, 0, Edges::alternate));
    const long early = printed(run.output, "early_votes"), late = printed(run.output, "late_votes");
    EXPECT_TRUE(early + late == transitions(24, 0)) << "every crossing votes: " + run.output;
    EXPECT_TRUE(early - late >= 0 && early - late <= 1) << "votes split evenly: " + run.output;
}

TEST(LaneCompare, stuck_edge_path) {
    std::vector<Word> words = prbs_words(24, 0);
    for (Word& w : words)
        for (int i = 0; i < 4; ++i) w.group[2][i] = 0;
    const auto run = compare(words);
    EXPECT_TRUE(printed(run.output, "errors") == 0) << "data still clean: " + run.output;
    EXPECT_TRUE(printed(run.output, "edge_errors") >= 10) << "stuck e0 caught: " + run.output;
}

TEST(LaneCompare, swapped_edge_paths) {
    std::vector<Word> words = prbs_words(24, 0);
    for (Word& w : words)
        for (int i = 0; i < 4; ++i) std::swap(w.group[2][i], w.group[3][i]);
    const auto run = compare(words);
    EXPECT_TRUE(printed(run.output, "errors") == 0) << "data still clean: " + run.output;
    EXPECT_TRUE(printed(run.output, "edge_errors") >= 10) << "swapped e0 and e1 caught: " + run.output;
}

TEST(LaneCompare, edge_path_a_period_late) {
    // each edge bit taken from the next period, as a missing retiming flop would give it
    std::vector<Word> words = prbs_words(24, 0);
    std::vector<Word> late = words;
    for (std::size_t w = 0; w < words.size(); ++w)
        for (int i = 0; i < 4; ++i)
            for (int g = 2; g < 4; ++g)
                late[w].group[g][i] = i < 3 ? words[w].group[g][i + 1] : words[std::min(w + 1, words.size() - 1)].group[g][0];
    const auto run = compare(late);
    EXPECT_TRUE(printed(run.output, "errors") == 0) << "data still clean: " + run.output;
    EXPECT_TRUE(printed(run.output, "edge_errors") >= 10) << "late edge path caught: " + run.output;
}

TEST(LaneCompare, swapped_data_pair) {
    std::vector<Word> words = prbs_words(24, 0);
    for (Word& w : words)
        for (int i = 0; i < 4; ++i) std::swap(w.group[0][i], w.group[1][i]);
    const auto run = compare(words);
    EXPECT_TRUE(printed(run.output, "errors") >= 30) << "many errors: " + run.output;
}

TEST(LaneCompare, edge_bits_in_data_position) {
    std::vector<Word> words = prbs_words(24, 0);
    for (Word& w : words)
        for (int i = 0; i < 4; ++i) w.group[1][i] = w.group[2][i];
    const auto run = compare(words);
    EXPECT_TRUE(printed(run.output, "errors") >= 30) << "many errors: " + run.output;
}

TEST(LaneCompare, settling_words_skipped) {
    std::vector<Word> words = prbs_words(24, 0);
    for (int w = 0; w < 3; ++w)
        for (int i = 0; i < 4; ++i) words[w].group[0][i] = words[w].group[1][i] = i % 2;
    const auto settled = compare(words, "--start 1.5e-9");
    expect_clean(settled, 168);
    const auto unsettled = compare(words);
    EXPECT_TRUE(printed(unsettled.output, "errors") > 0)
        << "settling words counted without --start: " + unsettled.output;
}

TEST(LaneCompare, delay_moves_the_sample) {
    // 300 ps after c2p rises, the next word is already held
    const auto run = compare(prbs_words(24, 0), "--delay 300e-12");
    EXPECT_TRUE(run.status == 0) << "exit status 0: " + run.output;
    EXPECT_TRUE(printed(run.output, "errors") == 0) << "no errors: " + run.output;
    EXPECT_TRUE(printed(run.output, "alignment") == 8) << "alignment one word later: " + run.output;
}

TEST(LaneCompare, too_few_bits_fails) {
    const auto run = compare(prbs_words(12, 0));
    EXPECT_TRUE(run.status != 0) << "must fail: " + run.output;
    EXPECT_TRUE(contains(run.output, "only 96 bits compared, at least 127 needed")) << "message: " + run.output;
}

TEST(LaneCompare, missing_column_fails) {
    Layout layout;
    layout.drop = {9};
    const auto run = compare(prbs_words(24, 0), "", layout);
    EXPECT_TRUE(run.status != 0) << "must fail: " + run.output;
    EXPECT_TRUE(contains(run.output, "no column named din9")) << "message: " + run.output;
}

void expect_failure(const std::function<std::string(const std::string&)>& edit, const std::string& message) {
    const scratch::Directory directory;
    const std::string path = write_lane(directory.file("lane.txt"), prbs_words(24, 0));
    std::ifstream in(path);
    const std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    std::ofstream(path) << edit(text);
    const auto run = run_tool(path);
    EXPECT_TRUE(run.status != 0) << "must fail: " + run.output;
    EXPECT_TRUE(contains(run.output, message)) << "message '" + message + "' in: " + run.output;
}

TEST(LaneCompare, truncated_file_fails) {
    // cut inside the third field of a line so the last row is short
    expect_failure([](const std::string& text) { return text.substr(0, text.find('\n', text.size() / 2) + 40); },
                   "fields, header has 18");
}

TEST(LaneCompare, garbled_field_fails) {
    expect_failure(
        [](const std::string& text) {
            std::string edited = text;
            const std::size_t at = edited.find("e-", edited.size() / 3);
            edited.replace(at, 2, "x-");
            return edited;
        },
        "is not a number");
}

TEST(LaneCompare, time_going_back_fails) {
    expect_failure(
        [](const std::string& text) {
            const std::size_t line = text.find('\n', text.size() / 2) + 1;
            const std::size_t next = text.find('\n', line) + 1;
            return text + text.substr(line, next - line);
        },
        "time does not increase");
}

TEST(LaneCompare, header_only_fails) {
    expect_failure([](const std::string& text) { return text.substr(0, text.find('\n') + 1); }, "0 rows");
}

TEST(LaneCompare, missing_file_fails) {
    const auto run = run_tool("/nonexistent/lane.txt");
    EXPECT_TRUE(run.status != 0) << "must fail";
    EXPECT_TRUE(contains(run.output, "cannot open")) << "message: " + run.output;
}
