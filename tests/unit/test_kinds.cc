// Arc kinds as a registry (cell/kinds/kind.hh): every kind has a builder, each builder reads its
// index from the shipped Liberty and names the pin its groups belong on, to_liberty places the
// groups there; and the falling-edge flop's stimulus (DFFLQNx2: clock idle high, captures on
// the falling edge) on the real kit.
#include <gtest/gtest.h>

#include <filesystem>
#include <set>

#include "cell/constraint.hh"
#include "cell/latch.hh"
#include "cell/library.hh"
#include "cell/mpw.hh"
#include "kit/kit.hh"
#include "tt_corner.hh"

using namespace mural;
using cell::Edge;
using cell::Kind;

namespace {
constexpr double ps = 1e-12, fF = 1e-15;
const char* kFall = "DFFLQNx2_ASAP7_75t_R";
const char* kRise = "DFFHQNx1_ASAP7_75t_R";

const cell::ArcSpec& first_of(const cell::CellSpec& s, Kind k) {
  for (auto* list : {&s.arcs, &s.constraints})
    for (auto& a : *list)
      if (a.kind == k) return a;
  throw std::logic_error(s.name + " has no " + cell::kind_name(k));
}

// The shipped SEQ library at TT, parsed once for the tests.
struct ShippedSeq {
  std::string path = cell::shipped_liberty("SEQ", "TT");
  liberty::Group lib = liberty::parse_file(path);
  liberty::Header header = liberty::read_header(lib);
  cell::Shipped shipped() const { return {lib, header, path, "TT"}; }
};
const ShippedSeq& seq() {
  static const ShippedSeq s;
  return s;
}
}  // namespace

TEST(Kinds, EveryKindHasItsBuilder) {
  std::set<Kind> seen;
  for (Kind k : cell::kKinds) {
    const cell::KindBuilder* b = nullptr;
    ASSERT_NO_THROW(b = &cell::builder(k)) << cell::kind_name(k);
    EXPECT_EQ(b->kind(), k) << cell::kind_name(k);
    seen.insert(k);
  }
  EXPECT_EQ(seen.size(), cell::kKinds.size());
  // And every arc and constraint the catalogue derives is of a registered kind.
  for (auto& name : cell::cell_names()) {
    const auto& s = cell::spec(name);
    for (auto* list : {&s.arcs, &s.constraints})
      for (auto& a : *list) EXPECT_NO_THROW(cell::builder(a.kind)) << name << " " << a.name();
  }
}

TEST(Kinds, EachKindNamesItsPin) {
  for (const char* name : {kRise, kFall}) {
    const auto& s = cell::spec(name);
    EXPECT_EQ(cell::builder(Kind::ClockEdge).pin(first_of(s, Kind::ClockEdge)), "QN") << name;
    EXPECT_EQ(cell::builder(Kind::SetupHold).pin(first_of(s, Kind::SetupHold)), "D") << name;
    EXPECT_EQ(cell::builder(Kind::MinPulseWidth).pin(first_of(s, Kind::MinPulseWidth)), "CLK") << name;
  }
  const auto& inv = cell::spec("INVx1_ASAP7_75t_R");
  EXPECT_EQ(cell::builder(Kind::Combinational).pin(inv.arcs.at(0)), "Y");
}

TEST(Kinds, FallingEdgeFlopSpec) {
  const auto& s = cell::spec(kFall);
  const auto& ck = first_of(s, Kind::ClockEdge);
  EXPECT_EQ(ck.active, Edge::Fall);
  EXPECT_EQ(ck.timing_type, "falling_edge");
  EXPECT_EQ(first_of(s, Kind::SetupHold).timing_type, "setup_falling");
  EXPECT_EQ(first_of(s, Kind::MinPulseWidth).active, Edge::Fall);
  EXPECT_TRUE(cell::capture_pulse(cell::PulseKind::Low, Edge::Fall));
  EXPECT_FALSE(cell::capture_pulse(cell::PulseKind::High, Edge::Fall));
  EXPECT_TRUE(cell::capture_pulse(cell::PulseKind::High, Edge::Rise));
}

