// Command line of the model
#include "check.hpp"
#include "cli.hpp"

using namespace quelor;

namespace {

Options parse(std::vector<std::string> words) {
  std::vector<char*> argv;
  for (auto& word : words) argv.push_back(word.data());
  return parse_options(static_cast<int>(argv.size()), argv.data());
}

}  // namespace

TEST(cli_reads_options) {
  Options options = parse({"quelor_model", "run", "--params", "p.txt", "--amplitude-ua", "12", "--ppm", "100",
                           "--sj-ui", "0.3", "--bits", "1000", "--noise", "off", "--set", "pole_ps=40",
                           "--trace", "t.txt"});
  CHECK(options.mode == "run");
  CHECK(options.params_path == "p.txt");
  CHECK_NEAR(options.session.stimulus.amplitude_ua, 12, 0);
  CHECK_NEAR(options.session.stimulus.ppm, 100, 0);
  CHECK_NEAR(options.session.stimulus.sj_ui_pp, 0.3, 0);
  CHECK(options.bits == 1000);
  CHECK(!options.session.lane.noise && options.session.lane.jitter);
  CHECK(options.sets.size() == 1);
  CHECK(!options.hold_given);
  CHECK(options.trace_path == "t.txt");
}

TEST(cli_reads_hold) {
  Hold hold = parse_hold("dac=64,pi=63,trim1=40");
  CHECK(hold.dac == 64 && hold.pi == 63 && hold.trim0 == -1 && hold.trim1 == 40);
  CHECK_THROWS(parse_hold("pi=128"));
  CHECK_THROWS(parse_hold("dac=256"));
  CHECK_THROWS(parse_hold("dac=-1"));
  CHECK_THROWS(parse_hold("dac=12.5"));
  CHECK_THROWS(parse_hold("phase=3"));
  CHECK_THROWS(parse_hold("dac"));
}

TEST(cli_garbled_options_fail) {
  CHECK_THROWS(parse({"quelor_model"}));
  CHECK_THROWS(parse({"quelor_model", "run"}));
  CHECK_THROWS(parse({"quelor_model", "run", "--params"}));
  CHECK_THROWS(parse({"quelor_model", "run", "--params", "p.txt", "--ppm", "1OO"}));
  CHECK_THROWS(parse({"quelor_model", "run", "--params", "p.txt", "--bits", "-5"}));
  CHECK_THROWS(parse({"quelor_model", "run", "--params", "p.txt", "--noise", "yes"}));
  CHECK_THROWS(parse({"quelor_model", "run", "--params", "p.txt", "--average-ua", "-1"}));
  CHECK_THROWS(parse({"quelor_model", "run", "--params", "p.txt", "--amplitude", "10"}));
}

TEST(cli_reads_ripple) {
  Options options = parse({"quelor_model", "run", "--params", "p.txt", "--ripple-mvpp", "20", "--ripple-mhz", "330",
                           "--vddc-gain", "1.8", "--vddc-phase-deg", "-40", "--input-ua-per-mv", "0.2",
                           "--input-phase-deg", "15"});
  const Ripple& ripple = options.session.lane.ripple;
  CHECK(ripple.board);
  CHECK_NEAR(ripple.mvpp, 20, 0);
  CHECK_NEAR(ripple.mhz, 330, 0);
  CHECK_NEAR(ripple.vddc_gain, 1.8, 0);
  CHECK_NEAR(ripple.vddc_phase_deg, -40, 0);
  CHECK_NEAR(ripple.input_ua_per_mv, 0.2, 0);
  CHECK_NEAR(ripple.input_phase_deg, 15, 0);

  CHECK(!parse({"quelor_model", "run", "--params", "p.txt"}).session.lane.ripple.board);
  CHECK(parse({"quelor_model", "run", "--params", "p.txt", "--ripple-mvpp", "20", "--ripple-mhz", "330"})
            .session.lane.ripple.vddc_gain == 1.0);
  CHECK_THROWS(parse({"quelor_model", "run", "--params", "p.txt", "--ripple-mvpp", "20"}));
  CHECK_THROWS(parse({"quelor_model", "run", "--params", "p.txt", "--ripple-mvpp", "2O", "--ripple-mhz", "1"}));
  CHECK_THROWS(parse({"quelor_model", "run", "--params", "p.txt", "--ripple-mvpp", "20", "--ripple-mhz", "-5"}));
  CHECK_THROWS(parse({"quelor_model", "run", "--params", "p.txt", "--rate", "3.2"}));
  CHECK_THROWS(parse({"quelor_model", "replay", "--rate", "4"}));
  CHECK(parse({"quelor_model", "replay", "--rate", "3.2"}).rate == "3.2");
}
