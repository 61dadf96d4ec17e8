// Quarter-rate structure: parameters, pins, codes, slicer order and the logic and deserialiser tops
#include <cmath>
#include <cstdio>
#include <fstream>

#include "check.hpp"
#include "eye.hpp"
#include "picode.hpp"
#include "random.hpp"
#include "replay.hpp"
#include "session.hpp"

using namespace quelor;

namespace {

LaneOptions quiet() {
  LaneOptions options;
  options.noise = false;
  options.jitter = false;
  return options;
}

StimulusOptions light(double amplitude) {
  StimulusOptions options;
  options.amplitude_ua = amplitude;
  options.average_ua = 10;
  return options;
}

}  // namespace

TEST(params32_read_back) {
  Params original = fixtures::quarter();
  Params parsed = parse_params(fixtures::text_of(original), "test");
  CHECK(parsed.quarter_rate());
  CHECK(parsed.slicers() == 8 && parsed.data_slicers() == 4);
  CHECK(parsed.pi_codes == 128);
  CHECK_NEAR(parsed.period_ps(), 1250, 0);
  CHECK_NEAR(parsed.group_ps(), 2500, 0);
  CHECK_NEAR(parsed.word_clock_mhz(), 200, 1e-9);
  CHECK(parsed.slicer_lag[3] == 1 && parsed.slicer_lag[6] == 1 && parsed.slicer_lag[5] == 0);
  CHECK(parsed.edge_offset_codes() == 0);
}

TEST(params32_structure_must_agree) {
  Params short_offsets = fixtures::quarter();
  short_offsets.slicer_offset_mv.resize(4);
  CHECK_THROWS(parse_params(fixtures::text_of(short_offsets), "test"));

  Params old_codes = fixtures::quarter();
  old_codes.pi_codes = 64;
  CHECK_THROWS(parse_params(fixtures::text_of(old_codes), "test"));

  Params short_table = fixtures::quarter();
  short_table.instant_fall_ps.resize(64);
  CHECK_THROWS(parse_params(fixtures::text_of(short_table), "test"));

  Params swapped = fixtures::quarter();
  std::swap(swapped.slicer_names[1], swapped.slicer_names[2]);
  CHECK_THROWS(parse_params(fixtures::text_of(swapped), "test"));

  Params late = fixtures::quarter();
  late.slicer_lag[0] = 2;
  CHECK_THROWS(parse_params(fixtures::text_of(late), "test"));

  Params outside = fixtures::quarter();
  outside.slicer_place_ui[7] = 4.0;
  CHECK_THROWS(parse_params(fixtures::text_of(outside), "test"));
}

TEST(params_2g_defaults_hold) {
  // a 2 Gb/s file without the new keys takes the 2 Gb/s lane's structure and no supply term
  std::string text = fixtures::text_of(fixtures::rounded());
  text = text.substr(0, text.find("pi_codes"));
  Params parsed = parse_params(text, "test");
  CHECK(!parsed.quarter_rate() && parsed.pi_codes == 64);
  CHECK((parsed.slicer_lag == std::vector<int>{0, 1, 0, 1}));
  CHECK_NEAR(parsed.kickback_mv, 0, 0);
  CHECK_NEAR(parsed.clock_ps_per_mv, 0, 0);
  CHECK_NEAR(parsed.vddc_ripple_mvpp, 10, 0);
  CHECK(parsed.edge_offset_codes() == 16);
}

TEST(picode32_round_trip) {
  for (int code = 0; code < 128; ++code) {
    PiPins pins = pi_pins(code, 32);
    CHECK(pi_code(pins.select, pins.sign, 32) == code);
  }
  CHECK(pi_pins(5, 32).select == 0x1Fu && pi_pins(5, 32).sign == 0);
  CHECK(pi_pins(40, 32).select == 0xFFFFFF00u && pi_pins(40, 32).sign == 1);
  CHECK(pi_pins(127, 32).select == 0x80000000u && pi_pins(127, 32).sign == 2);
  CHECK(pi_code(0x80000000u, 1, 32) == 63);
  CHECK_THROWS(pi_pins(128, 32));
  CHECK_THROWS(pi_code(0xFFFFFFFFu, 0, 32));
  CHECK_THROWS(pi_code(0x10000u, 0, 16));
  CHECK_THROWS(pi_pins(3, 24));
}

TEST(codes128_unwrap_and_mean) {
  CHECK(unwrap_code(127, 0, 128) == 128);
  CHECK(unwrap_code(0, 127, 128) == -1);
  CHECK(unwrap_code(127, 64, 128) == 64);
  CHECK_NEAR(wrapped_mean({126, 127, 128, 129}, 128), 127.5, 1e-12);
  CHECK_NEAR(wrapped_mean({1, 0, -1, -2}, 128), 127.5, 1e-12);

  std::vector<double> instants;
  for (int code = 0; code < 128; ++code) instants.push_back(std::fmod(300.0 + 1250.0 / 128 * code, 1250.0));
  InstantTable table(instants, 1250, "test");
  CHECK_NEAR(table.winding_ps(), 1250, 1e-9);
  CHECK_NEAR(table.at(128) - table.at(0), 1250, 1e-9);
  CHECK_NEAR(table.at(-1) - table.at(0), -1250.0 / 128, 1e-9);
}