// to_liberty puts each group on the pin its kind names: setup/hold on the data pin,
// min_pulse_width on the clock, the clock edge on the output; a group on a pin the cell
// lacks is refused.
TEST(Kinds, ToLibertyPlacesEachGroupOnItsKindsPin) {
  const auto& s = cell::spec(kFall);
  cell::Characterised ch;
  auto group = [](const cell::ArcSpec& a, const std::string& type) {
    liberty::TimingArc g;
    g.related_pin = a.related;
    g.timing_type = type;
    return g;
  };
  for (auto* list : {&s.arcs, &s.constraints})
    for (auto& a : *list) {
      const std::string pin = cell::builder(a.kind).pin(a);
      if (a.kind == Kind::SetupHold) {
        ch.groups.push_back({pin, group(a, "setup_falling")});
        ch.groups.push_back({pin, group(a, "hold_falling")});
      } else {
        ch.groups.push_back({pin, group(a, a.timing_type)});
      }
    }
  ch.pin_cap = {{"CLK", {0.5 * fF, 0.5 * fF}}, {"D", {0.55 * fF, 0.56 * fF}}};
  ch.max_transition = {{"CLK", 320 * ps}, {"D", 320 * ps}};
  ch.max_capacitance = {{"QN", 92.16 * fF}};
  const auto cell = cell::to_liberty(s, ch, 0.3);
  std::map<std::string, std::vector<std::string>> on;
  for (auto& p : cell.pins)
    for (auto& g : p.timing) on[p.name].push_back(g.timing_type);
  EXPECT_EQ(on["D"], (std::vector<std::string>{"setup_falling", "hold_falling"}));
  EXPECT_EQ(on["CLK"], (std::vector<std::string>{"min_pulse_width"}));
  EXPECT_EQ(on["QN"], (std::vector<std::string>{"falling_edge"}));
  for (auto& p : cell.pins) {
    if (p.name == "QN") EXPECT_DOUBLE_EQ(p.max_capacitance, 92.16 * fF);
    if (p.name == "D") EXPECT_DOUBLE_EQ(p.capacitance, 0.56 * fF);
  }
  ch.groups.push_back({"SE", group(s.arcs.at(0), "setup_falling")});
  EXPECT_THROW(cell::to_liberty(s, ch, 0.3), std::logic_error);
}

// Each kind reads its own index from the shipped tables of its own cell: the x3 flop's loads,
// the falling-edge flop's setup_falling/hold_falling and min_pulse_width indices.
TEST(Kinds, IndicesFromTheShippedLibrary) {
  const auto sh = seq().shipped();
  const auto& x3 = cell::spec("DFFHQNx3_ASAP7_75t_R");
  const auto g = cell::delay_grid(sh, x3.arcs.at(0));
  ASSERT_EQ(g.loads.size(), 7u);
  EXPECT_NEAR(g.loads.front(), 1.44 * fF, 1e-6 * fF);
  EXPECT_NEAR(g.loads.back(), 92.16 * fF, 1e-6 * fF);
  const auto& fl = cell::spec(kFall);
  const auto ck = cell::builder(Kind::ClockEdge).index(sh, first_of(fl, Kind::ClockEdge));
  EXPECT_EQ(ck.index_1.size(), 7u);
  const auto shx = cell::builder(Kind::SetupHold).index(sh, first_of(fl, Kind::SetupHold));
  EXPECT_EQ(shx.index_1.size(), 7u);
  EXPECT_EQ(shx.index_2.size(), 7u);
  EXPECT_NEAR(shx.load, ck.index_2.front(), 1e-9 * fF);  // the smallest load of its own clock edge
  const auto mpw = cell::builder(Kind::MinPulseWidth).index(sh, first_of(fl, Kind::MinPulseWidth));
  EXPECT_EQ(mpw.index_1.size(), 7u);
  EXPECT_TRUE(mpw.index_2.empty());
  EXPECT_NEAR(mpw.index_1.front(), 5 * ps, 1e-6 * ps);
  // A kind reading a table the cell lacks fails naming cell, arc, corner and the file.
  auto wrong = first_of(fl, Kind::SetupHold);
  wrong.timing_type = "setup_falling";
  wrong.data = "CLK";  // no setup_falling on CLK
  try {
    cell::builder(Kind::SetupHold).index(sh, wrong);
    FAIL() << "an absent shipped table gave an index";
  } catch (const std::runtime_error& e) {
    const std::string m = e.what();
    for (const char* want : {"cell DFFLQNx2_ASAP7_75t_R", "arc CLK vs CLK", "corner TT", sh.path.c_str()})
      EXPECT_NE(m.find(want), std::string::npos) << want << " missing from: " << m;
  }
}

