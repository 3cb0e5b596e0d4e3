#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <fstream>
#include <iterator>
#include <stdexcept>
#include <string>
#include <vector>

#include "detector_votes.hpp"
#include "prbs.hpp"
#include "scratch.hpp"

namespace {

enum class Edges { early, late, alternate };

// PRBS-7 as the demuxes deliver it: group w holds data bits 8w to 8w + 7 as d0[i] = 8w + 2i and
// d1[i] = 8w + 2i + 1, and its edge bits e0[i] and e1[i] lie after data bits 8w + 2i - 2 and
// 8w + 2i - 1. Between equal bits an edge equals them; between differing bits it equals the
// earlier bit, the later one, or each in turn.
struct Stream {
    int phase;
    Edges edges;

    int data(long n) const {
        static const std::vector<int> pattern = edesel::prbs7_sequence(127);
        return pattern[static_cast<std::size_t>(((phase + n) % 127 + 127) % 127)];
    }

    bool crossing(long n) const { return data(n) != data(n + 1); }

    // crossings before n, so alternating edges split the same way wherever the groups start
    int edge(long n) const {
        if (!crossing(n)) return data(n);
        long before = 0;
        for (long k = -64; k < n; ++k) before += crossing(k);
        const bool early = edges == Edges::early || (edges == Edges::alternate && before % 2 == 0);
        return early ? data(n) : data(n + 1);
    }

    bool early_at(long n) const { return crossing(n) && edge(n) == data(n); }

    std::vector<uint16_t> groups(int count) const {
        std::vector<uint16_t> result;
        for (int w = 0; w < count; ++w) {
            unsigned bits = 0;
            for (int i = 0; i < 4; ++i) {
                const long n = 8L * w + 2 * i;
                bits |= static_cast<unsigned>(data(n)) << i;
                bits |= static_cast<unsigned>(data(n + 1)) << (4 + i);
                bits |= static_cast<unsigned>(edge(n - 2)) << (8 + i);
                bits |= static_cast<unsigned>(edge(n - 1)) << (12 + i);
            }
            result.push_back(static_cast<uint16_t>(bits));
        }
        return result;
    }

