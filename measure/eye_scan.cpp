#include <cstdio>
#include <exception>
#include <sstream>
#include <string>
#include <vector>

#include "command_line.hpp"
#include "eye.hpp"
#include "wrdata.hpp"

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

std::vector<double> number_list(const std::string& option, const std::string& text) {
    std::vector<double> values;
    std::istringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ',')) values.push_back(edesel::number_argument(option, item));
    if (values.empty()) throw std::runtime_error(option + " needs at least one number");
    return values;
}

Options parse_options(int argc, char** argv) {
    Options options;
    options.path = edesel::parse_command_line(argc, argv, [&](const std::string& option, const std::string& value) {
        if (option == "--signal") options.signal = value;
        else if (option == "--pos") options.positive = value;
        else if (option == "--neg") options.negative = value;
        else if (option == "--ui") options.ui = edesel::number_argument(option, value);
        else if (option == "--start") options.start = edesel::number_argument(option, value);
        else if (option == "--steps") options.steps = static_cast<int>(edesel::number_argument(option, value));
        else if (option == "--at") options.at_ps = number_list(option, value);
        else if (option == "--sample") options.sample_ps = number_list(option, value);
        else return false;
        return true;
    });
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

        const edesel::EyeScan scan(table.scale, difference, options.ui, options.start, options.steps);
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
