// Interpolator pins and their inverse
#include "check.hpp"
#include "picode.hpp"

using namespace quelor;

TEST(picode_inverse_every_code) {
  for (int code = 0; code < kPiCodes; ++code) {
    PiPins pins = pi_pins(code);
    CHECK(pi_code(pins.select, pins.sign) == code);

    // the mapping written out unit by unit
    int quadrant = code / 16, count = code % 16;
    for (int unit = 0; unit < 16; ++unit) {
      bool on = quadrant % 2 == 0 ? unit < count : unit >= count;
      CHECK(((pins.select >> unit) & 1) == (on ? 1 : 0));
    }
    CHECK((pins.sign & 1) == ((quadrant == 1 || quadrant == 2) ? 1 : 0));
    CHECK(((pins.sign >> 1) & 1) == ((quadrant == 2 || quadrant == 3) ? 1 : 0));
  }
}

TEST(picode_known_codes) {
  CHECK(pi_pins(5).select == 0x001F && pi_pins(5).sign == 0);
  CHECK(pi_pins(20).select == 0xFFF0 && pi_pins(20).sign == 1);
  CHECK(pi_pins(40).select == 0x00FF && pi_pins(40).sign == 3);
  CHECK(pi_pins(63).select == 0x8000 && pi_pins(63).sign == 2);
  CHECK(pi_code(0x8000, 2) == 63);
  CHECK(pi_code(0x8000, 1) == 31);
}

TEST(picode_bad_pins_fail) {
  CHECK_THROWS(pi_code(0x0005, 0));
  CHECK_THROWS(pi_code(0xFFFF, 0));
  CHECK_THROWS(pi_code(0x0000, 1));
  CHECK_THROWS(pi_code(0x0001, 4));
  CHECK_THROWS(pi_pins(64));
  CHECK_THROWS(pi_pins(-1));
}
