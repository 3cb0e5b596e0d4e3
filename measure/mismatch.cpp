#include <cmath>
#include <cstdint>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace mismatch {

struct Options {
    std::uint64_t seed = 0;
    bool seed_given = false;
    double sigma_mv = 10.0;
    std::string strip;
    std::string deck;
};

// one logical line: continuation lines joined, comments removed, lower case
struct Line {
    std::vector<std::string> fields;
    std::string where;
};

struct Subckt {
    std::vector<std::string> ports;
    std::vector<Line> body;
    std::string where;
};

struct Netlist {
    std::map<std::string, Subckt> subckts;
    std::vector<Line> top;
};

struct Device {
    std::string path;
    double delvt;
};

[[noreturn]] inline void fail(const std::string& message) { throw std::runtime_error(message); }

inline std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// splits on white space, keeping a brace expression or a quoted string in one field
inline std::vector<std::string> split(const std::string& text, const std::string& where) {
    std::vector<std::string> fields;
    std::string field;
    int depth = 0;
    char quote = 0;
    for (char c : text) {
        if (quote) {
            field += c;
            if (c == quote) quote = 0;
            continue;
        }
        if (c == '"' || c == '\'') {
            quote = c;
            field += c;
            continue;
        }
        if (c == '{') ++depth;
        if (c == '}' && --depth < 0) fail(where + ": unbalanced brace");
        if (depth == 0 && std::isspace(static_cast<unsigned char>(c))) {
            if (!field.empty()) fields.push_back(field);
            field.clear();
            continue;
        }
        field += c;
    }
    if (depth != 0 || quote) fail(where + ": unbalanced brace or quote");
    if (!field.empty()) fields.push_back(field);
    return fields;
}

// an inline comment starts at '$' or ';' after white space
inline std::string strip_comment(const std::string& text) {
    for (std::size_t i = 0; i < text.size(); ++i)
        if ((text[i] == '$' || text[i] == ';') && (i == 0 || std::isspace(static_cast<unsigned char>(text[i - 1]))))
            return text.substr(0, i);
    return text;
}

inline std::string unquote(const std::string& text) {
    if (text.size() >= 2 && (text.front() == '"' || text.front() == '\'') && text.back() == text.front())
        return text.substr(1, text.size() - 2);
    return text;
}

class Reader {
public:
    Netlist netlist;

