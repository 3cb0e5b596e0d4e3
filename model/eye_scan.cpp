#include <cstdio>
#include <exception>
#include <sstream>
#include <string>
#include <vector>

#include "eye.hpp"
#include "eye_wrdata.hpp"

namespace {

struct Options {
    std::string path;
    std::string signal;
    std::string positive = "outp";
    std::string negative = "outn";
    double ui = 62.5e-12;
    double start = 0.0;
    int steps = 256;
    std::vector<double> at_ps;
    std::vector<double> sample_ps;
};

const char* usage =
    "usage: eye_scan FILE [--signal NAME | --pos NAME --neg NAME] [--ui S] [--start S]\n"
    "                [--steps N] [--at PS,PS,...] [--sample PS,PS,...]\n"
    "FILE is ngspice wrdata output (wr_singlescale, wr_vecnames); the default pair is outp, outn\n";

double number_argument(const std::string& option, const std::string& text) {
    double value = 0;
    if (!edesel::parse_number(text, value)) throw std::runtime_error(option + " needs a number, got '" + text + "'");
    return value;
}

std::vector<double> number_list(const std::string& option, const std::string& text) {
    std::vector<double> values;
    std::istringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ',')) values.push_back(number_argument(option, item));
    if (values.empty()) throw std::runtime_error(option + " needs at least one number");
    return values;
}

Options parse_options(int argc, char** argv) {
    Options options;
    for (int i = 1; i < argc; ++i) {
        const std::string argument = argv[i];
        if (argument.rfind("--", 0) == 0) {
            if (i + 1 >= argc) throw std::runtime_error(argument + " needs a value");
            const std::string value = argv[++i];
            if (argument == "--signal") options.signal = value;
            else if (argument == "--pos") options.positive = value;
            else if (argument == "--neg") options.negative = value;
            else if (argument == "--ui") options.ui = number_argument(argument, value);
            else if (argument == "--start") options.start = number_argument(argument, value);
            else if (argument == "--steps") options.steps = static_cast<int>(number_argument(argument, value));
            else if (argument == "--at") options.at_ps = number_list(argument, value);
            else if (argument == "--sample") options.sample_ps = number_list(argument, value);
            else throw std::runtime_error("unknown option " + argument);
        } else if (options.path.empty()) {
            options.path = argument;
        } else {
            throw std::runtime_error("more than one input file");
        }
    }
    if (options.path.empty()) throw std::runtime_error("no input file");
    return options;
}

}  // namespace

int main(int argc, char** argv) {
    Options options;
    try {
        options = parse_options(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "eye_scan: %s\n%s", error.what(), usage);
        return 2;
    }

    try {
        const edesel::WaveTable table = edesel::read_wrdata(options.path);
        std::vector<double> difference;
        if (!options.signal.empty()) {
            difference = table.column(options.signal);
        } else {
            const std::vector<double>& positive = table.column(options.positive);
            const std::vector<double>& negative = table.column(options.negative);
            for (std::size_t i = 0; i < positive.size(); ++i) difference.push_back(positive[i] - negative[i]);
        }

        const edesel::EyeScan scan(table.time, difference, options.ui, options.start, options.steps);
        const edesel::Eye eye = scan.measure();
        std::printf("eye_height_mv = %.3f\n", eye.height_mv);
        std::printf("eye_width_ui = %.4f\n", eye.width_ui);
        std::printf("eye_best_ps = %.3f\n", eye.best_ps);
        std::printf("eye_left_ps = %.3f\n", eye.left_ps);
        std::printf("eye_right_ps = %.3f\n", eye.right_ps);
        std::printf("eye_mid_mv = %.3f\n", eye.mid_v * 1e3);
        std::printf("unit_intervals = %ld\n", eye.unit_intervals);
        for (double phase : options.at_ps)
            std::printf("opening_mv at %.3f ps = %.3f\n", phase, scan.opening(phase * 1e-12, eye.mid_v) * 1e3);
        for (double phase : options.sample_ps)
            std::printf("sampling_margin_ps at %.3f ps = %.3f\n", phase, edesel::sampling_margin_ps(eye, phase));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "eye_scan: %s\n", error.what());
        return 2;
    }
    return 0;
}
