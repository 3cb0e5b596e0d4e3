#pragma once
#include <algorithm>
#include <array>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "wrdata.hpp"

namespace edesel {

enum Slicer { d0 = 0, d1 = 1, e0 = 2, e1 = 3 };
constexpr const char* slicer_names[4] = {"d0", "d1", "e0", "e1"};

// slicer trim levels and common CTLE codes, offset binary, 64 near zero
constexpr int code_top = 127;
constexpr int code_middle = 64;

struct PulseResponse {
    std::string corner;
    int boost = 0;
    long seed = 0;
    double ui_ps = 0;
    double idle_mv = 0;
    double launch_ps = 0;
    double amplitude_mv = 0;
    // S of the front end's compression v = idle + S tanh(x / S), infinite for none
    double saturation_mv = INFINITY;
    std::vector<double> t_ps, p_mv;
};

inline double compressed(double saturation_mv, double x_mv) {
    return std::isfinite(saturation_mv) ? saturation_mv * std::tanh(x_mv / saturation_mv) : x_mv;
}

// The characterised pulse is the compressed response to an isolated bit, so the linear pulse
// that the sum takes is S atanh(p / S). The reader keeps S above the pulse's peak.
inline PulseResponse linear_pulse(const PulseResponse& pulse) {
    PulseResponse linear = pulse;
    if (std::isfinite(pulse.saturation_mv))
        for (double& p : linear.p_mv) p = pulse.saturation_mv * std::atanh(p / pulse.saturation_mv);
    return linear;
}

namespace detail {

// linear between neighbouring points, and along the end segment beyond them
inline double interpolated(const std::map<int, double>& curve, int x) {
    auto upper = curve.lower_bound(x);
    if (upper != curve.end() && upper->first == x) return upper->second;
    if (upper == curve.begin()) ++upper;
    if (upper == curve.end()) --upper;
    auto lower = std::prev(upper);
    const double fraction = double(x - lower->first) / (upper->first - lower->first);
    return lower->second + fraction * (upper->second - lower->second);
}

inline void check_code(int code, const char* what) {
    if (code < 0 || code > code_top)
        throw std::runtime_error(std::string(what) + " " + std::to_string(code) + " is not in 0..127");
}

}  // namespace detail

struct SlicerThresholds {
    std::string corner;
    long seed = 0;
    // characterised points of each slicer, level to threshold in mV
    std::array<std::map<int, double>, 4> points;

    double threshold_mv(int slicer, int level) const {
        detail::check_code(level, "trim level");
        return detail::interpolated(points.at(slicer), level);
    }
};

// the CTLE's idle output against the common offset code
struct CommonOffset {
    std::string corner;
    long seed = 0;
    int boost = 0;
    std::map<int, double> idle_mv;

    // the change from the code of the pulse characterisation, which the model adds to v(t)
    double change_mv(int code) const {
        detail::check_code(code, "common code");
        return detail::interpolated(idle_mv, code) - detail::interpolated(idle_mv, code_middle);
    }
};

// the loop's delays that the lane's last segment measures: din_cycles c2 cycles from the data
// clock edge that opens a group to the logic edge that takes it, and the new code at the mux
// decoders code_delay_ps after the data clock edge that opens the cycle of the logic's change
struct LoopLatency {
    std::string corner;
    long seed = 0;
    int din_cycles = 0;
    double code_delay_ps = 0;
};

struct ClockEdges {
    std::string corner;
    long seed = 0;
    double period_ps = 0;
    // [output][code]: data_p, data_n, edge_p, edge_n
    std::array<std::array<double, 16>, 4> edge_ps{};
    std::array<double, 4> aperture_ps{};
};

enum Output { data_p = 0, data_n = 1, edge_p = 2, edge_n = 3 };

namespace detail {

struct Reader {
    std::string source;
    int line_number = 0;

