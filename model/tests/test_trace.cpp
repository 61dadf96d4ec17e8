// Word-clock trace from reset
#include <cstdio>
#include <fstream>
#include <sstream>

#include "check.hpp"
#include "session.hpp"

using namespace quelor;

namespace {

const char* kTracePath = "build/model/tests/trace.txt";

std::vector<std::vector<double>> read_table(const char* path, std::string& header) {
  std::ifstream file(path);
  std::getline(file, header);
  std::vector<std::vector<double>> rows;
  std::string line;
  while (std::getline(file, line)) {
    std::istringstream fields(line);
    std::vector<double> row;
    double value;
    while (fields >> value) row.push_back(value);
    rows.push_back(row);
  }
  return rows;
}

}  // namespace

TEST(trace_of_short_run) {
  Params params = fixtures::rounded();
  SessionOptions options;
  options.stimulus.amplitude_ua = 12;
  long rows = 0;
  {
    TraceWriter trace(kTracePath);
    options.trace = &trace;
    Session session(params, options);
    session.reset();
    session.run_words(64);
    trace.close();
    rows = trace.rows();
  }

  std::string header;
  auto table = read_table(kTracePath, header);
  std::remove(kTracePath);
  CHECK(header == TraceWriter::kHeader);
  CHECK(rows == 64);
  CHECK(table.size() == 64);
  for (const auto& row : table) CHECK(row.size() == 9);

  // one row a word clock, 8 ns apart, from the reset values
  CHECK(table[0][0] > 0 && table[0][0] <= 0.008);
  for (size_t index = 1; index < table.size(); ++index) CHECK_NEAR(table[index][0] - table[index - 1][0], 0.008, 1e-9);
  CHECK(table[0][1] == 128 && table[0][4] == 32 && table[0][5] == 32);
  CHECK(table[0][6] == 0 && table[0][7] == 0 && table[0][8] == 0);

  // the sequencer leaves its start state after 16 words, seen through the status register
  CHECK(table[15][8] == 0);
  CHECK(table.back()[8] > 0);
}

TEST(trace_unwraps_pin_code) {
  {
    TraceWriter trace(kTracePath);
    TraceRow row;
    for (int code : {62, 63, 0, 1, 0, 63, 62}) {
      row.time_us += 0.008;
      row.pi_code = code;
      trace.write(row);
    }
  }
  std::string header;
  auto table = read_table(kTracePath, header);
  std::remove(kTracePath);
  std::vector<double> unwrapped;
  for (const auto& row : table) unwrapped.push_back(row[3]);
  CHECK((unwrapped == std::vector<double>{62, 63, 64, 65, 64, 63, 62}));
}

TEST(trace_missing_folder_fails) {
  CHECK_THROWS(TraceWriter("build/model/tests/no_such_folder/trace.txt"));
}
