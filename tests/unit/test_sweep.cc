#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>

#include "device/ionoff.hh"
#include "device/ionoff_op.hh"
#include "device/sweep.hh"
#include "measure/waveform.hh"
#include "spice/cache.hh"

using namespace mural;
using device::Kind;

namespace {

// A synthetic device at one corner: every curve the sweep writes, with currents from a smooth
// made-up law (values not representable in 12 digits, to exercise the text round trip).
device::DeviceSweeps synthetic(const std::string& dev, const std::string& corner, double vdd, double scale) {
  device::DeviceSweeps ds{dev, corner, vdd, kit::Celsius(corner == "SS" ? 100.0 : 25.0), {}};
  const int n = device::sweep_steps(vdd);
  auto law = [&](double vgs, double vds) { return scale * (1e-11 + 3e-5 * std::pow(vgs / vdd, 1.7) * std::tanh(vds / 0.1)) / 3.0; };
  auto idvg = [&](Kind k, double vds) {
    device::Curve c;
    c.kind = k, c.fixed = vds;
    for (int i = 0; i <= n; ++i) c.vgs.push_back(vdd * i / n), c.vds.push_back(vds), c.id.push_back(law(vdd * i / n, vds));
    return c;
  };
  ds.curves.push_back(idvg(Kind::IdvgLin, 0.05));
  ds.curves.push_back(idvg(Kind::IdvgSat, vdd));
  for (int k = 0; k <= 4; ++k) {
    device::Curve c;
    c.kind = Kind::Idvd, c.fixed = k * vdd / 4;
    for (int i = 0; i <= n; ++i) c.vgs.push_back(k * vdd / 4), c.vds.push_back(vdd * i / n), c.id.push_back(law(k * vdd / 4, vdd * i / n));
    ds.curves.push_back(c);
  }
  return ds;
}

device::IonIoff row(const std::string& dev, const std::string& corner, double ion, double ioff) {
  device::IonIoff r;
  r.device = dev, r.corner = corner, r.vdd = 0.7, r.ion = ion, r.ioff = ioff;
  return r;
}

// Every device at every corner, Ion and Ioff in the expected orders.
std::vector<device::IonIoff> ordered() {
  std::vector<device::IonIoff> all;
  const std::map<std::string, double> corner_f{{"FF", 1.5}, {"TT", 1.0}, {"SS", 0.6}};
  const std::map<std::string, double> fl_f{{"rvt", 1.0}, {"lvt", 1.2}, {"slvt", 1.4}};
  for (auto& [corner, cf] : corner_f)
    for (const std::string type : {"nmos", "pmos"})
      for (auto& [fl, ff] : fl_f) all.push_back(row(type + "_" + fl, corner, 3e-5 * cf * ff, 1e-11 * ff * ff));
  return all;
}

device::Verdict verdict_of(const std::vector<device::Ordering>& o, const std::string& what) {
  for (auto& x : o)
    if (x.what == what) return x.verdict;
  ADD_FAILURE() << "no ordering " << what;
  return device::Verdict::Missing;
}

}  // namespace