    void read(const std::filesystem::path& path, bool title_line) {
        std::ifstream file(path);
        if (!file) fail("cannot open " + path.string());
        const std::filesystem::path canonical = std::filesystem::weakly_canonical(path);
        if (!open_.insert(canonical.string()).second) fail(path.string() + " includes itself");

        // logical lines
        std::vector<std::pair<std::string, std::string>> lines;
        std::string text;
        int number = 0;
        bool first = true;
        bool control = false;
        while (std::getline(file, text)) {
            ++number;
            if (!text.empty() && text.back() == '\r') text.pop_back();
            if (first && title_line) {
                first = false;
                continue;
            }
            first = false;
            const std::string where = path.string() + ":" + std::to_string(number);
            std::size_t start = text.find_first_not_of(" \t");
            if (start == std::string::npos) continue;
            if (text[start] == '*') continue;
            text = text.substr(start);

            // control sections are ngspice commands, not netlist, so they are dropped unread
            const std::string keyword = lower(text.substr(0, text.find_first_of(" \t")));
            if (control) {
                if (keyword == ".endc") control = false;
                continue;
            }
            if (keyword == ".control") {
                control = true;
                continue;
            }

            text = strip_comment(text);
            if (text.empty()) continue;
            if (text[0] == '+') {
                if (lines.empty()) fail(where + ": continuation line with nothing to continue");
                lines.back().first += " " + text.substr(1);
            } else {
                lines.emplace_back(text, where);
            }
        }

        for (const auto& [joined, where] : lines) {
            std::vector<std::string> fields = split(joined, where);
            if (fields.empty()) continue;
            const std::string keyword = lower(fields[0]);
            if (keyword == ".end") break;
            if (keyword == ".include" || keyword == ".inc") {
                if (fields.size() != 2) fail(where + ": .include needs one file name");
                std::filesystem::path included = unquote(fields[1]);
                if (included.is_relative()) included = path.parent_path() / included;
                if (!std::filesystem::exists(included)) fail(where + ": missing include " + included.string());
                read(included, false);
                continue;
            }
            if (keyword == ".if" || keyword == ".elseif" || keyword == ".else" || keyword == ".endif")
                fail(where + ": conditional netlists are not followed");
            for (std::string& field : fields) field = lower(field);
            if (keyword == ".subckt") {
                if (current_) fail(where + ": nested .subckt definitions are not followed");
                if (fields.size() < 2) fail(where + ": .subckt without a name");
                const std::string name = fields[1];
                if (netlist.subckts.count(name)) fail(where + ": subckt " + name + " defined twice");
                Subckt subckt;
                subckt.where = where;
                for (std::size_t i = 2; i < fields.size(); ++i) {
                    if (fields[i] == "params:" || fields[i].find('=') != std::string::npos) break;
                    subckt.ports.push_back(fields[i]);
                }
                current_ = &netlist.subckts[name];
                *current_ = subckt;
                current_name_ = name;
                continue;
            }
            if (keyword == ".ends") {
                if (!current_) fail(where + ": .ends without .subckt");
                if (fields.size() > 1 && fields[1] != current_name_)
                    fail(where + ": .ends " + fields[1] + " closes " + current_name_);
                current_ = nullptr;
                continue;
            }
            if (keyword[0] == '.') continue;
            Line line{fields, where};
            if (current_)
                current_->body.push_back(line);
            else
                netlist.top.push_back(line);
        }
        open_.erase(canonical.string());
    }

    void finish() const {
        if (current_) fail("subckt " + current_name_ + " has no .ends");
    }

private:
    Subckt* current_ = nullptr;
    std::string current_name_;
    std::set<std::string> open_;
};

// nodes and subckt name of an instance line, without its parameters
inline std::pair<std::vector<std::string>, std::string> instance_parts(const Line& line) {
    std::vector<std::string> parts;
    for (std::size_t i = 1; i < line.fields.size(); ++i) {
        const std::string& field = line.fields[i];
        if (field == "params:" || field.find('=') != std::string::npos) break;
        if (i + 1 < line.fields.size() && line.fields[i + 1][0] == '=') break;
        parts.push_back(field);
    }
    if (parts.empty()) fail(line.where + ": instance " + line.fields[0] + " names no subckt");
    const std::string name = parts.back();
    parts.pop_back();
    return {parts, name};
}

inline void expand(const Netlist& netlist, const std::vector<Line>& body, const std::string& prefix,
                   std::vector<std::string>& stack, std::vector<std::string>& paths) {
    for (const Line& line : body) {
        const std::string& name = line.fields[0];
        if (name[0] == 'n') {
            if (line.fields.size() < 4) fail(line.where + ": device " + name + " has too few fields");
            paths.push_back(prefix + name);
        } else if (name[0] == 'x') {
            const auto [nodes, subckt_name] = instance_parts(line);
            const auto found = netlist.subckts.find(subckt_name);
            if (found == netlist.subckts.end()) fail(line.where + ": undefined subckt " + subckt_name);
            const Subckt& subckt = found->second;
            if (nodes.size() != subckt.ports.size())
                fail(line.where + ": instance " + name + " has " + std::to_string(nodes.size()) + " nodes, " +
                     subckt_name + " has " + std::to_string(subckt.ports.size()) + " ports");
            for (const std::string& open : stack)
                if (open == subckt_name) fail(line.where + ": subckt " + subckt_name + " instantiates itself");
            stack.push_back(subckt_name);
            expand(netlist, subckt.body, prefix + name + ".", stack, paths);
            stack.pop_back();
        }
    }
}