TEST(Kinds, TieSourcesAndTheirRefusals) {
  kit::Kit k(kit::default_root());
  spice::Cache cache("");
  cell::Context ctx{k, cache, ::testing::TempDir() + "/mural-kinds-ties", tt(), "fresh"};
  auto a = cell::spec(kRise).arcs.at(0);
  EXPECT_EQ(cell::tie_sources(ctx, a), "");
  a.ties = {{"SE", 0}, {"RESETN", 1}};
  EXPECT_EQ(cell::tie_sources(ctx, a), "VRESETN RESETN 0 DC 0.7\nVSE SE 0 DC 0\n");
  a.ties = {{"D", 1}};  // the data pin is toggled, never tied
  EXPECT_THROW(cell::tie_sources(ctx, a), std::logic_error);
  a.ties = {{"SE", 2}};
  EXPECT_THROW(cell::tie_sources(ctx, a), std::logic_error);
}

// The falling-edge flop on the real kit: the state set-up leaves the clock high (idle), every
// tie is driven in the held circuit, and the falling edge captures both data levels.
TEST(Kinds, FallingEdgeFlopCapturesOnTheFallingEdge) {
  kit::Kit k(kit::default_root());
  spice::Session::instance().load_osdi(k.osdi());
  spice::Cache cache("");
  cell::Context ctx{k, cache, ::testing::TempDir() + "/mural-kinds-fall", tt(), "fresh"};
  const auto& s = cell::spec(kFall);
  const auto& arc = first_of(s, Kind::ClockEdge);
  const auto net = k.cell(s.name);
  // Stored 0 (QN high), D = 1: the falling edge captures 1, QN falls.
  auto tied = arc;
  tied.ties = {{"SE", 0}};  // a pin the cell lacks: driven, unconnected, and in the held circuit
  const auto ff = cell::ff_circuit(ctx, tied, net, 0, ctx.corner.vdd, "test");
  EXPECT_EQ(ff.out, Edge::Fall);
  EXPECT_NE(ff.circuit.find("VCLK CLK 0 PULSE(0.7 0 "), std::string::npos) << ff.circuit;  // idles high
  // The set-up run ended with the clock high: its settled voltage is the held state's.
  EXPECT_NE(ff.circuit.find(".ic v(clk)=0.7\n"), std::string::npos);
  EXPECT_NE(ff.circuit.find("VSE SE 0 DC 0\nXDUT"), std::string::npos);
  EXPECT_NE(ff.circuit.find("(falling_edge)"), std::string::npos);
  const auto m = cell::simulate_all(ctx, arc, net, {{20 * ps, 1.44 * fF}}, false);
  ASSERT_EQ(m.size(), 1u);
  // The kit: CLK->QN 61 / 58 ps (rise / fall) at 20 ps, 1.44 fF; ours within a factor.
  for (int e = 0; e < 2; ++e) {
    EXPECT_GT(m[0].delay[e], 30 * ps) << e;
    EXPECT_LT(m[0].delay[e], 120 * ps) << e;
    EXPECT_GT(m[0].transition[e], 5 * ps) << e;
    EXPECT_LT(m[0].transition[e], 60 * ps) << e;
  }
  // The same flop clocked as if on the rising edge does not capture: it fails loudly.
  auto rising = arc;
  rising.active = Edge::Rise;
  rising.timing_type = "rising_edge";
  EXPECT_THROW(cell::simulate_all(ctx, rising, net, {{20 * ps, 1.44 * fF}}, false), spice::SimError);
}

