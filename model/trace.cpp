#include "trace.hpp"

#include <cerrno>
#include <cstring>

#include "params.hpp"
#include "phase.hpp"

namespace quelor {

TraceWriter::TraceWriter(const std::string& path) : path_(path) {
  file_ = std::fopen(path.c_str(), "w");
  if (!file_) throw ModelError("cannot write trace " + path + ": " + std::strerror(errno));
  std::fprintf(file_, "%s\n", kHeader);
}

TraceWriter::~TraceWriter() {
  if (file_) std::fclose(file_);
}

void TraceWriter::write(const TraceRow& row) {
  if (!file_) throw ModelError("trace " + path_ + " is already closed");

  // the pins move at most one code a word, so the nearest step is the true one
  unwrapped_ = rows_ == 0 ? row.pi_code : unwrap_code(unwrapped_, row.pi_code);
  ++rows_;

  int written = std::fprintf(file_, "%.3f %d %d %ld %d %d %d %d %d\n", row.time_us, row.dac, row.pi_code, unwrapped_,
                             row.trim0, row.trim1, row.locked ? 1 : 0, row.timeout ? 1 : 0, row.state);
  if (written < 0) throw ModelError("cannot write trace " + path_);
}

void TraceWriter::close() {
  if (!file_) return;
  bool failed = std::ferror(file_) != 0;
  failed = std::fclose(file_) != 0 || failed;
  file_ = nullptr;
  if (failed) throw ModelError("cannot write trace " + path_);
}

}  // namespace quelor