    [[noreturn]] void fail(const std::string& message) const {
        throw std::runtime_error(source + (line_number ? " line " + std::to_string(line_number) : "") + ": " + message);
    }

    double number(const std::string& text) const {
        double value = 0;
        if (!parse_number(text, value)) fail("'" + text + "' is not a number");
        return value;
    }

    long integer(const std::string& text) const {
        const double value = number(text);
        if (value != std::floor(value) || std::fabs(value) > 1e15) fail("'" + text + "' is not an integer");
        return static_cast<long>(value);
    }
};

// the fields of every line that holds more than a comment
inline std::vector<std::pair<int, std::vector<std::string>>> content_lines(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open");
    std::vector<std::pair<int, std::vector<std::string>>> lines;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const std::size_t hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::vector<std::string> fields = split_fields(line);
        if (!fields.empty()) lines.emplace_back(number, std::move(fields));
    }
    if (lines.empty()) throw std::runtime_error(path + ": no content");
    return lines;
}

// "key value" lines, each key exactly once
class Keys {
public:
    Keys(Reader& reader, std::set<std::string> names) : reader_(reader), names_(std::move(names)) {}

    bool take(const std::vector<std::string>& fields) {
        if (!names_.count(fields[0])) return false;
        if (fields.size() != 2) reader_.fail(fields[0] + " needs exactly one value");
        if (!values_.emplace(fields[0], fields[1]).second) reader_.fail(fields[0] + " given twice");
        return true;
    }

    const std::string& operator[](const std::string& name) const {
        auto found = values_.find(name);
        if (found == values_.end()) {
            reader_.line_number = 0;
            reader_.fail("no " + name + " line");
        }
        return found->second;
    }

private:
    Reader& reader_;
    std::set<std::string> names_;
    std::map<std::string, std::string> values_;
};

}  // namespace detail

inline PulseResponse read_pulse(const std::string& path) {
    detail::Reader reader{path};
    detail::Keys keys(reader, {"corner", "boost", "seed", "ui_ps", "idle_mv", "launch_ps", "amplitude_mv", "saturation_mv", "points"});
    PulseResponse pulse;
    bool rows_open = false;
    long points = 0;
    for (const auto& [number, fields] : detail::content_lines(path)) {
        reader.line_number = number;
        if (keys.take(fields)) {
            if (!pulse.t_ps.empty()) reader.fail(fields[0] + " after the rows");
            if (fields[0] == "points") {
                points = reader.integer(fields[1]);
                if (points < 2) reader.fail("points must be at least 2");
                rows_open = true;
            }
            continue;
        }
        if (!rows_open) reader.fail("'" + fields[0] + "' is not a key of the pulse response");
        if (fields.size() != 2) reader.fail("a row needs t_ps and v_mv");
        const double t = reader.number(fields[0]);
        const double v = reader.number(fields[1]);
        if (!pulse.t_ps.empty() && t <= pulse.t_ps.back()) reader.fail("t_ps does not increase");
        pulse.t_ps.push_back(t);
        pulse.p_mv.push_back(v);
    }
    reader.line_number = 0;
    pulse.corner = keys["corner"];
    pulse.boost = static_cast<int>(reader.integer(keys["boost"]));
    pulse.seed = reader.integer(keys["seed"]);
    pulse.ui_ps = reader.number(keys["ui_ps"]);
    pulse.idle_mv = reader.number(keys["idle_mv"]);
    pulse.launch_ps = reader.number(keys["launch_ps"]);
    pulse.amplitude_mv = reader.number(keys["amplitude_mv"]);
    if (static_cast<long>(pulse.t_ps.size()) != points)
        reader.fail(std::to_string(pulse.t_ps.size()) + " rows where points says " + std::to_string(points));
    if (pulse.boost < 0 || pulse.boost > 7) reader.fail("boost must lie in 0..7");
    if (!(pulse.ui_ps > 0)) reader.fail("ui_ps must be positive");
    if (!(pulse.amplitude_mv > 0)) reader.fail("amplitude_mv must be positive");
    if (keys["saturation_mv"] != "none") {
        pulse.saturation_mv = reader.number(keys["saturation_mv"]);
        double peak = 0;
        for (double p : pulse.p_mv) peak = std::max(peak, std::fabs(p));
        if (!(pulse.saturation_mv > peak)) reader.fail("saturation_mv must exceed the pulse's peak");
    }
    return pulse;
}