// Setup against the falling edge at one point, and both pulses of the falling-edge flop.
TEST(Kinds, FallingEdgeSetupAndPulseWidthAtOnePoint) {
  kit::Kit k(kit::default_root());
  spice::Session::instance().load_osdi(k.osdi());
  spice::Cache cache("");
  cell::Context ctx{k, cache, ::testing::TempDir() + "/mural-kinds-fall-c", tt(), "fresh"};
  const auto& s = cell::spec(kFall);
  const auto net = k.cell(s.name);
  const auto& sh = first_of(s, Kind::SetupHold);
  const auto v = cell::simulate_constraint(ctx, sh, net, cell::ConstraintKind::Setup, Edge::Rise,
                                           {{20 * ps, 20 * ps}}, 1.44 * fF);
  ASSERT_EQ(v.size(), 1u);
  // The kit's setup_falling rise_constraint at 20 ps / 20 ps is tens of ps.
  EXPECT_GT(v[0].search.value, -20 * ps);
  EXPECT_LT(v[0].search.value, 80 * ps);
  EXPECT_GT(v[0].search.relaxed_delay, 30 * ps);
  EXPECT_LT(v[0].search.relaxed_delay, 120 * ps);
  const auto& mp = first_of(s, Kind::MinPulseWidth);
  for (cell::PulseKind pk : cell::kPulseKinds) {
    const auto w = cell::simulate_mpw(ctx, mp, net, pk, ctx.corner.vdd, {20 * ps}, 1.44 * fF);
    ASSERT_EQ(w.size(), 1u);
    // The kit: high 25.6 ps, low 44.5-46.7 ps at 20 ps.
    EXPECT_GE(w[0].search.value, w[0].w_clamp) << cell::name(pk);
    EXPECT_LT(w[0].search.value, 90 * ps) << cell::name(pk);
  }
}

