#pragma once
#include <gtest/gtest.h>

#include <functional>
#include <stdexcept>
#include <string>

// the body must throw a runtime_error whose message holds the fragment
inline void expect_failure(const std::function<void()>& body, const std::string& fragment) {
    try {
        body();
    } catch (const std::runtime_error& e) {
        EXPECT_TRUE(std::string(e.what()).find(fragment) != std::string::npos)
            << std::string("message '") + e.what() + "' lacks '" + fragment + "'";
        return;
    }
    ADD_FAILURE() << "no failure, expected one mentioning '" + fragment + "'";
}
