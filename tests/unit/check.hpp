// Minimal test harness
#pragma once

#include <cmath>
#include <cstdlib>
#include <functional>
#include <iostream>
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
    std::string message;
};

inline void fail(const std::string& message) { throw Failure{message}; }

inline int runAll(const char* suite) {
    int passed = 0, failed = 0;
    for (const auto& c : cases()) {
        std::cout << suite << ": " << c.name << " ... " << std::flush;
        try {
            c.body();
            std::cout << "ok\n";
            ++passed;
        } catch (const Failure& f) {
            std::cout << "FAILED: " << f.message << "\n";
            ++failed;
        } catch (const std::exception& e) {
            std::cout << "FAILED with exception: " << e.what() << "\n";
            ++failed;
        }
    }
    std::cout << suite << ": " << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? EXIT_SUCCESS : EXIT_FAILURE;
}

struct Register {
    Register(const char* name, std::function<void()> body) { cases().push_back({name, std::move(body)}); }
};

}  // namespace check

#define CHECK_CONCAT2(a, b) a##b
#define CHECK_CONCAT(a, b) CHECK_CONCAT2(a, b)
#define TEST_CASE(name) \
    static void CHECK_CONCAT(test_body_, __LINE__)(); \
    static check::Register CHECK_CONCAT(test_reg_, __LINE__)(name, CHECK_CONCAT(test_body_, __LINE__)); \
    static void CHECK_CONCAT(test_body_, __LINE__)()

#define EXPECT(cond) \
    do { if (!(cond)) check::fail(std::string(__FILE__) + ":" + std::to_string(__LINE__) + ": " #cond); } while (0)

#define EXPECT_NEAR(a, b, tol) \
    do { if (std::fabs((a) - (b)) > (tol)) check::fail(std::string(#a " = ") + std::to_string(a) + ", expected " + std::to_string(b)); } while (0)

// The statement must throw avdyn::Error whose message contains the text.
#define EXPECT_ERROR(stmt, text) \
    do { \
        bool thrown = false; \
        try { stmt; } catch (const avdyn::Error& e) { \
            thrown = true; \
            if (std::string(e.what()).find(text) == std::string::npos) \
                check::fail(std::string("error '") + e.what() + "' does not mention '" + text + "'"); \
        } \
        if (!thrown) check::fail("no error from " #stmt); \
    } while (0)

#define TEST_MAIN(suite) int main() { return check::runAll(suite); }
