// Word-clock table of the logic's codes and status from reset
#pragma once

#include <cstdio>
#include <string>

namespace quelor {

struct TraceRow {
  double time_us = 0;
  int dac = 0;
  int pi_code = 0;
  int trim0 = 0;
  int trim1 = 0;
  bool locked = false;
  bool timeout = false;
  int state = 0;
};

class TraceWriter {
 public:
  static constexpr const char* kHeader = "time_us dac pi_code pi_unwrapped trim_d0 trim_d1 locked timeout state";

  explicit TraceWriter(const std::string& path);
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
  long rows_ = 0;
  long unwrapped_ = 0;
};

}  // namespace quelor
