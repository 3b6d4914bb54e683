#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iterator>

#include "deck/template.hh"
#include "device/device.hh"
#include "kit/kit.hh"
#include "spice/cache.hh"

using namespace mural;

namespace {
kit::Kit& the_kit() {
  static kit::Kit k = [] {
    try {
      return kit::Kit(kit::default_root());
    } catch (const kit::NoKit& e) {
      ADD_FAILURE() << e.what();
      return kit::Kit("/nonexistent");
    }
  }();
  spice::Session::instance().load_osdi(k.osdi());
  return k;
}
}  // namespace

// Milestone 1 proof: a 50 mV DC source in series with the pMOS gate (Calimera) is recovered.
TEST(Device, GateSeriesShiftRecoveredWithinFivePercent) {
  auto& k = the_kit();
  spice::Cache cache("");  // no cache: these are real runs
  device::Context ctx{k, cache, ::testing::TempDir() + "/mural-dev-fail"};
  const double v0 = device::vth(ctx, device::idvg(ctx, "pmos_rvt", "TT", 1, 0.05, kit::Celsius(25), 0.0, 0.7));
  const double v1 = device::vth(ctx, device::idvg(ctx, "pmos_rvt", "TT", 1, 0.05, kit::Celsius(25), 0.05, 0.7));
  EXPECT_GT(v0, 0.15);
  EXPECT_LT(v0, 0.45);
  EXPECT_NEAR(v1 - v0, 0.05, 0.05 * 0.05);
  // and a shift of the other sign, on another fin count
  const double w0 = device::vth(ctx, device::idvg(ctx, "pmos_rvt", "TT", 2, 0.05, kit::Celsius(25), 0.0, 0.7));
  const double w1 = device::vth(ctx, device::idvg(ctx, "pmos_rvt", "TT", 2, 0.05, kit::Celsius(25), -0.03, 0.7));
  EXPECT_NEAR(w1 - w0, -0.03, 0.03 * 0.05);
}

TEST(Session, BrokenDeckFailsLoudlyAndKeepsTheDeck) {
  the_kit();
  const std::string fail = ::testing::TempDir() + "/mural-spice-fail";
  std::filesystem::remove_all(fail);
  spice::Cache cache("");
  const std::string deck = "* broken\nV1 a 0 DC 1\nR1 a 0 nosuchvalue\n.tran 1p 10p\n.end\n";
  try {
    spice::run_cached(deck, "cell TEST arc A->Y corner TT", cache, fail);
    FAIL() << "a broken deck ran";
  } catch (const spice::SimError& e) {
    EXPECT_NE(std::string(e.what()).find("cell TEST arc A->Y corner TT"), std::string::npos);
  }
  EXPECT_TRUE(std::filesystem::exists(fail + "/" + spice::deck_key(deck) + ".sp"));
}

TEST(Session, RunStreamsVectorsAndCacheHits) {
  the_kit();
  const std::string dir = ::testing::TempDir() + "/mural-spice-cache";
  std::filesystem::remove_all(dir);
  spice::Cache cache(dir);
  const std::string deck = "* rc\nV1 a 0 PWL(0 0 1p 1)\nR1 a b 1k\nC1 b 0 1p\n.save v(b) i(V1)\n.tran 1p 5n\n.end\n";
  bool hit = true;
  auto r = spice::run_cached(deck, "rc", cache, dir + "/failed", &hit);
  EXPECT_FALSE(hit);
  const auto& t = r.at("time");
  const auto& vb = r.at("v(b)");
  // v(b) at t = RC = 1 ns is 1 - 1/e
  size_t i = 0;
  while (t[i] < 1e-9) ++i;
  EXPECT_NEAR(vb[i], 1 - std::exp(-1.0), 0.02);
  auto r2 = spice::run_cached(deck, "rc", cache, dir + "/failed", &hit);
  EXPECT_TRUE(hit);
  EXPECT_EQ(r2.at("v(b)"), vb);
}

