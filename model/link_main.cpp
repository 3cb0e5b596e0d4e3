#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <exception>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "agreement.hpp"
#include "command_line.hpp"
#include "procedures.hpp"

namespace {

const char* usage =
    "usage: link COMMAND --char DIR [--option value ...]\n"
    "commands and their own options:\n"
    "  train   training from reset: codes in force and lock time         [--settle-words 256] [--trace FILE]\n"
    "  lock    acquisition from every code at several arrival offsets    [--offsets-ps 0,3.90625,31.25] [--max-ui 10000]\n"
    "  track   +ppm and -ppm after lock                                 [--ppm 300] [--bits 1000000]\n"
    "  offset  largest frequency offset tracked without a slip, +ppm     [--ppm-first 300] [--ppm-step 100]\n"
    "          and -ppm, each from the first offset up to the first slip  [--ppm-last 5000] [--bits 1000000]\n"
    "  margin  errors with the data code forced around the trained code  [--reach 8] [--bits 1000000]\n"
    "                                                                    [--settle-words 256] [--data FILE]\n"
    "  jtol    sinusoidal jitter tolerance by bisection                  [--frequency-mhz 20] [--bits 1000000]\n"
    "                                                                    [--resolution-uipp 0.01]\n"
    "  bench   train, lock, track and jtol in turn                       [--settle-words 256] [--offsets-ps 0,3.90625,31.25]\n"
    "                                                                    [--max-ui 10000] [--ppm 300] [--track-bits 1000000]\n"
    "                                                                    [--frequency-mhz 20] [--jtol-bits 1000000]\n"
    "                                                                    [--resolution-uipp 0.01]\n"
    "  speed   data bits per second after training                      [--bits 2000000]\n"
    "  agree   model CTLE eye over the lane's window, without training   --data-code K --trims D0,D1,E0,E1 --cos C\n"
    "                                                                    [--pattern prbs7|prbs15] [--jitter-ps 0] [--seed 1]\n"
    "                                                                    [--launch-ps 0] [--idle 32] [--bits 160]\n"
    "                                                                    [--start-ps 2500] [--stop-ps 11500] [--fold FILE]\n"
    "every command but agree: [--pattern prbs7|prbs15|random] [--jitter-ps 1] [--seed 1]\n"
    "                         [--max-train-words 200000] [--kp 1] [--ki 1]\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Options {
public:
    Options(int argc, char** argv) {
        for (int i = 2; i < argc; ++i) {
            const std::string name = argv[i];
            if (name.rfind("--", 0) != 0) throw UsageError("unexpected argument '" + name + "'");
            if (i + 1 >= argc) throw UsageError(name + " needs a value");
            values_[name.substr(2)] = argv[++i];
        }
    }

    std::string text(const std::string& name, const std::string& fallback = "") {
        used_.push_back(name);
        auto found = values_.find(name);
        if (found != values_.end()) return found->second;
        if (fallback.empty()) throw UsageError("--" + name + " is required");
        return fallback;
    }

    double number(const std::string& name, double fallback) {
        used_.push_back(name);
        auto found = values_.find(name);
        return found == values_.end() ? fallback : parsed(name, found->second);
    }

    bool given(const std::string& name) const { return values_.count(name) != 0; }

    double number(const std::string& name) { return parsed(name, text(name)); }

    long count(const std::string& name, long fallback) {
        const double value = number(name, static_cast<double>(fallback));
        if (value < 0 || value != static_cast<long>(value)) throw UsageError("--" + name + " needs a whole count");
        return static_cast<long>(value);
    }

    std::vector<double> list(const std::string& name, const std::string& fallback) {
        std::vector<double> values;
        std::istringstream stream(text(name, fallback));
        std::string item;
        while (std::getline(stream, item, ',')) values.push_back(parsed(name, item));
        if (values.empty()) throw UsageError("--" + name + " needs at least one value");
        return values;
    }