    // early and late crossings covered by the edge bits of groups first to last
    std::pair<long, long> votes(int first, int last) const {
        long early = 0, late = 0;
        for (long n = 8L * first - 2; n < 8L * (last + 1) - 2; ++n) {
            if (!crossing(n)) continue;
            if (early_at(n)) ++early;
            else ++late;
        }
        return {early, late};
    }
};

TEST(DetectorVotes, EarlyEdgesGiveOnlyEarlyVotes) {
    const Stream stream{0, Edges::early};
    const edesel::Votes votes = edesel::detector_votes(stream.groups(17));
    const auto [early, late] = stream.votes(1, 16);
    ASSERT_EQ(late, 0);
    ASSERT_GT(early, 40);
    EXPECT_EQ(votes.early, early);
    EXPECT_EQ(votes.late, 0);
    EXPECT_EQ(votes.groups, 16);
}

TEST(DetectorVotes, LateEdgesGiveOnlyLateVotes) {
    const Stream stream{0, Edges::late};
    const edesel::Votes votes = edesel::detector_votes(stream.groups(17));
    const auto [early, late] = stream.votes(1, 16);
    ASSERT_EQ(early, 0);
    EXPECT_EQ(votes.early, 0);
    EXPECT_EQ(votes.late, late);
}

// exact counts at every start in the PRBS period, with the votes split unevenly, catch a vote
// counted twice, a group left out or taken from the primer or the flush, and swapped sides
TEST(DetectorVotes, ExactCountsAtEveryPhase) {
    for (int phase = 0; phase < 127; phase += 9) {
        const Stream stream{phase, Edges::alternate};
        const edesel::Votes votes = edesel::detector_votes(stream.groups(9));
        const auto [early, late] = stream.votes(1, 8);
        EXPECT_EQ(votes.early, early) << "phase " << phase;
        EXPECT_EQ(votes.late, late) << "phase " << phase;
        EXPECT_EQ(votes.groups, 8) << "phase " << phase;
    }
}

TEST(DetectorVotes, UnevenSplitIsNotSwapped) {
    // early only in the first word, late only in the second
    const Stream early_stream{7, Edges::early}, late_stream{7, Edges::late};
    std::vector<uint16_t> groups = early_stream.groups(9);
    const std::vector<uint16_t> late_groups = late_stream.groups(9);
    std::copy(late_groups.begin() + 5, late_groups.end(), groups.begin() + 5);
    const edesel::Votes votes = edesel::detector_votes(groups);
    const auto first = early_stream.votes(1, 4);
    const auto second = late_stream.votes(5, 8);
    ASSERT_NE(first.first, second.second);
    EXPECT_EQ(votes.early, first.first);
    EXPECT_EQ(votes.late, second.second);
}

TEST(DetectorVotes, PartialLastWordLeftOut) {
    const Stream stream{3, Edges::early};
    const edesel::Votes votes = edesel::detector_votes(stream.groups(12));
    EXPECT_EQ(votes.groups, 8);
    EXPECT_EQ(votes.early, stream.votes(1, 8).first);
}

TEST(DetectorVotes, PrimerVotesNotCounted) {
    // a primer whose own edges would all vote late
    const Stream stream{0, Edges::early};
    std::vector<uint16_t> groups = stream.groups(5);
    groups[0] = 0x0f0f;
    const edesel::Votes votes = edesel::detector_votes(groups);
    EXPECT_EQ(votes.late, 0);
}

TEST(DetectorVotes, TooFewGroupsThrow) {
    const Stream stream{0, Edges::early};
    EXPECT_THROW(edesel::detector_votes(stream.groups(4)), std::runtime_error);
    EXPECT_THROW(edesel::detector_votes({}), std::runtime_error);
}

// a wrdata file of c2p and din: c2p rises through vdd/2 at 250 ps + k * 500 ps with 20 ps edges,
// and group k is held from 30 ps + k * 500 ps with 15 ps edges
const double ps = 1e-12;
const double vdd = 0.7;

struct Record {
    std::vector<uint16_t> groups;
    std::vector<int> missing_pulses;
    bool drop_din5 = false;
};

double clock_at(const Record& record, double t) {
    const long k = static_cast<long>(std::floor(t / (500 * ps)));
    const double phase = t - k * 500 * ps, rise = 250 * ps, edge = 20 * ps;
    auto ramp = [&](double x) { return std::clamp(x / edge + 0.5, 0.0, 1.0); };
    const bool missing = std::find(record.missing_pulses.begin(), record.missing_pulses.end(), k) !=
                         record.missing_pulses.end();
    if (phase < rise - edge) return vdd * (1 - ramp(phase));
    if (missing) return 0.0;
    if (phase < 500 * ps - edge) return vdd * ramp(phase - rise);
    return vdd * (1 - ramp(phase - 500 * ps));
}

double din_at(const Record& record, int k, double t) {
    const long n = static_cast<long>(std::floor((t - 30 * ps) / (500 * ps)));
    auto bit = [&](long w) {
        if (w < 0) return 0;
        return (record.groups[std::min<std::size_t>(static_cast<std::size_t>(w), record.groups.size() - 1)] >> k) & 1;
    };
    const double fraction = std::clamp((t - 30 * ps - n * 500 * ps) / (15 * ps), 0.0, 1.0);
    return vdd * (bit(n - 1) + fraction * (bit(n) - bit(n - 1)));
}

std::string write_record(const scratch::Directory& directory, const Record& record) {
    std::vector<std::string> names{"time", "v(c2p)"};
    for (int k = 0; k < 16; ++k)
        if (!(record.drop_din5 && k == 5)) names.push_back("v(din" + std::to_string(k) + ")");
    std::vector<std::vector<double>> rows;
    const double steps[] = {3 * ps, 7 * ps, 4 * ps, 6 * ps};
    int n = 0;
    for (double t = 0; t < record.groups.size() * 500 * ps; t += steps[n++ % 4]) {
        std::vector<double> row{t, clock_at(record, t)};
        for (int k = 0; k < 16; ++k)
            if (!(record.drop_din5 && k == 5)) row.push_back(din_at(record, k, t));
        rows.push_back(row);
    }
    return scratch::write_table(directory.file("lane_din.txt"), names, rows);
}

scratch::Run run_tool(const Record& record, const std::string& options = "") {
    const scratch::Directory directory;
    return scratch::run_tool("edge_votes", write_record(directory, record) + " " + options);
}

// the first sampled group is group 0, whose c2p rise at 250 ps finds it held since 30 ps
TEST(EdgeVotesTool, EarlyStreamHasNoWrongVote) {
    const Stream stream{11, Edges::early};
    const scratch::Run run = run_tool({stream.groups(10), {}, false}, "--expect early");
    ASSERT_EQ(run.status, 0) << run.output;
    EXPECT_EQ(scratch::printed(run.output, "early_votes"), stream.votes(1, 8).first) << run.output;
    EXPECT_EQ(scratch::printed(run.output, "late_votes"), 0) << run.output;
    EXPECT_EQ(scratch::printed(run.output, "wrong_votes"), 0) << run.output;
    EXPECT_EQ(scratch::printed(run.output, "groups_counted"), 8) << run.output;
}

TEST(EdgeVotesTool, LateStreamVotesAllWrong) {
    const Stream stream{11, Edges::late};
    const scratch::Run run = run_tool({stream.groups(10), {}, false}, "--expect early");
    ASSERT_EQ(run.status, 0) << run.output;
    const long late = stream.votes(1, 8).second;
    EXPECT_EQ(scratch::printed(run.output, "early_votes"), 0) << run.output;
    EXPECT_EQ(scratch::printed(run.output, "late_votes"), late) << run.output;
    EXPECT_EQ(scratch::printed(run.output, "wrong_votes"), late) << run.output;
}

TEST(EdgeVotesTool, StartSkipsGroups) {
    // the first two groups all late, skipped by a start after their c2p rises
    const Stream early_stream{20, Edges::early}, late_stream{20, Edges::late};
    std::vector<uint16_t> groups = early_stream.groups(12);
    const std::vector<uint16_t> late_groups = late_stream.groups(2);
    std::copy(late_groups.begin(), late_groups.end(), groups.begin());
    const scratch::Run run = run_tool({groups, {}, false}, "--start 0.9e-9");
    ASSERT_EQ(run.status, 0) << run.output;
    EXPECT_EQ(scratch::printed(run.output, "late_votes"), 0) << run.output;
    EXPECT_EQ(scratch::printed(run.output, "early_votes"), early_stream.votes(3, 10).first) << run.output;
}

TEST(EdgeVotesTool, MissingClockPulseFails) {
    const Stream stream{0, Edges::early};
    const scratch::Run run = run_tool({stream.groups(12), {5}, false});
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_TRUE(scratch::contains(run.output, "not 500 ps")) << run.output;
}

TEST(EdgeVotesTool, TooFewGroupsFail) {
    const Stream stream{0, Edges::early};
    const scratch::Run run = run_tool({stream.groups(8), {}, false});
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_TRUE(scratch::contains(run.output, "at least 8 needed")) << run.output;
}

TEST(EdgeVotesTool, NoVotesFail) {
    const scratch::Run run = run_tool({std::vector<uint16_t>(12, 0xffff), {}, false});
    EXPECT_EQ(run.status, 1) << run.output;
    EXPECT_TRUE(scratch::contains(run.output, "no vote")) << run.output;
}

TEST(EdgeVotesTool, MissingColumnFails) {
    const Stream stream{0, Edges::early};
    const scratch::Run run = run_tool({stream.groups(12), {}, true});
    EXPECT_EQ(run.status, 2) << run.output;
    EXPECT_TRUE(scratch::contains(run.output, "no column named din5")) << run.output;
}

TEST(EdgeVotesTool, GarbledFieldFails) {
    const Stream stream{0, Edges::early};
    const scratch::Directory directory;
    const std::string path = write_record(directory, {stream.groups(12), {}, false});
    std::ifstream in(path);
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    text.replace(text.find("e-", text.size() / 3), 2, "x-");
    std::ofstream(path) << text;
    const scratch::Run run = scratch::run_tool("edge_votes", path);
    EXPECT_EQ(run.status, 2) << run.output;
    EXPECT_TRUE(scratch::contains(run.output, "is not a number")) << run.output;
}

TEST(EdgeVotesTool, MissingFileFails) {
    const scratch::Run run = scratch::run_tool("edge_votes", "/nonexistent/lane_din.txt");
    EXPECT_EQ(run.status, 2) << run.output;
    EXPECT_TRUE(scratch::contains(run.output, "cannot open")) << run.output;
}

TEST(EdgeVotesTool, UnknownExpectationFails) {
    const Stream stream{0, Edges::early};
    const scratch::Run run = run_tool({stream.groups(12), {}, false}, "--expect both");
    EXPECT_EQ(run.status, 2) << run.output;
}

}  // namespace
