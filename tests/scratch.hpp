#pragma once
#include <sys/wait.h>
#include <unistd.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace scratch {

// a temporary directory, removed with its files when it goes out of scope
class Directory {
public:
    Directory() {
        char pattern[] = "/tmp/edesel_test_XXXXXX";
        const char* made = mkdtemp(pattern);
        if (made == nullptr) throw std::runtime_error("no temporary directory");
        path_ = made;
    }
    ~Directory() { std::filesystem::remove_all(path_); }
    Directory(const Directory&) = delete;
    Directory& operator=(const Directory&) = delete;

    std::string file(const std::string& name) const { return path_ + "/" + name; }

private:
    std::string path_;
};

// wrdata layout, with the scale in the first column
inline std::string write_table(const std::string& path, const std::vector<std::string>& names,
                               const std::vector<std::vector<double>>& rows) {
    std::ofstream file(path);
    for (const std::string& name : names) file << " " << name;
    file << "\n";
    char field[32];
    for (const std::vector<double>& row : rows) {
        for (double value : row) {
            std::snprintf(field, sizeof field, " %.8e", value);
            file << field;
        }
        file << "\n";
    }
    return path;
}

struct Run {
    int status;
    std::string output;
};

// runs build/bin/TOOL next to the build/tests folder of this test, stderr merged into the output
inline Run run_tool(const std::string& tool, const std::string& arguments) {
    const auto self = std::filesystem::read_symlink("/proc/self/exe");
    const std::string path = (self.parent_path().parent_path() / "bin" / tool).string();
    if (!std::filesystem::exists(path)) throw std::runtime_error("no tool built at " + path);
    FILE* pipe = popen((path + " " + arguments + " 2>&1").c_str(), "r");
    if (pipe == nullptr) throw std::runtime_error("tool " + path + " not started");
    std::string output;
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe)) output += buffer;
    const int status = pclose(pipe);
    return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, output};
}

inline bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// the number after "KEY = " in a tool's output
inline double printed(const std::string& output, const std::string& key) {
    const std::size_t at = output.find(key + " = ");
    if (at == std::string::npos) throw std::runtime_error(key + " not printed in: " + output);
    return std::stod(output.substr(at + key.size() + 3));
}

}  // namespace scratch
