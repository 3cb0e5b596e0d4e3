#pragma once
#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace edesel {

// a table written by ngspice's wrdata with wr_singlescale and wr_vecnames
struct WaveTable {
    std::vector<std::string> names;
    std::vector<double> time;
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
        if (i < 0) throw std::runtime_error("no column named " + name + " (nor v(" + name + "))");
        return columns[static_cast<std::size_t>(i)];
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

inline WaveTable read_wrdata(const std::string& path, std::size_t min_rows = 2) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open");

    WaveTable table;
    std::string line;
    std::size_t line_number = 0;
    std::vector<std::string> header;
    while (header.empty() && std::getline(file, line)) {
        ++line_number;
        header = split_fields(line);
    }
    if (header.empty()) throw std::runtime_error(path + ": empty file");
    double probe = 0;
    if (parse_number(header[0], probe))
        throw std::runtime_error(path + ": first line holds numbers, not vector names (set wr_vecnames)");
    if (header.size() < 2) throw std::runtime_error(path + ": header names no vector after time");
    table.names.assign(header.begin() + 1, header.end());
    table.columns.resize(table.names.size());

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
        if (!table.time.empty() && row[0] <= table.time.back())
            throw std::runtime_error(where + ": time does not increase");
        table.time.push_back(row[0]);
        for (std::size_t i = 1; i < row.size(); ++i) table.columns[i - 1].push_back(row[i]);
    }

    if (table.time.size() < min_rows)
        throw std::runtime_error(path + ": " + std::to_string(table.time.size()) + " rows, at least " +
                                 std::to_string(min_rows) + " needed");
    return table;
}

// linear interpolation, held at the end values outside the record
inline double value_at(const std::vector<double>& time, const std::vector<double>& value, double t) {
    if (t <= time.front()) return value.front();
    if (t >= time.back()) return value.back();
    const std::size_t i = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), t) - time.begin());
    const double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

}  // namespace edesel
