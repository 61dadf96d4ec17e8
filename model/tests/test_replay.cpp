// Replay of rx_bits through the Verilated deserialiser
#include <cstdio>
#include <fstream>

#include "check.hpp"
#include "random.hpp"
#include "replay.hpp"
#include "stimulus.hpp"

using namespace quelor;

namespace {

struct Stream {
  std::vector<int> sent;
  std::vector<uint16_t> rx;
};

// rx_bits as the lane's slicers would give them for `sent`, one group per four bits
Stream lane_stream(long groups, long offset) {
  Stream stream;
  Prbs7 prbs;
  for (long bit = 0; bit < 4 * groups + offset + 8; ++bit) stream.sent.push_back(prbs.next());

  Rng rng(3);
  auto data = [&](long serial) { return stream.sent[serial + offset]; };
  auto edge = [&](long serial) {
    return data(serial) == data(serial + 1) ? data(serial) : static_cast<int>(rng.uniform() < 0.5);
  };
  for (long group = 0; group < groups; ++group) {
    long first = 4 * group;
    int rx = data(first + 1) | data(first + 3) << 1 | data(first) << 2 | data(first + 2) << 3 |
             edge(first + 1) << 4 | edge(first + 3) << 5 | edge(first) << 6 | edge(first + 2) << 7;
    stream.rx.push_back(static_cast<uint16_t>(rx));
  }
  return stream;
}

}  // namespace

TEST(replay_clean_stream) {
  Stream stream = lane_stream(70, 5);
  ReplayResult result = replay(stream.rx, stream.sent);
  CHECK(result.errors == 0);
  CHECK(result.bits == 4 * 70);
  CHECK(result.shift == 5);
  CHECK(result.edge_checked > 50);
  CHECK(result.edge_errors == 0);
}

TEST(replay_placement_at_either_end) {
  Stream first = lane_stream(70, 0);
  CHECK(replay(first.rx, first.sent).shift == 0);
  CHECK(replay(first.rx, first.sent).errors == 0);

  Stream last = lane_stream(70, 11);
  last.sent.resize(4 * 70 + 11);
  CHECK(replay(last.rx, last.sent).shift == 11);
  CHECK(replay(last.rx, last.sent).errors == 0);
}

TEST(replay_counts_one_flipped_bit) {
  Stream stream = lane_stream(70, 0);
  stream.rx[40] ^= 1u << 1;
  ReplayResult result = replay(stream.rx, stream.sent);
  CHECK(result.errors == 1);
}

TEST(replay_counts_one_flipped_edge) {
  Stream stream = lane_stream(70, 0);
  // the edge between D0 older and D1 newer of a group where those two bits are equal
  long group = 40;
  while (stream.sent[4 * group + 1] != stream.sent[4 * group + 2]) ++group;
  stream.rx[group] ^= 1u << 4;
  ReplayResult result = replay(stream.rx, stream.sent);
  CHECK(result.errors == 0);
  CHECK(result.edge_errors == 1);
}

TEST(replay_catches_swapped_slicers) {
  Stream stream = lane_stream(70, 0);
  for (auto& rx : stream.rx) rx = static_cast<uint16_t>((rx & 0xF0) | (rx & 0x3) << 2 | (rx & 0xC) >> 2);
  ReplayResult result = replay(stream.rx, stream.sent);
  CHECK(result.errors > result.bits / 5);
}

TEST(replay_garbled_files_fail) {
  const char* path = "build/model/tests/garbled.txt";
  for (const char* text : {"12\n300\n", "12\nabc\n", "", "3.5\n"}) {
    std::ofstream(path) << text;
    CHECK_THROWS(read_rx_file(path));
  }
  std::ofstream(path) << "0\n1\n2\n";
  CHECK_THROWS(read_sent_file(path));
  CHECK_THROWS(read_rx_file("/nonexistent/quelor/rx.txt"));

  Stream stream = lane_stream(70, 0);
  stream.sent.resize(100);
  CHECK_THROWS(replay(stream.rx, stream.sent));
  std::remove(path);
}
