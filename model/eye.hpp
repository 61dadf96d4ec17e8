// Inner eye with codes held and no noise or jitter
#pragma once

#include "lane.hpp"

namespace quelor {

// The lane's stimulus from bit 0, data samples of every data slicer, after the
// pulse response has filled, `count` samples in all, under the board ripple if one is given.
Eye held_eye(const Params& params, const StimulusOptions& stimulus, const Codes& codes, int pi_code, long count,
             const Ripple& ripple = Ripple());

}  // namespace quelor
