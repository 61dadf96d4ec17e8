// Interpolator code and its select and sign pins
#pragma once

#include <cstdint>

#include "params.hpp"

namespace quelor {

struct PiPins {
  uint32_t select = 0;  // unit u steered to Q when bit u is set
  uint8_t sign = 0;     // bit 0 si, bit 1 sq
};

// 16 units give the 2 Gb/s interpolator's 64 codes, 32 units the variant's 128
inline PiPins pi_pins(int code, int units = 16) {
  if (units != 16 && units != 32) throw ModelError("no interpolator has " + std::to_string(units) + " units");
  if (code < 0 || code >= 4 * units) throw ModelError("interpolator code out of range: " + std::to_string(code));
  int quadrant = code / units;
  int count = code % units;
  uint32_t all = units == 32 ? 0xFFFFFFFFu : 0xFFFFu;
  uint32_t low = static_cast<uint32_t>((1ull << count) - 1u);

  PiPins pins;
  pins.select = (quadrant % 2 == 0) ? low : (~low & all);
  pins.sign = static_cast<uint8_t>(((quadrant == 1 || quadrant == 2) ? 1 : 0) |
                                   ((quadrant == 2 || quadrant == 3) ? 2 : 0));
  return pins;
}

// Inverse of pi_pins, where a pattern that no code gives is an error
inline int pi_code(uint32_t select, uint8_t sign, int units = 16) {
  static const int quadrant_of_sign[4] = {0, 1, 3, 2};
  if (sign > 3) throw ModelError("interpolator sign pins out of range");
  if (units != 16 && units != 32) throw ModelError("no interpolator has " + std::to_string(units) + " units");
  if (units == 16 && select > 0xFFFFu) throw ModelError("interpolator select wider than its 16 units");
  int quadrant = quadrant_of_sign[sign];

  int ones = __builtin_popcount(select);
  int count = (quadrant % 2 == 0) ? ones : units - ones;
  if (count == units) count = -1;
  int code = quadrant * units + count;
  if (count < 0 || pi_pins(code, units).select != select)
    throw ModelError("interpolator pins match no code: select " + std::to_string(select) + " sign " +
                     std::to_string(sign));
  return code;
}

}  // namespace quelor
