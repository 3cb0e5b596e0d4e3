#pragma once
#include <stdexcept>
#include <string>

#include "wrdata.hpp"

namespace edesel {

inline double number_argument(const std::string& option, const std::string& text) {
    double value = 0;
    if (!parse_number(text, value)) throw std::runtime_error(option + " needs a number, got '" + text + "'");
    return value;
}

// one input file and any number of "--name value" pairs, in any order.
// take_option returns false for a name it does not know.
template <typename TakeOption>
std::string parse_command_line(int argc, char** argv, TakeOption take_option) {
    std::string path;
    for (int i = 1; i < argc; ++i) {
        const std::string argument = argv[i];
        if (argument.rfind("--", 0) == 0) {
            if (i + 1 >= argc) throw std::runtime_error(argument + " needs a value");
            const std::string value = argv[++i];
            if (!take_option(argument, value)) throw std::runtime_error("unknown option " + argument);
        } else if (path.empty()) {
            path = argument;
        } else {
            throw std::runtime_error("more than one input file");
        }
    }
    if (path.empty()) throw std::runtime_error("no input file");
    return path;
}

}  // namespace edesel