// Issue 5: a cache file that is truncated or damaged is rejected and the job rerun.
TEST(Cache, TruncatedOrDamagedFileIsRejectedAndRerun) {
  the_kit();
  const std::string dir = ::testing::TempDir() + "/mural-cache-damage";
  std::filesystem::remove_all(dir);
  spice::Cache cache(dir);
  const std::string deck = "* rc\nV1 a 0 PWL(0 0 1p 1)\nR1 a b 1k\nC1 b 0 1p\n.save v(b)\n.tran 1p 2n\n.end\n";
  bool hit = true;
  const auto first = spice::run_cached(deck, "rc", cache, dir + "/failed", &hit);
  ASSERT_FALSE(hit);
  const std::string file = cache.path(spice::deck_key(deck));
  const auto size = std::filesystem::file_size(file);
  // Planted: the file cut short by one byte (as a worker killed mid-write would leave it).
  std::filesystem::resize_file(file, size - 1);
  spice::Result r;
  EXPECT_FALSE(cache.load(spice::deck_key(deck), r));
  EXPECT_FALSE(std::filesystem::exists(file)) << "a damaged file must not stay in the cache";
  auto again = spice::run_cached(deck, "rc", cache, dir + "/failed", &hit);
  EXPECT_FALSE(hit) << "the job must rerun, not read the damaged file";
  EXPECT_EQ(again.at("v(b)"), first.at("v(b)"));
  // Planted: one payload byte flipped, length intact: the checksum rejects it.
  std::string bytes;
  {
    std::ifstream f(file, std::ios::binary);
    bytes.assign(std::istreambuf_iterator<char>(f), {});
  }
  bytes[bytes.size() / 2] ^= 0x5a;
  EXPECT_FALSE(spice::decode(bytes, r));
  bytes[bytes.size() / 2] ^= 0x5a;
  EXPECT_TRUE(spice::decode(bytes, r));
  EXPECT_FALSE(spice::decode("", r));
  EXPECT_FALSE(spice::decode(bytes.substr(0, 12), r));
}

// The key covers the circuit, the commands, ngspice's version and the OSDI bytes.
TEST(Cache, KeyCoversCircuitCommandsVersionAndOsdi) {
  const spice::Job j{"* c\nR1 a 0 1k\n.end\n", {"tran 1p 1n"}};
  const std::string k = spice::job_key(j, "ngspice-45 osdi 0123");
  EXPECT_NE(k, spice::job_key(j, "ngspice-44 osdi 0123"));
  EXPECT_NE(k, spice::job_key(j, "ngspice-45 osdi 0124"));
  EXPECT_NE(k, spice::job_key({j.circuit, {"tran 1p 2n"}}, "ngspice-45 osdi 0123"));
  EXPECT_NE(k, spice::job_key({"* c\nR1 a 0 2k\n.end\n", j.commands}, "ngspice-45 osdi 0123"));
  EXPECT_EQ(k, spice::job_key(j, "ngspice-45 osdi 0123"));
  the_kit();
  const auto& id = spice::Session::instance().identity();
  EXPECT_NE(id.find("ngspice-"), std::string::npos) << id;
  EXPECT_NE(id.find("osdi "), std::string::npos) << id;
}

// One circuit parsed once for many jobs; `alter` changes it between jobs; `stop when` ends
// a run once its condition holds, and a run that never meets it reaches tstop unstopped.
TEST(Session, CircuitParsedOnceAlteredAndStoppedAtSettle) {
  the_kit();
  auto& s = spice::Session::instance();
  const std::string circuit =
      "* rc alter\nV1 a 0 PULSE(0 1 10p 1p 1p 1 2)\nR1 a b 1k\nCL b 0 1p\n.save v(b)\n.end\n";
  const int parses = s.parses();
  auto job = [&](double c, double level) {
    return spice::Job{circuit,
                      {"alter CL = " + deck::num(c), "stop when time > 20p when v(b) > " + deck::num(level),
                       "tran 1p 10n 0 20p"}};
  };
  const auto r1 = s.run(job(1e-12, 0.9), "rc 1p");
  const auto r2 = s.run(job(2e-12, 0.9), "rc 2p");
  EXPECT_EQ(s.parses(), parses + 1);
  ASSERT_TRUE(r1.stopped);
  ASSERT_TRUE(r2.stopped);
  // stops once v(b) passes 90 %: about RC ln 10 after the edge, twice as late for 2 pF
  const double t1 = r1.at("time").back(), t2 = r2.at("time").back();
  EXPECT_NEAR(t1, 10e-12 + 1e-9 * std::log(10.0), 0.05e-9);
  EXPECT_NEAR(t2, 10e-12 + 2e-9 * std::log(10.0), 0.1e-9);
  const auto r3 = s.run(job(1e-12, 1.5), "rc never");
  EXPECT_FALSE(r3.stopped);
  EXPECT_NEAR(r3.at("time").back(), 10e-9, 1e-12);
  // The standalone deck of a job carries the commands in a .control block.
  const std::string d = job(1e-12, 0.9).deck();
  EXPECT_NE(d.find(".control\nalter CL = "), std::string::npos) << d;
  EXPECT_EQ(d.substr(d.size() - 11), ".endc\n.end\n");
}