TEST(group32_order_and_instants) {
  Params params = fixtures::quarter();
  BitStream bits(light(10), params.ui_ps);
  Lane lane(params, bits, quiet());
  Group group = lane.sample_group(10, 5, 5, Codes{});
  CHECK(group.samples.size() == 16);

  // serial order: E2 older, D3 older, E3 older, D0, E0, D1, E1, D2, then E2 newer and so on, half a UI apart
  const int serial[] = {12, 6, 14, 0, 8, 2, 10, 4, 13, 7, 15, 1, 9, 3, 11, 5};
  for (int place = 1; place < 16; ++place)
    CHECK_NEAR(group.samples[serial[place]].instant_ps - group.samples[serial[place - 1]].instant_ps, 156.25, 1e-9);
  CHECK_NEAR(group.samples[0].instant_ps, 20 * 1250 + 460 + 5 * 1250.0 / 128, 1e-9);

  // data samples decide consecutive bits
  const int data[] = {6, 0, 2, 4, 7, 1, 3, 5};
  for (int place = 1; place < 8; ++place) CHECK(group.samples[data[place]].bit == group.samples[data[place - 1]].bit + 1);
}

TEST(group32_skew_moves_one_slicer) {
  Params params = fixtures::quarter();
  BitStream bits(light(10), params.ui_ps);
  Lane plain(params, bits, quiet());
  Params shifted = params;
  shifted.slicer_skew_ps[5] = 7.5;  // E1
  Lane skewed(shifted, bits, quiet());
  Group before = plain.sample_group(3, 20, 20, Codes{});
  Group after = skewed.sample_group(3, 20, 20, Codes{});
  for (int index = 0; index < 16; ++index)
    CHECK_NEAR(after.samples[index].instant_ps - before.samples[index].instant_ps, index / 2 == 5 ? 7.5 : 0.0, 1e-9);
}

TEST(rx_bits32_by_slicer) {
  Params params = fixtures::quarter();
  BitStream ones(light(10), params.ui_ps, [](long) { return 1; });
  for (int slicer = 0; slicer < 8; ++slicer) {
    Params shifted = params;
    shifted.slicer_offset_mv[slicer] = 1000;  // this slicer never decides a one
    Lane lane(shifted, ones, quiet());
    Group group = lane.sample_group(40, 0, 0, Codes{});
    CHECK(group.rx == static_cast<uint16_t>(~(3u << (2 * slicer))));
  }
}

TEST(trims32_reach_their_own_slicer) {
  Params params = fixtures::quarter();
  BitStream bits(light(10), params.ui_ps);
  Lane lane(params, bits, quiet());
  Codes codes;
  codes.set_trim(3, 40);
  CHECK(lane.trim_of(3, codes) == 40 && lane.trim_of(2, codes) == kTrimMid && lane.trim_of(7, codes) == kTrimMid);
  CHECK_THROWS(codes.set_trim(4, 1));
}

TEST(kickback_follows_previous_decision) {
  Params params = fixtures::quarter();
  BitStream bits(light(12), params.ui_ps);
  Lane plain(params, bits, quiet());
  Params kicking = params;
  kicking.kickback_mv = 5;
  Lane kicked(kicking, bits, quiet());
  const int serial[] = {12, 6, 14, 0, 8, 2, 10, 4, 13, 7, 15, 1, 9, 3, 11, 5};

  bool last = false;
  for (long group = 0; group < 6; ++group) {
    Group before = plain.sample_group(group, 0, 0, Codes{});
    Group after = kicked.sample_group(group, 0, 0, Codes{});
    for (int place = 0; place < 16; ++place) {
      const Sample& sample = after.samples[serial[place]];
      double change = sample.input_mv - before.samples[serial[place]].input_mv;
      if (group == 0 && place == 0) CHECK_NEAR(change, 0, 0);
      else CHECK_NEAR(change, last ? 5 : -5, 1e-9);
      last = sample.decision;
    }
  }
}

TEST(kickback_counts_in_estimate) {
  Params params = fixtures::quarter();
  params.noise_input_ua = 0;
  params.jitter_rms_ps = 0;
  BitStream bits(light(12), params.ui_ps);
  Lane lane(params, bits, LaneOptions{});
  double free = lane.error_probability(20 * 1250 + 460, kD0, 1, Codes{});
  double helped = lane.error_probability(20 * 1250 + 460, kD0, 1, Codes{}, 200);
  double hurt = lane.error_probability(20 * 1250 + 460, kD0, 1, Codes{}, -200);
  CHECK(helped <= free && hurt > free);
}