    // every option given must have been asked for; all strays are named at once
    void finish() const {
        std::vector<std::string> strays;
        for (const auto& [name, value] : values_)
            if (std::find(used_.begin(), used_.end(), name) == used_.end()) strays.push_back("--" + name);
        if (strays.empty()) return;
        std::string names = strays.front();
        for (std::size_t i = 1; i < strays.size(); ++i) names += ", " + strays[i];
        throw UsageError((strays.size() == 1 ? "option " + names + " does not" : "options " + names + " do not") +
                         " belong to this command");
    }

private:
    static double parsed(const std::string& name, const std::string& text) {
        try {
            return edesel::number_argument("--" + name, text);
        } catch (const std::runtime_error& error) {
            throw UsageError(error.what());
        }
    }

    std::map<std::string, std::string> values_;
    std::vector<std::string> used_;
};

struct Common {
    edesel::Characterisation characterisation;
    edesel::LinkOptions link;
    edesel::Pattern pattern = edesel::Pattern::prbs7;
    long max_train_words = 0;
    std::string folder;
    std::string pattern_name;
};

// the run a recorded file comes from, as its first line
std::string provenance(const Common& common) {
    char line[512];
    std::snprintf(line, sizeof line,
                  "# link model, characterisation %s (corner %s), pattern %s, jitter %.2f ps rms, seed %llu, kp %d, ki %d",
                  common.folder.c_str(), common.characterisation.pulse.corner.c_str(),
                  common.pattern_name.c_str(), common.link.jitter_rms_ps,
                  static_cast<unsigned long long>(common.link.jitter_seed), common.link.kp, common.link.ki);
    return line;
}

FILE* open_record(const std::string& path) {
    FILE* file = std::fopen(path.c_str(), "w");
    if (!file) throw std::runtime_error("cannot write " + path);
    return file;
}

void close_record(FILE* file, const std::string& path) {
    if (std::ferror(file) || std::fclose(file) != 0) throw std::runtime_error("cannot write " + path);
}

// one of the names a command takes for its far end
std::string pattern_option(Options& options, const std::vector<std::string>& names) {
    const std::string name = options.text("pattern", names.front());
    if (std::find(names.begin(), names.end(), name) != names.end()) return name;
    std::string list = names.front();
    for (std::size_t i = 1; i < names.size(); ++i) list += (i + 1 == names.size() ? " or " : ", ") + names[i];
    throw UsageError("--pattern takes " + list + ", not '" + name + "'");
}

double jitter_option(Options& options, double fallback) {
    const double jitter = options.number("jitter-ps", fallback);
    if (!(jitter >= 0)) throw UsageError("--jitter-ps must not be negative");
    return jitter;
}

Common common_options(Options& options) {
    Common common;
    const std::string folder = options.text("char");
    common.link.jitter_rms_ps = jitter_option(options, 1.0);
    common.link.jitter_seed = static_cast<uint64_t>(options.count("seed", 1));
    common.pattern_name = pattern_option(options, {"prbs7", "prbs15", "random"});
    common.pattern = edesel::pattern_named(common.pattern_name);
    common.max_train_words = options.count("max-train-words", 200000);
    common.link.kp = static_cast<int>(options.count("kp", edesel::reg::kp_reset));
    common.link.ki = static_cast<int>(options.count("ki", edesel::reg::ki_reset));
    if (common.link.kp > 3 || common.link.ki > 3) throw UsageError("--kp and --ki take a setting of 0 to 3");
    common.link.write_loop = options.given("kp") || options.given("ki");
    common.folder = folder;
    common.characterisation = edesel::read_characterisation(folder);
    return common;
}

// a link with the chosen pattern; CTRL.prbs15 is written while reset is still asserted
// so the first training already checks PRBS-15
std::unique_ptr<edesel::Link> make_link(const Common& common) {
    auto link = std::make_unique<edesel::Link>(common.characterisation, common.link);
    link->set_pattern(common.pattern);
    return link;
}

void print_training(const edesel::Training& training, const edesel::Settled& settled) {
    std::printf("boost_code = %d\n", settled.boost);
    for (int s = 0; s < 4; ++s) std::printf("trim_%s = %d\n", edesel::slicer_names[s], settled.trims[s]);
    std::printf("cos_code = %d\n", settled.common_code);
    std::printf("data_code = %d\n", settled.data_code);
    std::printf("edge_code = %d\n", settled.edge_code);
    std::printf("lock_time_ns = %.1f\n", training.lock_time_ns);
    std::printf("training_words = %ld\n", training.words);
}

