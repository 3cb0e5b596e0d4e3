#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "wrdata.hpp"

namespace {

const double reference_ohm = 100.0;

// a perfect match would print -inf, which a figure parser may not read
const double floor_db = -200.0;

struct Sweep {
    std::vector<double> frequency;
    std::vector<std::complex<double>> impedance;
};

Sweep read_sweep(const std::string& path, const std::string& column) {
    const edesel::WaveTable table = edesel::read_wrdata(path, 1);
    if (table.scale_name != "frequency")
        throw std::runtime_error(path + ": first column is '" + table.scale_name +
                                 "', not frequency (an AC sweep written with wr_vecnames and wr_singlescale)");
    return {table.scale, table.complex_column(column)};
}

double sdd11_db(std::complex<double> impedance) {
    const double magnitude = std::abs((impedance - reference_ohm) / (impedance + reference_ohm));
    return std::max(20.0 * std::log10(magnitude), floor_db);
}

[[noreturn]] void usage(const std::string& problem) {
    std::fprintf(stderr, "return_loss: %s\nusage: return_loss [--fmax HZ] [--codes N] CODE0_FILE [CODE1_FILE ...]\n",
                 problem.c_str());
    std::exit(2);
}

}  // namespace

int main(int argc, char** argv) {
    double fmax = 8e9;
    int codes = 0;
    std::vector<std::string> paths;
    for (int i = 1; i < argc; ++i) {
        const std::string argument = argv[i];
        if (argument == "--fmax") {
            if (i + 1 >= argc || !edesel::parse_number(argv[i + 1], fmax) || fmax <= 0)
                usage("--fmax needs a positive frequency in Hz");
            ++i;
        } else if (argument == "--codes") {
            double value = 0;
            if (i + 1 >= argc || !edesel::parse_number(argv[i + 1], value) || value < 1 || value != std::floor(value))
                usage("--codes needs a positive whole number");
            codes = static_cast<int>(value);
            ++i;
        } else if (argument.size() > 1 && argument[0] == '-') {
            usage("unknown option " + argument);
        } else {
            paths.push_back(argument);
        }
    }
    if (paths.empty()) usage("no impedance file given");
    if (codes == 0) codes = static_cast<int>(paths.size());
    if (paths.size() % codes != 0) usage("the file count is not a whole number of states of --codes files");

    // file k is boost code k mod codes in load state k / codes
    double worst_db = -HUGE_VAL, worst_frequency = 0;
    int worst_code = -1, worst_state = -1;
    try {
        for (std::size_t k = 0; k < paths.size(); ++k) {
            const std::string& path = paths[k];
            const Sweep sweep = read_sweep(path, "zdiff");

            if (sweep.frequency.back() < fmax) {
                std::ostringstream text;
                text << path << ": sweep ends at " << sweep.frequency.back() << " Hz, below fmax " << fmax
                     << " Hz";
                throw std::runtime_error(text.str());
            }
            if (sweep.frequency.front() > fmax)
                throw std::runtime_error(path + ": no point at or below fmax");

            for (std::size_t i = 0; i < sweep.frequency.size() && sweep.frequency[i] <= fmax; ++i) {
                const double db = sdd11_db(sweep.impedance[i]);
                if (db > worst_db) {
                    worst_db = db;
                    worst_code = static_cast<int>(k) % codes;
                    worst_state = static_cast<int>(k) / codes;
                    worst_frequency = sweep.frequency[i];
                }
            }
        }
    } catch (const std::exception& e) {
        std::fprintf(stderr, "return_loss: %s\n", e.what());
        return 1;
    }

    std::printf("worst_db = %.2f\n", worst_db);
    std::printf("worst_code = %d\n", worst_code);
    std::printf("worst_freq_ghz = %.3f\n", worst_frequency / 1e9);
    std::printf("worst_state = %d\n", worst_state);
    return 0;
}