TEST(Sweep, TsvRoundTrip) {
  std::vector<device::DeviceSweeps> all{synthetic("nmos_rvt", "TT", 0.7, 1.0), synthetic("pmos_slvt", "TT", 0.7, 1.3)};
  const std::string text = device::format_sweeps(all);
  EXPECT_EQ(text.substr(0, text.find('\n')), "device\tflavour\ttype\tcorner\tvdd\ttemp_c\tkind\tvgs\tvds\tid");
  const std::string path = ::testing::TempDir() + "/mural-sweep-roundtrip.tsv";
  std::ofstream(path) << text;
  const auto back = device::read_sweeps(path);
  ASSERT_EQ(back.size(), all.size());
  for (size_t d = 0; d < all.size(); ++d) {
    EXPECT_EQ(back[d].device, all[d].device);
    EXPECT_EQ(back[d].corner, all[d].corner);
    EXPECT_EQ(back[d].vdd, all[d].vdd);
    EXPECT_EQ(back[d].temp.value(), all[d].temp.value());
    ASSERT_EQ(back[d].curves.size(), 7u);
    for (size_t c = 0; c < 7; ++c) {
      const auto &a = all[d].curves[c], &b = back[d].curves[c];
      EXPECT_EQ(a.kind, b.kind);
      EXPECT_NEAR(a.fixed, b.fixed, 1e-12);
      ASSERT_EQ(a.id.size(), b.id.size());
      for (size_t i = 0; i < a.id.size(); ++i) {
        EXPECT_NEAR(a.vgs[i], b.vgs[i], 1e-12);
        EXPECT_NEAR(a.vds[i], b.vds[i], 1e-12);
        EXPECT_NEAR(b.id[i] / a.id[i], 1.0, 1e-11);
      }
    }
    // the reader gives curves the fit can look up
    EXPECT_EQ(&back[d].curve(Kind::Idvd, 0.35), &back[d].curves[4]);
  }
  EXPECT_EQ(device::format_sweeps(back), text);  // and writes the same text again
}

TEST(Sweep, TsvReaderRefusesBadInput) {
  const std::string good = device::format_sweeps({synthetic("nmos_lvt", "FF", 0.77, 1.0)});
  EXPECT_THROW(device::parse_sweeps("device\tflavour\n" + good.substr(good.find('\n') + 1)), std::runtime_error);
  EXPECT_THROW(device::parse_sweeps(std::string(device::kSweepHeader) + "\nnmos_lvt\tL\tn\tFF\t0.77\t0\tidvd\t0\n"),
               std::runtime_error);
  EXPECT_THROW(device::parse_sweeps(std::string(device::kSweepHeader) + "\nnmos_lvt\tR\tn\tFF\t0.77\t0\tidvd\t0\t0\t1e-9\n"),
               std::runtime_error);  // flavour R for an lvt device
  EXPECT_THROW(device::parse_sweeps(std::string(device::kSweepHeader) + "\nnmos_lvt\tL\tn\tFF\t0.77\t0\tidvd\t0\t0\tx\n"),
               std::runtime_error);
}

TEST(Sweep, StepsEndExactlyAtVdd) {
  EXPECT_EQ(device::sweep_steps(0.7), 140);
  EXPECT_EQ(device::sweep_steps(0.77), 154);
  EXPECT_EQ(device::sweep_steps(0.63), 126);
  EXPECT_EQ(device::sweep_steps(0.702), 140);  // step 5.014 mV, still ending at Vdd
  EXPECT_EQ(device::flavour_of("pmos_slvt"), "SL");
  EXPECT_EQ(device::type_of("pmos_slvt"), "p");
  EXPECT_THROW(device::flavour_of("nmos_sram"), std::invalid_argument);
  EXPECT_THROW(device::parse_devices("nmos_rvt,nmos_sram"), std::invalid_argument);
  EXPECT_EQ(device::parse_devices("").size(), 6u);
}

TEST(IonIoff, FromSyntheticSweep) {
  const auto ds = synthetic("pmos_lvt", "TT", 0.7, 1.0);
  const auto r = device::ion_ioff(ds);
  const auto& sat = ds.curves[1];
  EXPECT_EQ(r.ion, sat.id.back());   // |Vgs| = |Vds| = Vdd
  EXPECT_EQ(r.ioff, sat.id.front());  // Vgs = 0, |Vds| = Vdd
  EXPECT_NEAR(r.ion, (1e-11 + 3e-5 * std::tanh(7.0)) / 3, 1e-18);
  EXPECT_NEAR(r.ioff, 1e-11 / 3, 1e-22);
  EXPECT_DOUBLE_EQ(r.swe(), r.ion / r.ioff);
  auto no_sat = ds;
  no_sat.curves.erase(no_sat.curves.begin() + 1);
  EXPECT_THROW(device::ion_ioff(no_sat), std::runtime_error);
  auto short_sat = ds;
  short_sat.curves[1].vgs.pop_back(), short_sat.curves[1].vds.pop_back(), short_sat.curves[1].id.pop_back();
  EXPECT_THROW(device::ion_ioff(short_sat), std::runtime_error);  // no point at Vdd
}

