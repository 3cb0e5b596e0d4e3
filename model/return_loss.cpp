#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const double reference_ohm = 100.0;

// a perfect match would print -inf, which a figure parser may not read
const double floor_db = -200.0;

struct Sweep {
    std::vector<double> frequency;
    std::vector<std::complex<double>> impedance;
};

std::vector<std::string> split_fields(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field) fields.push_back(field);
    return fields;
}

bool parse_number(const std::string& text, double& value) {
    const char* begin = text.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && std::isfinite(value);
}

// wrdata writes a complex vector as two columns under one name, real part first
Sweep read_sweep(const std::string& path, const std::string& column) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open");

    std::string line;
    std::size_t line_number = 0;
    std::vector<std::string> header;
    while (header.empty() && std::getline(file, line)) {
        ++line_number;
        header = split_fields(line);
    }
    if (header.empty()) throw std::runtime_error(path + ": empty file");
    if (header[0] != "frequency")
        throw std::runtime_error(path + ": first column is '" + header[0] +
                                 "', not frequency (an AC sweep written with wr_vecnames and wr_singlescale)");

    std::size_t real_index = 0;
    for (std::size_t i = 1; i < header.size() && real_index == 0; ++i)
        if (header[i] == column) real_index = i;
    if (real_index == 0) throw std::runtime_error(path + ": no column named " + column);
    if (real_index + 1 >= header.size() || header[real_index + 1] != column)
        throw std::runtime_error(path + ": " + column + " has one column, a complex vector needs two");

    Sweep sweep;
    while (std::getline(file, line)) {
        ++line_number;
        const std::vector<std::string> fields = split_fields(line);
        if (fields.empty()) continue;
        const std::string where = path + " line " + std::to_string(line_number);
        if (fields.size() != header.size())
            throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, header has " +
                                     std::to_string(header.size()));
        std::vector<double> row(fields.size());
        for (std::size_t i = 0; i < fields.size(); ++i)
            if (!parse_number(fields[i], row[i]))
                throw std::runtime_error(where + ": field " + std::to_string(i + 1) + " '" + fields[i] +
                                         "' is not a number");
        if (!sweep.frequency.empty() && row[0] <= sweep.frequency.back())
            throw std::runtime_error(where + ": frequency does not increase");
        sweep.frequency.push_back(row[0]);
        sweep.impedance.emplace_back(row[real_index], row[real_index + 1]);
    }
    if (sweep.frequency.empty()) throw std::runtime_error(path + ": no rows");
    return sweep;
}

double sdd11_db(std::complex<double> impedance) {
    const double magnitude = std::abs((impedance - reference_ohm) / (impedance + reference_ohm));
    return std::max(20.0 * std::log10(magnitude), floor_db);
}

[[noreturn]] void usage(const std::string& problem) {
    std::fprintf(stderr, "return_loss: %s\nusage: return_loss [--fmax HZ] CODE0_FILE [CODE1_FILE ...]\n",
                 problem.c_str());
    std::exit(2);
}

}  // namespace

int main(int argc, char** argv) {
    double fmax = 8e9;
    std::vector<std::string> paths;
    for (int i = 1; i < argc; ++i) {
        const std::string argument = argv[i];
        if (argument == "--fmax") {
            if (i + 1 >= argc || !parse_number(argv[i + 1], fmax) || fmax <= 0)
                usage("--fmax needs a positive frequency in Hz");
            ++i;
        } else if (argument.size() > 1 && argument[0] == '-') {
            usage("unknown option " + argument);
        } else {
            paths.push_back(argument);
        }
    }
    if (paths.empty()) usage("no impedance file given");

    // the k-th file is boost code k
    double worst_db = -HUGE_VAL, worst_frequency = 0;
    int worst_code = -1;
    try {
        for (std::size_t code = 0; code < paths.size(); ++code) {
            const Sweep sweep = read_sweep(paths[code], "zdiff");

            if (sweep.frequency.back() < fmax) {
                std::ostringstream text;
                text << paths[code] << ": sweep ends at " << sweep.frequency.back() << " Hz, below fmax " << fmax
                     << " Hz";
                throw std::runtime_error(text.str());
            }
            if (sweep.frequency.front() > fmax)
                throw std::runtime_error(paths[code] + ": no point at or below fmax");

            for (std::size_t i = 0; i < sweep.frequency.size() && sweep.frequency[i] <= fmax; ++i) {
                const double db = sdd11_db(sweep.impedance[i]);
                if (db > worst_db) {
                    worst_db = db;
                    worst_code = static_cast<int>(code);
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
    return 0;
}
