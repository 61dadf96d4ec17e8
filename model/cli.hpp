// Command-line options shared by the model and the logic bench
#pragma once

#include <map>
#include <string>
#include <vector>

#include "session.hpp"

namespace quelor {

struct Options {
  std::string mode;
  std::string params_path;
  std::vector<std::string> sets;
  SessionOptions session;
  long bits = -1;  // -1: the mode's own default
  bool hold_given = false;
  std::string rx_path;
  std::string sent_path;
  std::string trace_path;
  double lock_limit_us = 400.0;
  std::string rate;  // replay only: "2" or "3.2"
};

Options parse_options(int argc, char** argv);
Hold parse_hold(const std::string& text);

double cpu_seconds();

}  // namespace quelor