TEST(IonIoff, OrderingsPassAndSwappedPairsFail) {
  auto all = ordered();
  auto o = device::check_orderings(all);
  EXPECT_EQ(o.size(), 18u);
  for (auto& x : o) EXPECT_EQ(x.verdict, device::Verdict::Pass) << x.what << ": " << x.detail;
  EXPECT_TRUE(device::missing(all).empty());

  // SLVT and LVT nMOS Ion swapped at TT: that ordering (and only that one) fails.
  auto swapped = all;
  device::IonIoff *sl = nullptr, *l = nullptr;
  for (auto& r : swapped) {
    if (r.device == "nmos_slvt" && r.corner == "TT") sl = &r;
    if (r.device == "nmos_lvt" && r.corner == "TT") l = &r;
  }
  std::swap(sl->ion, l->ion);
  o = device::check_orderings(swapped);
  int fails = 0;
  for (auto& x : o) fails += x.verdict == device::Verdict::Fail;
  EXPECT_EQ(fails, 1);  // the corner chains of L and SL still hold (FF 1.8 > TT 1.4 > SS 0.72, ...)
  EXPECT_EQ(verdict_of(o, "Ion n TT: SL > L > R"), device::Verdict::Fail);
  EXPECT_EQ(verdict_of(o, "Ioff n TT: SL > L > R"), device::Verdict::Pass);

  // pMOS RVT Ioff at SS equal to LVT's: not strictly greater, fails.
  auto tied = all;
  double lvt = 0;
  for (auto& r : tied)
    if (r.device == "pmos_lvt" && r.corner == "SS") lvt = r.ioff;
  for (auto& r : tied)
    if (r.device == "pmos_rvt" && r.corner == "SS") r.ioff = lvt;
  EXPECT_EQ(verdict_of(device::check_orderings(tied), "Ioff p SS: SL > L > R"), device::Verdict::Fail);

  // FF and SS Ion of pMOS RVT swapped: the corner ordering fails.
  auto corners = all;
  device::IonIoff *ff = nullptr, *ss = nullptr;
  for (auto& r : corners) {
    if (r.device == "pmos_rvt" && r.corner == "FF") ff = &r;
    if (r.device == "pmos_rvt" && r.corner == "SS") ss = &r;
  }
  std::swap(ff->ion, ss->ion);
  EXPECT_EQ(verdict_of(device::check_orderings(corners), "Ion p R: FF > TT > SS"), device::Verdict::Fail);

  // A device absent at one corner: reported missing, never passed.
  auto gone = all;
  gone.erase(std::remove_if(gone.begin(), gone.end(), [](auto& r) { return r.device == "nmos_lvt" && r.corner == "SS"; }),
             gone.end());
  o = device::check_orderings(gone);
  EXPECT_EQ(verdict_of(o, "Ion n SS: SL > L > R"), device::Verdict::Missing);
  EXPECT_EQ(verdict_of(o, "Ioff n SS: SL > L > R"), device::Verdict::Missing);
  EXPECT_EQ(verdict_of(o, "Ion n L: FF > TT > SS"), device::Verdict::Missing);
  ASSERT_EQ(device::missing(gone).size(), 1u);
  EXPECT_EQ(device::missing(gone)[0], "nmos_lvt SS");
  const std::string md = device::format_ionoff_md(gone, o, device::missing(gone));
  EXPECT_NE(md.find("- nmos_lvt SS"), std::string::npos);
}