edesel::Training checked_training(edesel::Link& link, const Common& common) {
    const edesel::Training training = edesel::train_from_reset(link, common.max_train_words);
    if (!training.ready) {
        char message[128];
        std::snprintf(message, sizeof message, "training did not reach ready within %ld words (STATUS 0x%x)",
                      common.max_train_words, training.status);
        throw std::runtime_error(message);
    }
    return training;
}

void command_train(Options& options) {
    Common common = common_options(options);
    const long settle_words = options.count("settle-words", 256);
    const std::string trace = options.text("trace", "-");
    options.finish();
    auto link = make_link(common);

    // one line a word from the first word after reset, with the codes in force at its edge
    FILE* file = nullptr;
    if (trace != "-") {
        file = open_record(trace);
        std::fprintf(file, "%s\n# time_ns state sel_data trim_d0 trim_d1 trim_e0 trim_e1 cos\n", provenance(common).c_str());
        edesel::Link* traced = link.get();
        link->on_word = [file, traced](uint32_t, bool) {
            std::fprintf(file, "%.1f %d %d %d %d %d %d %d\n", traced->time_ps() * 1e-3, traced->state(), traced->sel_data(),
                         traced->trim(0), traced->trim(1), traced->trim(2), traced->trim(3), traced->common_code());
        };
    }
    std::printf("%s\n", provenance(common).c_str());
    const edesel::Training training = checked_training(*link, common);
    const edesel::Settled settled = edesel::settle(*link, settle_words);
    if (file) {
        link->on_word = nullptr;
        close_record(file, trace);
    }
    print_training(training, settled);
    const uint32_t loop = link->read_now(edesel::reg::loop);
    std::printf("kp = %u\n", loop & 3);
    std::printf("ki = %u\n", (loop >> 4) & 3);
}

void command_lock(Options& options, Common* given = nullptr) {
    Common common = given ? *given : common_options(options);
    edesel::LockOptions lock;
    lock.offsets_ps = options.list("offsets-ps", "0,3.90625,31.25");
    lock.max_ui = options.number("max-ui", 1e4);
    lock.max_train_words = common.max_train_words;
    if (!given) options.finish();
    const auto starts = edesel::lock_sweep(common.characterisation, common.link, lock);
    long failures = 0;
    double slowest = 0;
    for (const auto& start : starts) {
        if (!start.trained)
            std::printf("lock start offset %.3f ps code %2d: NOT LOCKED, the training before it did not reach ready\n",
                        start.offset_ps, start.code);
        else
            std::printf("lock start offset %.3f ps code %2d: %s after %.0f UI\n", start.offset_ps, start.code,
                        start.locked ? "locked" : "NOT LOCKED", start.lock_ui);
        if (!start.locked) ++failures;
        else slowest = std::max(slowest, start.lock_ui);
    }
    std::printf("lock_starts = %zu\n", starts.size());
    std::printf("lock_failures = %ld\n", failures);
    std::printf("lock_ui_slowest = %.0f\n", slowest);
}

void command_track(Options& options, Common* given = nullptr) {
    Common common = given ? *given : common_options(options);
    const double ppm = options.number("ppm", 300);
    const long bits = options.count(given ? "track-bits" : "bits", 1000000);
    if (!given) options.finish();
    long slips = 0, errors = 0, smallest = -1, untrained = 0;
    for (double offset : {ppm, -ppm}) {
        const edesel::Tracking run = edesel::track(common.characterisation, common.link, offset, bits, common.max_train_words);
        if (!run.trained) {
            std::printf("tracking %+.0f ppm: the training did not reach ready, nothing tracked\n", offset);
            ++untrained;
        } else {
            std::printf("tracking %+.0f ppm: %ld bits, %ld errors, %ld slips\n", offset, run.tally.data_bits,
                        run.tally.errors, run.tally.slips);
        }
        slips += run.tally.slips;
        errors += run.tally.errors;
        if (smallest < 0 || run.tally.data_bits < smallest) smallest = run.tally.data_bits;
    }
    std::printf("tracking: counts from the model, an estimate with %.2f ps rms random jitter at each slicer and no other noise\n",
                common.link.jitter_rms_ps);
    // no slip count stands for a run that never tracked, so the row cannot pass on it
    if (untrained == 0) std::printf("slips = %ld\n", slips);
    std::printf("tracking_untrained = %ld\n", untrained);
    std::printf("bits_tracked = %ld\n", smallest);
    std::printf("tracking_errors = %ld\n", errors);
}