// every N device of the deck by its instance path, in deck order
inline std::vector<std::string> device_paths(const std::string& deck) {
    Reader reader;
    reader.read(deck, true);
    reader.finish();
    std::vector<std::string> stack, paths;
    expand(reader.netlist, reader.netlist.top, "", stack, paths);
    return paths;
}

inline std::uint64_t splitmix(std::uint64_t& state) {
    std::uint64_t z = (state += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

// a standard normal drawn from the seed and the path alone, by Box-Muller
inline double standard_normal(std::uint64_t seed, const std::string& path) {
    std::uint64_t state = seed;
    std::uint64_t key = splitmix(state);
    for (unsigned char c : path) {
        state = key ^ c;
        key = splitmix(state);
    }
    state = key;
    const double u1 = (static_cast<double>(splitmix(state) >> 11) + 1.0) * 0x1.0p-53;
    const double u2 = static_cast<double>(splitmix(state) >> 11) * 0x1.0p-53;
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * M_PI * u2);
}

inline std::string stripped(const std::string& path, const std::string& prefix) {
    if (!prefix.empty() && path.compare(0, prefix.size(), prefix) == 0) return path.substr(prefix.size());
    return path;
}

inline std::vector<Device> draw(const Options& options) {
    std::vector<Device> devices;
    for (const std::string& path : device_paths(options.deck))
        devices.push_back({path, options.sigma_mv * 1e-3 * standard_normal(options.seed, stripped(path, options.strip))});
    return devices;
}

// ngspice names a device inside a subckt by its letter, then the instance path
inline std::string alter_line(const Device& device) {
    const std::size_t last = device.path.rfind('.');
    const std::string name =
        last == std::string::npos ? device.path : device.path.substr(last + 1, 1) + "." + device.path;
    char value[32];
    std::snprintf(value, sizeof value, "%.6e", device.delvt);
    return "alter @" + name + "[delvtrand]=" + value;
}

inline Options parse(int argc, char** argv) {
    Options options;
    for (int i = 1; i < argc; ++i) {
        const std::string argument = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) fail(argument + " needs a value");
            return argv[++i];
        };
        if (argument == "--seed") {
            const std::string text = value();
            std::size_t used = 0;
            try {
                options.seed = std::stoull(text, &used, 0);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used == 0 || used != text.size() || text[0] == '-') fail("--seed needs a whole number, got '" + text + "'");
            options.seed_given = true;
        } else if (argument == "--sigma-mv") {
            const std::string text = value();
            std::size_t used = 0;
            try {
                options.sigma_mv = std::stod(text, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used == 0 || used != text.size() || !(options.sigma_mv >= 0) || !std::isfinite(options.sigma_mv))
                fail("--sigma-mv needs a number of at least 0, got '" + text + "'");
        } else if (argument == "--strip") {
            options.strip = lower(value());
        } else if (argument.rfind("--", 0) == 0) {
            fail("unknown option " + argument);
        } else if (options.deck.empty()) {
            options.deck = argument;
        } else {
            fail("more than one deck");
        }
    }
    if (!options.seed_given) fail("--seed is required");
    if (options.deck.empty()) fail("no deck");
    return options;
}

}  // namespace mismatch

#ifndef MISMATCH_NO_MAIN
int main(int argc, char** argv) {
    try {
        const mismatch::Options options = mismatch::parse(argc, argv);
        const std::vector<mismatch::Device> devices = mismatch::draw(options);
        if (devices.empty()) mismatch::fail(options.deck + ": no N device to alter");
        for (const auto& device : devices) std::cout << mismatch::alter_line(device) << "\n";
        std::cout.flush();
        if (!std::cout) mismatch::fail("cannot write the alter lines");
    } catch (const std::exception& error) {
        std::cerr << "mismatch: " << error.what() << "\n"
                  << "usage: mismatch --seed S [--sigma-mv 10] [--strip PREFIX] DECK\n";
        return 2;
    }
    return 0;
}
#endif
