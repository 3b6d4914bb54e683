// Issue 5's bound of the fast decks against the reference: max(0.1 ps, 0.2 %). Cases just
// inside and just past the limit, on each side (positive and negative error) and each kind
// (absolute where 0.1 ps is the larger, relative where 0.2 % is).
#include <gtest/gtest.h>

#include "cell/library.hh"

using mural::cell::within_numerics;

TEST(Numerics, AbsoluteBoundAtSmallValues) {
  const double ref = 20e-12;  // 0.2 % is 0.04 ps: the 0.1 ps floor holds
  EXPECT_TRUE(within_numerics(ref, ref + 0.099e-12));
  EXPECT_FALSE(within_numerics(ref, ref + 0.101e-12));
  EXPECT_TRUE(within_numerics(ref, ref - 0.099e-12));
  EXPECT_FALSE(within_numerics(ref, ref - 0.101e-12));
}

TEST(Numerics, RelativeBoundAtLargeValues) {
  const double ref = 400e-12;  // 0.2 % is 0.8 ps
  EXPECT_TRUE(within_numerics(ref, ref * 1.00199));
  EXPECT_FALSE(within_numerics(ref, ref * 1.00201));
  EXPECT_TRUE(within_numerics(ref, ref * 0.99801));
  EXPECT_FALSE(within_numerics(ref, ref * 0.99799));
}

TEST(Numerics, CatchesFactorTwoAndSwap) {
  EXPECT_FALSE(within_numerics(50e-12, 100e-12));
  EXPECT_FALSE(within_numerics(50e-12, 25e-12));
  EXPECT_TRUE(within_numerics(0, 0.05e-12));
}