TEST(IonIoff, OnePercentGate) {
  EXPECT_TRUE(device::within_gate(1.0099e-5, 1e-5));
  EXPECT_TRUE(device::within_gate(0.9901e-5, 1e-5));
  EXPECT_FALSE(device::within_gate(1.0101e-5, 1e-5));
  EXPECT_FALSE(device::within_gate(0.9899e-5, 1e-5));
  EXPECT_FALSE(device::within_gate(1e-5, NAN));  // an absent .op value never passes
  EXPECT_FALSE(device::within_gate(NAN, 1e-5));
  EXPECT_NEAR(device::rel_err(1.005, 1.0), 0.005, 1e-12);
}

TEST(IonIoff, ParsesOpPrintout) {
  const std::string out =
      "\tNode                                  Voltage\n\tdn1   7.0e-01\n\n\tSource\tCurrent\n\t------\t-------\n\n"
      "\tvdrain_nmos_rvt#branch           -3.53873e-05\n\tvgate_nmos_rvt#branch            -2.12445e-13\n"
      "\tvdrain_pmos_rvt#branch           3.105687e-05\n     device       vdrain_nmos_lvt        vgate_nmos_rvt\n";
  const auto c = device::parse_op_currents(out);
  ASSERT_EQ(c.size(), 3u);
  EXPECT_DOUBLE_EQ(c.at("vdrain_nmos_rvt"), -3.53873e-05);
  EXPECT_DOUBLE_EQ(c.at("vdrain_pmos_rvt"), 3.105687e-05);
}

// The devices of every Milestone 1 deck are the cells' L (kit::Kit::device_length), not the card's l.
TEST(Sweep, DecksUseTheCellsL) {
  EXPECT_EQ(device::device_of("p", "R"), "pmos_rvt");
  EXPECT_EQ(device::device_of("p", "L"), "pmos_lvt");
  EXPECT_EQ(device::device_of("p", "SL"), "pmos_slvt");
  EXPECT_EQ(device::device_of("n", "SL"), "nmos_slvt");
  EXPECT_THROW(device::device_of("p", "XL"), std::invalid_argument);
  ASSERT_TRUE(std::getenv("PDK_ROOT")) << "nokit: PDK_ROOT is not set: the check cannot run";
  const kit::Kit k(kit::default_root());
  for (const char* corner : {"TT", "FF", "SS"}) {
    const auto c = device::corner_spec(k, corner);
    EXPECT_DOUBLE_EQ(c.l, k.device_length().l) << corner;
    const std::string deck = device::corner_circuit(c);
    size_t n = 0;
    for (size_t p = deck.find(" l=2e-08 "); p != std::string::npos; p = deck.find(" l=2e-08 ", p + 1)) ++n;
    EXPECT_EQ(n, 6u) << corner;  // the six devices
    EXPECT_EQ(deck.find("l=2.1e-08"), std::string::npos) << corner;
  }
  // i_crit = 100 nA * (2 hfin + tfin) / L with L the cells' L
  const double hfin = k.model_param("TT", "pmos_rvt", "hfin"), tfin = k.model_param("TT", "pmos_rvt", "tfin");
  EXPECT_NEAR(device::i_crit(k, "TT", "pmos_rvt", 1), 100e-9 * (2 * hfin + tfin) / 2e-8, 1e-15);
  auto none = device::corner_spec(k, "TT");
  none.l = 0;
  EXPECT_THROW(device::corner_circuit(none), std::invalid_argument);
}

