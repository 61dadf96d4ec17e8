// Word-clock table of the logic's codes and status from reset
#pragma once

#include <array>
#include <cstdio>
#include <string>

#include "params.hpp"

namespace quelor {

struct TraceRow {
  double time_us = 0;
  int dac = 0;
  int pi_code = 0;
  std::array<int, kMaxDataSlicers> trims{};
  bool locked = false;
  bool timeout = false;
  int state = 0;
};

class TraceWriter {
 public:
  // the 2 Gb/s columns; the quarter rate adds trim_d2 and trim_d3 after trim_d1
  static constexpr const char* kHeader = "time_us dac pi_code pi_unwrapped trim_d0 trim_d1 locked timeout state";

  explicit TraceWriter(const std::string& path, int data_slicers = 2, int pi_codes = kPiCodes);
  ~TraceWriter();
  TraceWriter(const TraceWriter&) = delete;
  TraceWriter& operator=(const TraceWriter&) = delete;

  void write(const TraceRow& row);

  // flushes and closes, and reports a failed write that the rows did not catch
  void close();

  long rows() const { return rows_; }

 private:
  std::string path_;
  std::FILE* file_ = nullptr;
  int data_slicers_;
  int pi_codes_;
  long rows_ = 0;
  long unwrapped_ = 0;
};

}  // namespace quelor