void print_search(const char* sign, const edesel::OffsetSearch& search) {
    for (const auto& point : search.points) {
        if (!point.trained) std::printf("offset %+.0f ppm: fail, the training did not reach ready\n", point.ppm);
        else
            std::printf("offset %+.0f ppm: %s, %ld bits, %ld errors, %ld slips\n", point.ppm,
                        point.tally.slips == 0 ? "pass" : "fail", point.tally.data_bits, point.tally.errors,
                        point.tally.slips);
    }
    if (search.below_range) std::printf("offset search %s: the first offset already fails\n", sign);
    if (search.above_range) std::printf("offset search %s: no slip up to the last offset, the figure is a lower bound\n", sign);
    // the errors of the passing points, which a slip-free track can still have
    long errors = 0;
    for (const auto& point : search.points)
        if (point.trained && point.tally.slips == 0) errors += point.tally.errors;
    if (!search.below_range) std::printf("offset_tracked_ppm_%s = %.0f\n", sign, search.largest_ppm);
    std::printf("offset_below_range_%s = %d\n", sign, search.below_range ? 1 : 0);
    std::printf("offset_lower_bound_%s = %d\n", sign, search.above_range ? 1 : 0);
    std::printf("offset_errors_%s = %ld\n", sign, errors);
    // whether the search ended on a training that never reached ready rather than on a slip
    const bool untrained = !search.above_range && !search.points.empty() && !search.points.back().trained;
    std::printf("offset_ended_untrained_%s = %d\n", sign, untrained ? 1 : 0);
}

void command_offset(Options& options) {
    Common common = common_options(options);
    const double first = options.number("ppm-first", 300);
    const double step = options.number("ppm-step", 100);
    const double last = options.number("ppm-last", 5000);
    const long bits = options.count("bits", 1000000);
    options.finish();
    if (!(first > 0) || !(step > 0) || !(last >= first)) throw UsageError("--ppm-first and --ppm-step must be positive and --ppm-last at least --ppm-first");
    if (bits < 1000) throw UsageError("--bits must be at least 1000");

    const auto positive = edesel::offset_search(common.characterisation, common.link, +1, first, step, last, bits,
                                                common.max_train_words);
    const auto negative = edesel::offset_search(common.characterisation, common.link, -1, first, step, last, bits,
                                                common.max_train_words);
    print_search("positive", positive);
    print_search("negative", negative);
    std::printf("offset search: from the model, an estimate with %.2f ps rms random jitter at each slicer and no other noise\n",
                common.link.jitter_rms_ps);
    // no figure stands for a search whose first offset failed, so it cannot pass on it
    if (!positive.below_range && !negative.below_range)
        std::printf("offset_tracked_ppm = %.0f\n", std::min(positive.largest_ppm, negative.largest_ppm));
    std::printf("offset_bits_per_point = %ld\n", bits);
    std::printf("offset_points = %zu\n", positive.points.size() + negative.points.size());
}

