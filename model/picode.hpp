// Interpolator code and its select and sign pins
#pragma once

#include <cstdint>

#include "params.hpp"

namespace quelor {

struct PiPins {
  uint16_t select = 0;  // unit u steered to Q when bit u is set
  uint8_t sign = 0;     // bit 0 si, bit 1 sq
};

inline PiPins pi_pins(int code) {
  if (code < 0 || code >= kPiCodes) throw ModelError("interpolator code out of range: " + std::to_string(code));
  int quadrant = code / 16;
  int count = code % 16;
  uint16_t low = static_cast<uint16_t>((1u << count) - 1u);

  PiPins pins;
  pins.select = (quadrant % 2 == 0) ? low : static_cast<uint16_t>(~low);
  pins.sign = static_cast<uint8_t>(((quadrant == 1 || quadrant == 2) ? 1 : 0) |
                                   ((quadrant == 2 || quadrant == 3) ? 2 : 0));
  return pins;
}

// Inverse of pi_pins, where a pattern that no code gives is an error
inline int pi_code(uint16_t select, uint8_t sign) {
  static const int quadrant_of_sign[4] = {0, 1, 3, 2};
  if (sign > 3) throw ModelError("interpolator sign pins out of range");
  int quadrant = quadrant_of_sign[sign];

  int ones = __builtin_popcount(select);
  int count = (quadrant % 2 == 0) ? ones : 16 - ones;
  if (count == 16) count = -1;
  int code = quadrant * 16 + count;
  if (count < 0 || pi_pins(code).select != select)
    throw ModelError("interpolator pins match no code: select " + std::to_string(select) + " sign " +
                     std::to_string(sign));
  return code;
}

}  // namespace quelor