TEST(session32_runs_quarter_rate_logic) {
  Params params = fixtures::quarter();
  SessionOptions options;
  options.stimulus = light(16);
  Session session(params, options);
  CHECK(session.logic().quarter_rate());
  session.reset();
  session.run_words(8);

  // two groups a word, and the word clock at 200 MHz
  CHECK(session.cycles() >= 16 && session.cycles() <= 18);
  CHECK(session.pins().dac >= 0 && session.pins().dac < 256);
}

TEST(session_hold_beyond_codes_fails) {
  SessionOptions options;
  options.hold.pi = 64;
  CHECK_THROWS(Session(fixtures::rounded(), options));
  options.hold.pi = 127;
  Session quarter(fixtures::quarter(), options);
  CHECK(quarter.data_code() == 127 && quarter.edge_code() == 127);
}

TEST(trace32_has_four_trims) {
  const char* path = "build/model/tests/trace32.txt";
  {
    TraceWriter trace(path, 4, 128);
    TraceRow row;
    for (int code : {126, 127, 0, 1}) {
      row.pi_code = code;
      row.trims = {30, 31, 32, 33};
      trace.write(row);
    }
  }
  std::ifstream file(path);
  std::string header, line, last;
  std::getline(file, header);
  while (std::getline(file, line)) last = line;
  std::remove(path);
  CHECK(header == "time_us dac pi_code pi_unwrapped trim_d0 trim_d1 trim_d2 trim_d3 locked timeout state");
  CHECK(last == "0.000 0 1 129 30 31 32 33 0 0 0");
}

TEST(held_eye32_opens_on_the_peak) {
  Params params = fixtures::quarter();
  Eye centred = held_eye(params, light(12), Codes{}, 0, 254);
  Eye late = held_eye(params, light(12), Codes{}, 16, 254);
  CHECK(centred.inner_mv > 0);
  CHECK(late.inner_mv < centred.inner_mv);
}

namespace {

struct Stream32 {
  std::vector<int> sent;
  std::vector<uint16_t> rx;
};

// rx_bits as the quarter-rate lane's slicers would give them for `sent`
Stream32 lane_stream32(long groups, long offset) {
  const Params layout = rate_structure(true);
  Stream32 stream;
  Prbs7 prbs;
  for (long bit = 0; bit < 8 * groups + offset + 16; ++bit) stream.sent.push_back(prbs.next());

  Rng rng(7);
  auto data = [&](long serial) { return stream.sent[serial + offset]; };
  for (long group = 0; group < groups; ++group) {
    uint16_t rx = 0;
    for (int index = 0; index < 16; ++index) {
      int slicer = index / 2;
      double time = (index % 2 - layout.slicer_lag[slicer]) * 4 + layout.slicer_place_ui[slicer] + 8 * group + 1;
      long before = static_cast<long>(std::floor(time));
      int bit;
      if (layout.is_data(slicer)) bit = data(before);
      else bit = data(before) == data(before + 1) ? data(before) : static_cast<int>(rng.uniform() < 0.5);
      rx |= static_cast<uint16_t>(bit << index);
    }
    stream.rx.push_back(rx);
  }
  return stream;
}

}  // namespace

TEST(replay32_clean_stream) {
  Stream32 stream = lane_stream32(400, 5);
  ReplayResult result = replay(stream.rx, stream.sent, true);
  CHECK(result.errors == 0 && result.edge_errors == 0);
  CHECK(result.bits >= 8 * 400 - 32);
  CHECK(result.edge_checked > result.bits / 3);
}

TEST(replay32_counts_one_flipped_bit) {
  Stream32 stream = lane_stream32(400, 5);
  stream.rx[200] ^= 1u << 6;  // D3 older
  ReplayResult result = replay(stream.rx, stream.sent, true);
  CHECK(result.errors == 1);
}

TEST(replay32_catches_exchanged_samples) {
  // D3's two samples exchanged, as a demux wired the wrong way round would give
  Stream32 stream = lane_stream32(400, 5);
  for (auto& rx : stream.rx) {
    uint16_t d3 = (rx >> 6) & 3u;
    rx = static_cast<uint16_t>((rx & ~(3u << 6)) | ((d3 >> 1) | (d3 & 1u) << 1) << 6);
  }
  ReplayResult result = replay(stream.rx, stream.sent, true);
  CHECK(result.errors > 50);
}

TEST(replay_rate_reads_wide_words) {
  const char* path = "build/model/tests/rx32.txt";
  {
    std::ofstream file(path);
    file << "65535\n300\n";
  }
  CHECK(read_rx_file(path, true).size() == 2);
  CHECK_THROWS(read_rx_file(path, false));
  std::remove(path);
  CHECK_THROWS(replay(std::vector<uint16_t>{0x100, 0}, std::vector<int>(64, 0), false));
}