void command_margin(Options& options) {
    Common common = common_options(options);
    const long reach = options.count("reach", 8);
    const long bits = options.count("bits", 1000000);
    const long settle_words = options.count("settle-words", 256);
    const std::string data = options.text("data", "-");
    options.finish();
    if (reach < 1 || reach > 8) throw UsageError("--reach lies in 1..8 codes");
    if (bits < 1000) throw UsageError("--bits must be at least 1000");

    const edesel::MarginScan scan = edesel::phase_margin(common.characterisation, common.link, static_cast<int>(reach),
                                                         bits, settle_words, common.max_train_words);
    if (!scan.trained) throw std::runtime_error("margin scan: the training did not reach ready");
    FILE* file = nullptr;
    if (data != "-") {
        file = open_record(data);
        std::fprintf(file, "%s\n# trained_code %d, ui_ps %g\n# code_offset code offset_ps errors bits\n",
                     provenance(common).c_str(), scan.trained_code, common.characterisation.pulse.ui_ps);
    }
    long errors_at_trained = -1;
    for (const auto& point : scan.points) {
        std::printf("margin code %+d (%2d) %+.3f ps: %ld errors in %ld bits\n", point.code_offset, point.code,
                    point.offset_ps, point.tally.errors, point.tally.data_bits);
        if (file)
            std::fprintf(file, "%d %d %.3f %ld %ld\n", point.code_offset, point.code, point.offset_ps, point.tally.errors,
                         point.tally.data_bits);
        if (point.code_offset == 0) errors_at_trained = point.tally.errors;
    }
    if (file) close_record(file, data);

    // codes on either side of the trained one without an error, counted outward to the first error
    auto clean_reach = [&](int direction) {
        int codes = 0;
        for (int k = direction; std::abs(k) <= reach; k += direction) {
            const auto& point = scan.points[static_cast<std::size_t>(k + reach)];
            if (point.tally.errors != 0) break;
            codes = std::abs(k);
        }
        return codes;
    };
    std::printf("margin scan: from the model, an estimate with %.2f ps rms random jitter at each slicer and no other noise\n",
                common.link.jitter_rms_ps);
    std::printf("margin_trained_code = %d\n", scan.trained_code);
    std::printf("margin_errors_at_trained = %ld\n", errors_at_trained);
    std::printf("margin_clean_codes_early = %d\n", clean_reach(-1));
    std::printf("margin_clean_codes_late = %d\n", clean_reach(+1));
    std::printf("margin_bits_per_point = %ld\n", bits);
}

void command_jtol(Options& options, Common* given = nullptr) {
    Common common = given ? *given : common_options(options);
    const double frequency = options.number("frequency-mhz", 20) * 1e6;
    const long bits = options.count(given ? "jtol-bits" : "bits", 1000000);
    const double resolution = options.number("resolution-uipp", 0.01);
    if (!given) options.finish();
    if (bits < 100000) throw UsageError("--bits must be at least 100000");
    const auto result =
        edesel::jitter_tolerance(common.characterisation, common.link, frequency, bits, resolution, common.max_train_words);
    for (const auto& point : result.points) {
        if (!point.trained) std::printf("jitter %.3f UIpp: fail, the training did not reach ready\n", point.uipp);
        else
            std::printf("jitter %.3f UIpp: %s, %ld bits, %ld errors, %ld slips\n", point.uipp,
                        point.passed ? "pass" : "fail", point.tally.data_bits, point.tally.errors, point.tally.slips);
    }
    if (result.below_range) std::printf("jitter tolerance: errors without sinusoidal jitter\n");
    if (result.above_range) std::printf("jitter tolerance: no failure up to %.2f UIpp, the figure is a lower bound\n", result.uipp);
    std::printf("jitter tolerance: from the model, an estimate with %.2f ps rms random jitter at each slicer and no other noise\n",
                common.link.jitter_rms_ps);
    std::printf("jtol_uipp_%.0fmhz = %.2f\n", frequency / 1e6, result.uipp);
    std::printf("jtol_bits_per_point = %ld\n", bits);
    std::printf("jtol_points = %zu\n", result.points.size());
}

