#include <gtest/gtest.h>

#include <cmath>
#include <set>
#include <string>
#include <tuple>

#include "device/fit.hh"
#include "device/model.hh"
#include "kit/kit.hh"
#include "kit/temperature.hh"
#include "spice/cache.hh"

using namespace mural;
using device::BiasPoint;
using device::Kind;
using device::Params;

namespace {

// A parameter set of the kind the fit returns (TT nmos_rvt), GIDL on or off.
Params sample(bool gidl) {
  Params p;
  const std::pair<int, double> v[] = {
      {Params::Vth, 0.318},   {Params::SS, 0.0603},  {Params::Sd, 0.03},    {Params::Sg, 0.04},   {Params::Eta, 0.015},
      {Params::V0, 0.08},     {Params::Pv, 4},       {Params::Kappa, 1.0},  {Params::LnK, -9.5},  {Params::Alpha, 1.35},
      {Params::Th1, -1.2},    {Params::Th2, 2.2},    {Params::Kv, 0.43},    {Params::Ec, 0.9},    {Params::Qm, 0.6},
      {Params::Vq, 0.07},     {Params::Ki, 1.5},     {Params::Dq, 0.2},     {Params::Pd, 0.03},   {Params::Pvag, 15},
      {Params::Pc, 0.04},     {Params::Pcg, 0.5},    {Params::Ecl, 0.2},    {Params::Vk, 0.06},   {Params::Mx, 3},
      {Params::A, 3e-11},     {Params::B, 0.03},     {Params::EGidl, 0.02}, {Params::C, 0.5}};
  for (auto [i, x] : v) p.set(i, x);
  p.gidl = gidl;
  return p;
}

const double kPhit = kit::thermal_voltage(kit::Kelvin(298.15));

// The session wants the kit's OSDI library loaded before any deck (as in test_spice.cc).
void session_ready() {
  static bool done = [] {
    try {
      kit::Kit k(kit::default_root());
      spice::Session::instance().load_osdi(k.osdi());
    } catch (const kit::NoKit& e) {
      ADD_FAILURE() << e.what();
    }
    return true;
  }();
  (void)done;
}

}  // namespace

// bsource_expr() is current(): ngspice evaluates the expression over a 2-D sweep of both signs
// (an nMOS with its nodes, a pMOS with negated ones) and every point agrees to 1e-6.
TEST(Model, BsourceExpressionIsCurrentInNgspice) {
  session_ready();
  spice::Cache no_cache("");
  for (bool gidl : {false, true})
    for (double sign : {1.0, -1.0}) {
      const Params p = sample(gidl);
      const std::string neg = sign < 0 ? "-" : "";
      const std::string expr = device::bsource_expr(p, neg + "v(g)", neg + "v(d)", kPhit);
      // The output is scaled to volts near 1 and the tolerances tightened, so that ngspice's
      // Newton loop resolves it (vntol would otherwise hide currents below a microvolt).
      const double scale = 1e12;
      const std::string deck = "* bsource_expr against current()\n.options reltol=1e-10 vntol=1e-15 abstol=1e-20\n"
                               "VG g 0 0\nVD d 0 0\nB1 out 0 V=" + std::to_string(scale) + "*(" + expr + ")\n" +
                               ".dc VD " + std::to_string(sign * 0.005) + " " + std::to_string(sign * 0.7) + " " +
                               std::to_string(sign * 0.035) + " VG 0 " + std::to_string(sign * 0.7) + " " +
                               std::to_string(sign * 0.1) + "\n.end\n";
      const auto r = spice::run_cached(deck, "model expression", no_cache, ::testing::TempDir() + "/mural-model-fail");
      const auto& vg = r.at("v(g)");
      const auto& vd = r.at("v(d)");
      const auto& out = r.at("v(out)");
      ASSERT_EQ(out.size(), vg.size());
      ASSERT_GE(out.size(), 160u);
      double worst = 0;
      for (size_t k = 0; k < out.size(); ++k) {
        const double want = device::current(p, std::fabs(vg[k]), std::fabs(vd[k]), kPhit);
        worst = std::max(worst, std::fabs(out[k] / scale / want - 1));
      }
      EXPECT_LT(worst, 1e-6) << "gidl " << gidl << " sign " << sign;
    }
}