inline SlicerThresholds read_slicer_offset(const std::string& path) {
    detail::Reader reader{path};
    detail::Keys keys(reader, {"corner", "seed"});
    SlicerThresholds thresholds;
    for (const auto& [number, fields] : detail::content_lines(path)) {
        reader.line_number = number;
        if (keys.take(fields)) continue;
        const auto name = std::find(std::begin(slicer_names), std::end(slicer_names), fields[0]);
        if (name == std::end(slicer_names)) reader.fail("'" + fields[0] + "' is neither a key nor a slicer");
        if (fields.size() != 3) reader.fail("a row needs slicer, level and threshold_mv");
        const long level = reader.integer(fields[1]);
        const double threshold = reader.number(fields[2]);
        if (level < 0 || level > code_top) reader.fail("level must lie in 0..127");
        auto& curve = thresholds.points[name - std::begin(slicer_names)];
        if (!curve.emplace(static_cast<int>(level), threshold).second) reader.fail("level given twice");
    }
    reader.line_number = 0;
    thresholds.corner = keys["corner"];
    thresholds.seed = reader.integer(keys["seed"]);
    for (int s = 0; s < 4; ++s)
        if (thresholds.points[s].size() < 2)
            reader.fail(std::string("slicer ") + slicer_names[s] + " has fewer than two characterised levels");
    return thresholds;
}

inline CommonOffset read_ctle_offset(const std::string& path) {
    detail::Reader reader{path};
    detail::Keys keys(reader, {"corner", "seed", "boost"});
    CommonOffset offset;
    for (const auto& [number, fields] : detail::content_lines(path)) {
        reader.line_number = number;
        if (keys.take(fields)) continue;
        if (fields.size() != 2) reader.fail("'" + fields[0] + "' is neither a key nor a row of code and idle_mv");
        const long code = reader.integer(fields[0]);
        const double idle = reader.number(fields[1]);
        if (code < 0 || code > code_top) reader.fail("code must lie in 0..127");
        if (!offset.idle_mv.emplace(static_cast<int>(code), idle).second) reader.fail("code given twice");
    }
    reader.line_number = 0;
    offset.corner = keys["corner"];
    offset.seed = reader.integer(keys["seed"]);
    offset.boost = static_cast<int>(reader.integer(keys["boost"]));
    if (offset.idle_mv.size() < 2) reader.fail("fewer than two characterised codes");
    for (auto point = std::next(offset.idle_mv.begin()); point != offset.idle_mv.end(); ++point)
        if (!(point->second > std::prev(point)->second))
            reader.fail("idle_mv does not rise from code " + std::to_string(std::prev(point)->first) + " to " +
                        std::to_string(point->first));
    return offset;
}