void command_agree(Options& options) {
    const edesel::Characterisation c = edesel::read_characterisation(options.text("char"));
    const int data_code = static_cast<int>(options.count("data-code", 99));
    const std::vector<double> trim_values = options.list("trims", "");
    const double common_value = options.number("cos");
    edesel::LaneSequence sequence;
    sequence.pattern = pattern_option(options, {"prbs7", "prbs15"});
    const double jitter = jitter_option(options, 0.0);
    const uint64_t seed = static_cast<uint64_t>(options.count("seed", 1));
    sequence.launch_ps = options.number("launch-ps", 0);
    sequence.idle = options.count("idle", 32);
    sequence.bits = options.count("bits", 160);
    const double start = options.number("start-ps", 2500);
    const double stop = options.number("stop-ps", 11500);
    const std::string fold = options.text("fold", "-");
    options.finish();
    if (data_code > 15) throw UsageError("--data-code must lie in 0..15");
    if (trim_values.size() != 4) throw UsageError("--trims needs four levels, d0 d1 e0 e1");
    std::array<int, 4> trims{};
    for (int s = 0; s < 4; ++s) {
        trims[s] = static_cast<int>(trim_values[s]);
        if (trims[s] != trim_values[s] || trims[s] < 0 || trims[s] > edesel::code_top)
            throw UsageError("trim levels lie in 0..127");
    }
    const int common_code = static_cast<int>(common_value);
    if (common_code != common_value || common_code < 0 || common_code > edesel::code_top)
        throw UsageError("--cos lies in 0..127");

    edesel::Waveform wave;
    const edesel::Agreement result =
        edesel::agreement(c, sequence, start, stop, data_code, trims, common_code, &wave, jitter, seed);
    if (fold != "-") edesel::write_folded(fold, wave, c.pulse.ui_ps);
    std::printf("agree: %s, %ld bits after %ld of idle, %.2f ps rms random jitter at each decision, seed %llu\n",
                sequence.pattern.c_str(), sequence.bits, sequence.idle, jitter, static_cast<unsigned long long>(seed));
    std::printf("model_eye_height_mv = %.3f\n", result.eye.height_mv);
    std::printf("model_eye_width_ui = %.4f\n", result.eye.width_ui);
    std::printf("model_eye_left_ps = %.3f\n", result.eye.left_ps);
    std::printf("model_eye_right_ps = %.3f\n", result.eye.right_ps);
    std::printf("model_sampling_margin_d0_ps = %.3f\n", result.margin_ps[0]);
    std::printf("model_sampling_margin_d1_ps = %.3f\n", result.margin_ps[1]);
    std::printf("model_sampling_margin_ps = %.3f\n", result.margin_ps[result.worse()]);
    std::printf("sampling margin: the worse data slicer is %s\n", edesel::slicer_names[result.worse()]);
    std::printf("model_errors = %ld\n", result.errors);
    std::printf("model_bits = %ld\n", result.bits);
}

void command_bench(Options& options) {
    Common common = common_options(options);
    const long settle_words = options.count("settle-words", 256);
    options.list("offsets-ps", "0,3.90625,31.25");
    options.number("max-ui", 1e4);
    options.number("ppm", 300);
    options.count("track-bits", 0);
    options.count("jtol-bits", 0);
    options.number("frequency-mhz", 20);
    options.number("resolution-uipp", 0.01);
    options.finish();
    {
        // a training that fails is a figure of the bench here, and every part below trains again
        auto link = make_link(common);
        const edesel::Training training = edesel::train_from_reset(*link, common.max_train_words);
        std::printf("training_ready = %d\n", training.ready ? 1 : 0);
        if (training.ready) print_training(training, edesel::settle(*link, settle_words));
        else std::printf("training from reset did not reach ready (STATUS 0x%x)\n", training.status);
    }
    command_lock(options, &common);
    command_track(options, &common);
    command_jtol(options, &common);
}

void command_speed(Options& options) {
    Common common = common_options(options);
    const long bits = options.count("bits", 2000000);
    options.finish();
    auto link = make_link(common);
    checked_training(*link, common);
    link->reset_tally();
    const auto begin = std::chrono::steady_clock::now();
    const long cycles = link->cycles();
    link->run_until([&] { return link->tally().data_bits >= bits; }, bits / 4 + 1000);
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
    const double simulated = (link->cycles() - cycles) * 8.0;
    std::printf("bits_simulated = %.0f\n", simulated);
    std::printf("bits_per_second = %.0f\n", simulated / seconds);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fprintf(stderr, "%s", usage);
        return 2;
    }
    const std::string command = argv[1];
    try {
        Options options(argc, argv);
        if (command == "train") command_train(options);
        else if (command == "lock") command_lock(options);
        else if (command == "track") command_track(options);
        else if (command == "offset") command_offset(options);
        else if (command == "margin") command_margin(options);
        else if (command == "jtol") command_jtol(options);
        else if (command == "agree") command_agree(options);
        else if (command == "bench") command_bench(options);
        else if (command == "speed") command_speed(options);
        else throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError& error) {
        std::fprintf(stderr, "link: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fflush(stdout);
        std::fprintf(stderr, "link %s: %s\n", command.c_str(), error.what());
        return 1;
    }
    return std::fflush(stdout) == 0 ? 0 : 1;
}