// One device at TT from the kit: the corner from the shipped header, the seven curves on one
// parsed circuit, a gate shift recovered without a reparse, a changed card parsed once more,
// and Ion/Ioff within 1 % of the independent .op deck.
TEST(SweepRun, OneDeviceAtTT) {
  ASSERT_TRUE(std::getenv("PDK_ROOT")) << "nokit: PDK_ROOT is not set: the check cannot run";
  const kit::Kit k(kit::default_root());
  spice::Session& s = spice::Session::instance();
  s.load_osdi(k.osdi());
  const auto c = device::corner_spec(k, "TT");
  EXPECT_NEAR(c.vdd, 0.7, 1e-12);
  EXPECT_NEAR(c.temp.value(), 25.0, 1e-12);
  spice::Cache cache("");  // real runs
  const std::string fail = ::testing::TempDir() + "/mural-sweep-fail";
  std::filesystem::remove_all(fail);
  device::Context ctx{k, cache, fail};
  device::SweepStats st;
  const int p0 = s.parses();
  const auto all = device::sweep_corner(ctx, c, {"nmos_rvt"}, {}, &st);
  EXPECT_LE(s.parses() - p0, 1);  // one parse (none if this circuit was already loaded)
  EXPECT_EQ(st.jobs, 7);
  EXPECT_EQ(st.misses, 7);
  ASSERT_EQ(all.size(), 1u);
  const auto& ds = all[0];
  ASSERT_EQ(ds.curves.size(), 7u);
  for (auto& cv : ds.curves) {
    ASSERT_EQ(cv.id.size(), 141u);
    const auto& swept = cv.kind == Kind::Idvd ? cv.vds : cv.vgs;
    EXPECT_DOUBLE_EQ(swept.front(), 0.0);
    EXPECT_NEAR(swept.back(), 0.7, 1e-9);
  }
  const auto r = device::ion_ioff(ds);
  EXPECT_GT(r.ion, 10e-6);
  EXPECT_LT(r.ion, 100e-6);
  EXPECT_GT(r.swe(), 1e3);
  // the same bias point at the end of Id-Vds at |Vgs| = Vdd
  EXPECT_NEAR(ds.curve(Kind::Idvd, 0.7).id.back() / r.ion, 1.0, 1e-3);

  // +50 mV in series with the nMOS gate: the threshold (100 nA x W/L at 50 mV) drops by 50 mV,
  // a job on the same circuit (no parse).
  const int p1 = s.parses();
  const auto shifted = device::idvg(ctx, c, "nmos_rvt", device::kVdsLin, 0.05);
  EXPECT_EQ(s.parses(), p1);
  const double icrit = device::i_crit(k, "TT", "nmos_rvt", 1);
  const auto& lin = ds.curve(Kind::IdvgLin, device::kVdsLin);
  const double v0 = measure::vth_constant_current(lin.vgs, lin.id, icrit);
  const double v1 = measure::vth_constant_current(shifted.vgs, shifted.id, icrit);
  EXPECT_NEAR(v1 - v0, -0.05, 0.05 * 0.05);

  // A different card text is a different circuit: one more parse.
  auto edited = c;
  edited.card += "\n* an edited copy of the card\n";
  device::idvg(ctx, edited, "nmos_rvt", device::kVdsLin);
  EXPECT_EQ(s.parses(), p1 + 1);

  // The independent .op decks agree within 1 %.
  const auto op = device::op_currents(k, c, ::testing::TempDir() + "/mural-ionoff-op");
  EXPECT_EQ(op.runs, 2);
  EXPECT_TRUE(device::within_gate(r.ion, op.on.at("nmos_rvt"))) << r.ion << " vs " << op.on.at("nmos_rvt");
  EXPECT_TRUE(device::within_gate(r.ioff, op.off.at("nmos_rvt"))) << r.ioff << " vs " << op.off.at("nmos_rvt");
  EXPECT_FALSE(std::filesystem::exists(fail));  // nothing failed

  // A run that fails throws naming device, flavour, corner and deck, and keeps the deck.
  auto broken = c;
  broken.card += "\nRBAD x 0 nosuchvalue\n";
  try {
    device::idvg(ctx, broken, "pmos_lvt", device::kVdsLin);
    ADD_FAILURE() << "a broken circuit ran";
  } catch (const spice::SimError& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find("device pmos_lvt flavour L corner TT idvg_lin"), std::string::npos) << m;
    const auto at = m.find("[deck ");
    ASSERT_NE(at, std::string::npos) << m;
    EXPECT_TRUE(std::filesystem::exists(fail + "/" + m.substr(at + 6, 16) + ".sp")) << m;
  }
}
