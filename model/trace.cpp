#include "trace.hpp"

#include <cerrno>
#include <cstring>

#include "phase.hpp"

namespace quelor {

TraceWriter::TraceWriter(const std::string& path, int data_slicers, int pi_codes)
    : path_(path), data_slicers_(data_slicers), pi_codes_(pi_codes) {
  if (data_slicers < 1 || data_slicers > kMaxDataSlicers) throw ModelError("trace: bad number of data slicers");
  file_ = std::fopen(path.c_str(), "w");
  if (!file_) throw ModelError("cannot write trace " + path + ": " + std::strerror(errno));
  std::string header = "time_us dac pi_code pi_unwrapped";
  for (int slicer = 0; slicer < data_slicers; ++slicer) header += " trim_d" + std::to_string(slicer);
  header += " locked timeout state";
  std::fprintf(file_, "%s\n", header.c_str());
}

TraceWriter::~TraceWriter() {
  if (file_) std::fclose(file_);
}

void TraceWriter::write(const TraceRow& row) {
  if (!file_) throw ModelError("trace " + path_ + " is already closed");

  // the pins move at most one code a word, so the nearest step is the true one
  unwrapped_ = rows_ == 0 ? row.pi_code : unwrap_code(unwrapped_, row.pi_code, pi_codes_);
  ++rows_;

  std::string trims;
  for (int slicer = 0; slicer < data_slicers_; ++slicer) trims += " " + std::to_string(row.trims[slicer]);
  int written = std::fprintf(file_, "%.3f %d %d %ld%s %d %d %d\n", row.time_us, row.dac, row.pi_code, unwrapped_,
                             trims.c_str(), row.locked ? 1 : 0, row.timeout ? 1 : 0, row.state);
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