inline ClockEdges read_clock_edges(const std::string& path) {
    detail::Reader reader{path};
    detail::Keys keys(reader, {"corner", "seed", "period_ps"});
    ClockEdges edges;
    std::set<long> codes;
    bool apertures = false;
    for (const auto& [number, fields] : detail::content_lines(path)) {
        reader.line_number = number;
        if (keys.take(fields)) continue;
        if (fields[0] == "aperture_ps") {
            if (apertures) reader.fail("aperture_ps given twice");
            if (fields.size() != 9) reader.fail("aperture_ps needs d0, d1, e0 and e1, each with a value");
            std::set<std::string> seen;
            for (int i = 1; i < 9; i += 2) {
                const auto name = std::find(std::begin(slicer_names), std::end(slicer_names), fields[i]);
                if (name == std::end(slicer_names) || !seen.insert(fields[i]).second)
                    reader.fail("aperture_ps names '" + fields[i] + "'");
                edges.aperture_ps[name - std::begin(slicer_names)] = reader.number(fields[i + 1]);
            }
            apertures = true;
            continue;
        }
        if (fields.size() != 5) reader.fail("a row needs code, data_p, data_n, edge_p and edge_n");
        const long code = reader.integer(fields[0]);
        if (code < 0 || code > 15) reader.fail("code must lie in 0..15");
        if (!codes.insert(code).second) reader.fail("code given twice");
        for (int output = 0; output < 4; ++output) edges.edge_ps[output][code] = reader.number(fields[output + 1]);
    }
    reader.line_number = 0;
    edges.corner = keys["corner"];
    edges.seed = reader.integer(keys["seed"]);
    edges.period_ps = reader.number(keys["period_ps"]);
    if (codes.size() != 16) reader.fail(std::to_string(codes.size()) + " code rows, 16 needed");
    if (!apertures) reader.fail("no aperture_ps line");
    if (!(edges.period_ps > 0)) reader.fail("period_ps must be positive");
    for (const auto& output : edges.edge_ps)
        for (double t : output)
            if (t < 0 || t >= edges.period_ps) reader.fail("an edge time lies outside 0 to period_ps");
    return edges;
}

inline LoopLatency read_loop_latency(const std::string& path) {
    detail::Reader reader{path};
    detail::Keys keys(reader, {"corner", "seed", "din_cycles", "code_delay_ps"});
    for (const auto& [number, fields] : detail::content_lines(path)) {
        reader.line_number = number;
        if (!keys.take(fields)) reader.fail("'" + fields[0] + "' is not a key of the loop latency");
    }
    reader.line_number = 0;
    LoopLatency latency;
    latency.corner = keys["corner"];
    latency.seed = reader.integer(keys["seed"]);
    const long cycles = reader.integer(keys["din_cycles"]);
    latency.code_delay_ps = reader.number(keys["code_delay_ps"]);
    if (cycles < 1 || cycles > 8) reader.fail("din_cycles must lie in 1..8");
    latency.din_cycles = static_cast<int>(cycles);
    if (!(latency.code_delay_ps > 0 && latency.code_delay_ps < 1000)) reader.fail("code_delay_ps must lie between 0 and 1000");
    return latency;
}

struct Characterisation {
    PulseResponse pulse;
    SlicerThresholds slicers;
    ClockEdges clocks;
    CommonOffset common;
    LoopLatency latency;
};

// the five files of one run folder, which must name the same corner and seed
inline Characterisation read_characterisation(const std::string& folder) {
    Characterisation c{read_pulse(folder + "/pulse.txt"), read_slicer_offset(folder + "/slicer_offset.txt"),
                       read_clock_edges(folder + "/clock_edges.txt"), read_ctle_offset(folder + "/ctle_offset.txt"),
                       read_loop_latency(folder + "/loop_latency.txt")};
    for (const std::string& corner : {c.slicers.corner, c.clocks.corner, c.common.corner, c.latency.corner})
        if (corner != c.pulse.corner) throw std::runtime_error(folder + ": the five files name different corners");
    for (long seed : {c.slicers.seed, c.clocks.seed, c.common.seed, c.latency.seed})
        if (seed != c.pulse.seed) throw std::runtime_error(folder + ": the five files name different seeds");
    if (c.common.boost != c.pulse.boost)
        throw std::runtime_error(folder + ": ctle_offset.txt and pulse.txt name different boost codes");
    if (std::fabs(c.clocks.period_ps - 2 * c.pulse.ui_ps) > 1e-6)
        throw std::runtime_error(folder + ": period_ps is not two unit intervals");
    return c;
}

}  // namespace edesel
