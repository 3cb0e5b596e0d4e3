#pragma once
#include <algorithm>
#include <cctype>
#include <cmath>
#include <complex>
#include <cstdlib>
#include <fstream>
#include <istream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace edesel {

// a table written by ngspice's wrdata with wr_singlescale and wr_vecnames
struct WaveTable {
    std::string source;
    std::string scale_name;
    std::vector<double> scale;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    // "din3", "DIN3" and "v(din3)" all name the same vector
    static std::string plain_name(const std::string& name) {
        std::string lower;
        for (char c : name) lower += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        if (lower.size() > 3 && lower.compare(0, 2, "v(") == 0 && lower.back() == ')' &&
            lower.find_first_of("()", 2) == lower.size() - 1)
            return lower.substr(2, lower.size() - 3);
        return lower;
    }

    int find(const std::string& name) const {
        const std::string wanted = plain_name(name);
        for (std::size_t i = 0; i < names.size(); ++i)
            if (plain_name(names[i]) == wanted) return static_cast<int>(i);
        return -1;
    }

    const std::vector<double>& column(const std::string& name) const {
        const int i = find(name);
        if (i < 0) throw std::runtime_error(source + ": no column named " + name + " (nor v(" + name + "))");
        return columns[static_cast<std::size_t>(i)];
    }

    // wrdata writes a complex vector as two columns under one name, real part first
    std::vector<std::complex<double>> complex_column(const std::string& name) const {
        const std::vector<double>& real = column(name);
        const std::size_t i = static_cast<std::size_t>(find(name));
        if (i + 1 >= names.size() || plain_name(names[i + 1]) != plain_name(names[i]))
            throw std::runtime_error(source + ": " + name + " has one column, a complex vector needs two");
        const std::vector<double>& imaginary = columns[i + 1];
        std::vector<std::complex<double>> values;
        for (std::size_t k = 0; k < real.size(); ++k) values.emplace_back(real[k], imaginary[k]);
        return values;
    }
};

inline std::vector<std::string> split_fields(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field) fields.push_back(field);
    return fields;
}

inline bool parse_number(const std::string& text, double& value) {
    const char* begin = text.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && std::isfinite(value);
}

inline WaveTable read_wrdata(std::istream& in, const std::string& source, std::size_t min_rows = 2) {
    WaveTable table;
    table.source = source;
    std::string line;
    std::size_t line_number = 0;
    std::vector<std::string> header;
    while (header.empty() && std::getline(in, line)) {
        ++line_number;
        header = split_fields(line);
    }
    if (header.empty()) throw std::runtime_error(source + ": empty file");
    double probe = 0;
    if (parse_number(header[0], probe))
        throw std::runtime_error(source + ": first line holds numbers, not vector names (set wr_vecnames)");
    if (header.size() < 2) throw std::runtime_error(source + ": header names no vector after " + header[0]);
    table.scale_name = header[0];
    table.names.assign(header.begin() + 1, header.end());
    table.columns.resize(table.names.size());

    while (std::getline(in, line)) {
        ++line_number;
        const std::vector<std::string> fields = split_fields(line);
        if (fields.empty()) continue;
        const std::string where = source + " line " + std::to_string(line_number);
        if (fields.size() != header.size())
            throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, header has " +
                                     std::to_string(header.size()));
        std::vector<double> row(fields.size());
        for (std::size_t i = 0; i < fields.size(); ++i)
            if (!parse_number(fields[i], row[i]))
                throw std::runtime_error(where + ": field " + std::to_string(i + 1) + " '" + fields[i] +
                                         "' is not a number");
        if (!table.scale.empty() && row[0] <= table.scale.back())
            throw std::runtime_error(where + ": " + table.scale_name + " does not increase");
        table.scale.push_back(row[0]);
        for (std::size_t i = 1; i < row.size(); ++i) table.columns[i - 1].push_back(row[i]);
    }

    if (table.scale.size() < min_rows)
        throw std::runtime_error(source + ": " + std::to_string(table.scale.size()) + " rows, at least " +
                                 std::to_string(min_rows) + " needed");
    return table;
}

inline WaveTable read_wrdata(const std::string& path, std::size_t min_rows = 2) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open");
    return read_wrdata(file, path, min_rows);
}

// linear interpolation, held at the end values outside the record
inline double value_at(const std::vector<double>& time, const std::vector<double>& value, double t) {
    if (t <= time.front()) return value.front();
    if (t >= time.back()) return value.back();
    const std::size_t i = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), t) - time.begin());
    const double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

struct Crossing {
    double time;
    bool rising;
};

// every crossing of a level, linearly interpolated; a sample exactly at the level counts as low
inline std::vector<Crossing> level_crossings(const std::vector<double>& time, const std::vector<double>& value,
                                             double level) {
    std::vector<Crossing> crossings;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const bool was_high = value[i - 1] > level;
        const bool is_high = value[i] > level;
        if (was_high == is_high) continue;
        const double fraction = (level - value[i - 1]) / (value[i] - value[i - 1]);
        crossings.push_back({time[i - 1] + fraction * (time[i] - time[i - 1]), is_high});
    }
    return crossings;
}

}  // namespace edesel
