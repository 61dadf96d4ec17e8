// A small test runner for the model
#pragma once

#include <cmath>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "params.hpp"

namespace check {

struct Failure : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Case {
  const char* name;
  void (*body)();
};

inline std::vector<Case>& cases() {
  static std::vector<Case> registry;
  return registry;
}

struct Register {
  Register(const char* name, void (*body)()) { cases().push_back({name, body}); }
};

inline std::string where(const char* file, int line) { return std::string(file) + ":" + std::to_string(line) + ": "; }

}  // namespace check

#define TEST(name)                                              \
  static void name();                                           \
  static check::Register name##_registered(#name, name);        \
  static void name()

#define CHECK(condition)                                                           \
  do {                                                                             \
    if (!(condition)) throw check::Failure(check::where(__FILE__, __LINE__) + #condition); \
  } while (0)

#define CHECK_NEAR(value, expected, tolerance)                                                       \
  do {                                                                                               \
    double value_ = (value), expected_ = (expected);                                                 \
    if (!(std::fabs(value_ - expected_) <= (tolerance)))                                             \
      throw check::Failure(check::where(__FILE__, __LINE__) + #value " is " + std::to_string(value_) + \
                           ", expected " + std::to_string(expected_));                               \
  } while (0)

#define CHECK_THROWS(statement)                                                             \
  do {                                                                                      \
    bool thrown_ = false;                                                                   \
    try {                                                                                   \
      statement;                                                                            \
    } catch (const quelor::ModelError&) {                                                   \
      thrown_ = true;                                                                       \
    }                                                                                       \
    if (!thrown_) throw check::Failure(check::where(__FILE__, __LINE__) + "no error from " #statement); \
  } while (0)

namespace fixtures {

// one-UI flat pulse, linear last stage, no noise: every figure has a closed form
quelor::Params flat(double pole_ps = 0);

// rounded pulse and a tanh last stage, near the lane's own figures
quelor::Params rounded();

// the 3.2 Gb/s structure: eight slicers, 128 codes, UI 312.5 ps
quelor::Params quarter();

std::string text_of(const quelor::Params& params);

}  // namespace fixtures
