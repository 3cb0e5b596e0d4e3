#pragma once
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

namespace check {

struct Case {
    std::string name;
    std::function<void()> body;
};

inline std::vector<Case>& cases() {
    static std::vector<Case> all;
    return all;
}

struct Failure {
    std::string what;
};

inline void expect(bool condition, const std::string& what) {
    if (!condition) throw Failure{what};
}

inline void near(double value, double want, double tolerance, const std::string& what) {
    if (!(std::fabs(value - want) <= tolerance))
        throw Failure{what + ": got " + std::to_string(value) + ", want " + std::to_string(want) +
                      " +- " + std::to_string(tolerance)};
}

struct Register {
    Register(const std::string& name, std::function<void()> body) { cases().push_back({name, body}); }
};

// prints one line a case and the closing count; exit status is the number of failures
inline int run(const char* suite) {
    int passed = 0, failed = 0;
    for (const auto& c : cases()) {
        try {
            c.body();
            ++passed;
            std::printf("ok   %s.%s\n", suite, c.name.c_str());
        } catch (const Failure& f) {
            ++failed;
            std::printf("FAIL %s.%s: %s\n", suite, c.name.c_str(), f.what.c_str());
        } catch (const std::exception& e) {
            ++failed;
            std::printf("FAIL %s.%s: exception %s\n", suite, c.name.c_str(), e.what());
        }
    }
    std::printf("%s: %d passed, %d failed\n", suite, passed, failed);
    return failed == 0 ? 0 : 1;
}

}  // namespace check

#define CHECK_CASE(name)                                             \
    static void name();                                              \
    static check::Register register_##name(#name, name);             \
    static void name()