// Below threshold the drain factor is the diffusion law 1 - exp(-vd / (kappa phi_t)) and the slope
// is SS. With a fitted set, 0.4 V below threshold, up to 20 mV (below the onsets of DIBL and
// the output terms, 60..100 mV): to 0.1 %. And in the limit (those terms off, deep below
// threshold) up to 50 mV: to 0.1 %, with the slope SS.
TEST(Model, SubthresholdLimitIsTheDiffusionLaw) {
  const Params p = sample(false);
  const double kp = p.value(Params::Kappa) * kPhit;
  const double vg = p.value(Params::Vth) - 0.4;
  auto law = [&](double vd) { return -std::expm1(-vd / kp); };
  for (double vd : {0.005, 0.01, 0.015})
    EXPECT_NEAR(device::current(p, vg, vd, kPhit) / device::current(p, vg, 0.02, kPhit), law(vd) / law(0.02), 1e-3 * law(vd) / law(0.02))
        << "vd " << vd;
  Params q = p;
  for (auto [i, x] : {std::pair<int, double>{Params::Eta, 0}, {Params::Sd, 0}, {Params::Sg, 0}, {Params::Pd, 0},
                      {Params::Pc, 0.005}, {Params::Pcg, 0}, {Params::Vk, 0.3}})
    q.set(i, x);
  const double vg2 = q.value(Params::Vth) - 0.6;
  for (double vd : {0.005, 0.01, 0.02, 0.04}) {
    const double ratio = device::current(q, vg2, vd, kPhit) / device::current(q, vg2, 0.05, kPhit);
    EXPECT_NEAR(ratio, law(vd) / law(0.05), 1e-3 * law(vd) / law(0.05)) << "vd " << vd;
  }
  const double s = q.value(Params::SS) / std::log(10.0);
  const double slope = std::log(device::current(q, vg2 + 0.01, 0.02, kPhit) / device::current(q, vg2, 0.02, kPhit)) / 0.01;
  EXPECT_NEAR(slope, 1 / s, 1e-3 / s);
}

// split_half: the same seed gives the same split; train and unseen are disjoint, together every
// point with |Vds| >= 10 mV, and each curve is halved.
TEST(Model, SplitHalfIsDeterministicAndDisjoint) {
  std::vector<BiasPoint> sweep;
  const double vdd = 0.7;
  for (int i = 0; i <= 140; ++i) {
    sweep.push_back({Kind::IdvgLin, i * 0.005, 0.05, 1e-9 * (i + 1)});
    sweep.push_back({Kind::IdvgSat, i * 0.005, vdd, 2e-9 * (i + 1)});
  }
  for (int k = 0; k <= 4; ++k)
    for (int j = 1; j <= 140; ++j) sweep.push_back({Kind::Idvd, k * vdd / 4, j * 0.005, 1e-8 * (k + 1) * j});
  auto key = [](const BiasPoint& b) { return std::make_tuple(static_cast<int>(b.kind), b.vgs, b.vds); };
  std::vector<BiasPoint> tr1, un1, tr2, un2, tr3, un3;
  device::split_half(sweep, 20261216, tr1, un1);
  device::split_half(sweep, 20261216, tr2, un2);
  device::split_half(sweep, 7, tr3, un3);
  ASSERT_EQ(tr1.size(), tr2.size());
  ASSERT_EQ(un1.size(), un2.size());
  for (size_t i = 0; i < tr1.size(); ++i) EXPECT_EQ(key(tr1[i]), key(tr2[i]));
  for (size_t i = 0; i < un1.size(); ++i) EXPECT_EQ(key(un1[i]), key(un2[i]));
  std::set<std::tuple<int, double, double>> t, u, all;
  for (auto& b : tr1) t.insert(key(b));
  for (auto& b : un1) u.insert(key(b));
  for (auto& b : sweep)
    if (b.vds >= 0.01 - 1e-12) all.insert(key(b));
  for (auto& k : t) EXPECT_EQ(u.count(k), 0u);
  EXPECT_EQ(t.size(), tr1.size());
  EXPECT_EQ(u.size(), un1.size());
  EXPECT_EQ(t.size() + u.size(), all.size());
  for (auto& k : all) EXPECT_EQ(t.count(k) + u.count(k), 1u);
  // each curve halved: 141 points of each Id-Vgs sweep, 139 (|Vds| >= 10 mV) of each Id-Vd
  EXPECT_EQ(tr1.size(), 2 * 70u + 5 * 69u);
  bool differs = tr3.size() != tr1.size();
  for (size_t i = 0; !differs && i < tr1.size(); ++i) differs = key(tr1[i]) != key(tr3[i]);
  EXPECT_TRUE(differs) << "another seed should give another half";
}