// The positive latch (DHLx1) at one point: setup against the closing (falling) edge by D->Q
// pushout, hold by the output's disturbance, both near the kit's (setup_falling rise 0.84 ps,
// hold_falling rise 6.1 ps at 5 ps / 5 ps); the latch circuit is held open. A search without
// its bracket, and the latch clocked as a negative one, fail loudly naming cell, arc, corner
// and the kept deck.
TEST(Kinds, LatchSetupAndHoldAgainstTheClosingEdge) {
  kit::Kit k(kit::default_root());
  spice::Session::instance().load_osdi(k.osdi());
  spice::Cache cache("");
  const std::string fail = ::testing::TempDir() + "/mural-kinds-latch";
  cell::Context ctx{k, cache, fail, tt(), "fresh"};
  const auto& s = cell::spec("DHLx1_ASAP7_75t_R");
  const auto net = k.cell(s.name);
  const auto& lsh = first_of(s, Kind::LatchSetupHold);
  const cell::ConstraintPoint p{5 * ps, 5 * ps};
  const double load = 0.72 * fF;
  const auto ff = cell::latch_circuit(ctx, lsh, net, Edge::Rise);
  EXPECT_NE(ff.circuit.find(".ic v(clk)=0.7\n"), std::string::npos);  // held open
  EXPECT_EQ(ff.out, Edge::Rise);                                        // Q = D = 0, moves to 1
  const auto su = cell::simulate_latch_constraint(ctx, lsh, net, cell::ConstraintKind::Setup, Edge::Rise, {p}, load);
  const auto ho = cell::simulate_latch_constraint(ctx, lsh, net, cell::ConstraintKind::Hold, Edge::Rise, {p}, load);
  ASSERT_EQ(su.size(), 1u);
  ASSERT_EQ(ho.size(), 1u);
  EXPECT_GT(su[0].search.value, -10 * ps);
  EXPECT_LT(su[0].search.value, 15 * ps);
  EXPECT_GT(su[0].search.relaxed_delay, 10 * ps);  // transparent D->Q
  EXPECT_LT(su[0].search.relaxed_delay, 60 * ps);
  EXPECT_GT(ho[0].search.value, -5 * ps);
  EXPECT_LT(ho[0].search.value, 20 * ps);
  EXPECT_DOUBLE_EQ(ho[0].search.target, cell::kHoldBand * ctx.corner.vdd);
  EXPECT_LT(ho[0].search.relaxed_delay, ho[0].search.target);  // relaxed disturbance inside the band
  // Setup plus hold is a window of positive width (the capture boundary lies inside it).
  EXPECT_GT(su[0].search.value + ho[0].search.value, 0);
  // No bracket within 2 simulations: an error naming cell, arc, corner and the deck.
  auto spec = cell::latch_spec(ctx, lsh, cell::ConstraintKind::Setup, Edge::Rise, p);
  spec.max_bracket = 2;
  spec.start = spec.relaxed / 2;  // still passes: no failing offset within 2 probes
  try {
    cell::search_capture(ctx, spec, cell::latch_tag(ctx, lsh, cell::ConstraintKind::Setup, Edge::Rise, p),
                         [&](double x, double w, spice::Job* last) {
                           return cell::probe_latch(ctx, lsh, ff, cell::ConstraintKind::Setup, Edge::Rise, p, load, x, w,
                                                    0, last);
                         });
    ADD_FAILURE() << "no error";
  } catch (const spice::SimError& e) {
    const std::string m = e.what();
    for (const char* w : {"cell DHLx1_ASAP7_75t_R", "arc D vs CLK (setup_falling)", "corner TT", "[deck "})
      EXPECT_NE(m.find(w), std::string::npos) << w << " not in: " << m;
  }
  // The positive latch characterised as if negative (its opening edge taken as CLK falling):
  // its CLK->Q state cannot be set up to switch; it fails loudly.
  auto neg = first_of(s, Kind::ClockEdge);
  neg.active = Edge::Fall;
  neg.timing_type = "falling_edge";
  EXPECT_THROW(cell::simulate_all(ctx, neg, net, {{20 * ps, 1.44 * fF}}, false), spice::SimError);
}

// The scan flop's SE and SI: no delay arc toggles them, so their setup/hold arcs measure their
// pin charge (ArcSpec::charge), on their first sensitising state; D's comes with CLK->QN.
TEST(Kinds, ScanPinsNoDelayArcTogglesHaveTheirCharge) {
  const auto& s = cell::spec("SDFHx2_ASAP7_75t_R");
  for (auto& c : s.constraints)
    if (c.kind == Kind::SetupHold) EXPECT_EQ(c.charge, c.data != "D") << c.data;
  kit::Kit k(kit::default_root());
  spice::Session::instance().load_osdi(k.osdi());
  spice::Cache cache("");
  cell::Context ctx{k, cache, ::testing::TempDir() + "/mural-kinds-scan", tt(), "fresh"};
  const auto net = k.cell(s.name);
  for (auto& c : s.constraints) {
    if (!c.charge) continue;
    const auto q = cell::data_pin_charge(ctx, c, net, {20 * ps});
    // The kit: SE 0.65..0.9 fF, SI 0.45..0.6 fF; ours within a factor.
    for (int e = 0; e < 2; ++e) {
      EXPECT_GT(q[e], 0.2 * fF) << c.data << e;
      EXPECT_LT(q[e], 2.0 * fF) << c.data << e;
    }
  }
}
