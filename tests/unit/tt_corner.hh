// The TT corner as the unit tests use it without reading the shipped header: 0.7 V, 25 C,
// 50 % delay thresholds, 10-90 % slews.
#pragma once
#include "cell/arc.hh"

inline mural::cell::Corner tt() {
  mural::cell::Corner c;
  c.name = "TT";
  c.vdd = 0.7;
  c.temp = mural::kit::Celsius(25);
  for (int e = 0; e < 2; ++e) c.in_th[e] = c.out_th[e] = 0.5, c.slew_lo[e] = 0.1, c.slew_hi[e] = 0.9;
  return c;
}
