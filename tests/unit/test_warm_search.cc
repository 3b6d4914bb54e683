// Issue 21: the warm start of a constraint search (the bracket around a neighbour's value, held
// or widened), the plan of a table (neighbours, guesses, a point without one), the relaxed
// reference shared across a row, and the secant step of the refinement. Analytic flops: no
// ngspice. Each with a case just inside and one just past the tolerance it is about.
#include <gtest/gtest.h>

#include <cmath>

#include "cell/constraint.hh"
#include "cell/library.hh"
#include "measure/constraint_search.hh"

using namespace mural;
using measure::Probe;
using measure::Sample;
using measure::SearchError;
using measure::SearchSpec;

namespace {
constexpr double ps = 1e-12, tol = 0.1 * ps;

SearchSpec spec() {
  SearchSpec s;
  s.relaxed = 300 * ps;
  s.pushout = 0.10;
  s.start = 0;
  s.step = 16 * ps;
  s.lowest = -300 * ps;
  s.tol = tol;
  s.max_bracket = 12;
  s.max_refine = 16;
  return s;
}

// A metastable flop with its pushout root at `root`: delay d0 + k ln(1 + c / (x - xm)), no
// capture at or below xm = root - gap; k makes the delay exactly 1.1 x d0 at the root (the
// relaxed offset's delay is d0 within 0.05 %).
struct Meta {
  double root, d0 = 80 * ps, c = 9 * ps, gap = 2.3 * ps;
  int calls = 0;
  std::vector<double> xs;
  double k() const { return 0.1 * d0 / std::log1p(c / gap); }
  double delay(double x) const { return d0 + k() * std::log1p(c / (x - (root - gap))); }
  Probe operator()(double x) {
    ++calls;
    xs.push_back(x);
    return x > root - gap ? Probe{true, delay(x)} : Probe{false, 0};
  }
  // The exact root of delay = 1.1 x reference.
  double exact(double reference) const {
    return root - gap + c / std::expm1((1.1 * reference - d0) / k());
  }
};

// A flop with a hard step at `edge` and a constant delay (g carries no slope: no secant).
struct Step {
  double edge;
  int calls = 0;
  std::vector<double> xs;
  Probe operator()(double x) {
    ++calls;
    xs.push_back(x);
    return x >= edge ? Probe{true, 40 * ps} : Probe{false, 0};
  }
};

SearchSpec warm(double guess, double reference) {
  SearchSpec s = spec();
  s.guess = guess;
  s.warm = cell::kWarm * tol;
  s.reference = reference;
  return s;
}
}  // namespace

// ---- the warm bracket ------------------------------------------------------------------

// The root inside [guess - w, guess + w] (w = kWarm tol): the centre and one end bracket it,
// both probes inside the warm bracket, then the refinement; the relaxed offset is never
// simulated (shared reference). Just inside the lower end, and just inside the upper end.
TEST(WarmSearch, WarmBracketThatHolds) {
  const double w = cell::kWarm * tol;
  for (double off : {-0.99 * w, -0.5 * w, 0.3 * w, 0.99 * w}) {
    Meta f{5 * ps + off};
    const double ref = f.d0;  // the root is then exactly 5 ps + off
    const auto r = measure::search_constraint(warm(5 * ps, ref), std::ref(f));
    EXPECT_TRUE(r.warm && r.held && r.shared) << off;
    ASSERT_GE(f.xs.size(), 2u);
    EXPECT_DOUBLE_EQ(f.xs[0], 5 * ps) << off;                  // the centre first
    EXPECT_NEAR(std::fabs(f.xs[1] - 5 * ps), w, 1e-18) << off;  // then an end
    for (double x : f.xs) EXPECT_NE(x, 300 * ps) << off;       // no relaxed probe
    EXPECT_EQ(r.bracket_sims, 2) << off;
    const double root = f.exact(ref);
    EXPECT_GE(r.value, root) << off;  // the passing end
    EXPECT_LE(r.value - root, tol) << off;
    EXPECT_LE(r.value - r.fail, tol + 1e-18) << off;
    EXPECT_EQ(r.sims(), f.calls);
  }
}

// The root just past either end of the warm bracket: it does not hold, widens by doubling
// (steps 2w, 4w, ... beyond the end) and still ends within tol, the passing end returned.
// Without a slope (a hard step) the widening is the doubling alone.
TEST(WarmSearch, WarmBracketThatDoesNotHoldWidensByDoubling) {
  const double w = cell::kWarm * tol;
  for (double off : {-1.01 * w, 1.01 * w, -40 * w, 40 * w}) {
    Meta f{5 * ps + off};
    const double ref = f.d0;
    const auto r = measure::search_constraint(warm(5 * ps, ref), std::ref(f));
    EXPECT_TRUE(r.warm) << off;
    EXPECT_FALSE(r.held) << off;
    const double root = f.exact(ref);
    EXPECT_GE(r.value, root) << off;
    EXPECT_LE(r.value - root, tol) << off;
  }
  // A hard step 2.5 ps below the guess: centre, centre - w, then - 3w, - 7w, - 15w, ...
  Step f{5 * ps - 2.5 * ps};
  const auto r = measure::search_constraint(warm(5 * ps, 40 * ps), std::ref(f));
  EXPECT_FALSE(r.held);
  ASSERT_GE(f.xs.size(), 6u);
  const double expect[] = {0, -1, -3, -7, -15, -31};
  for (int i = 0; i < 6; ++i) EXPECT_NEAR(f.xs[i], 5 * ps + expect[i] * w, 1e-18) << i;
  EXPECT_GE(r.value, 2.5 * ps);
  EXPECT_LE(r.value - 2.5 * ps, tol);
  // Upward: a step 2.5 ps above the guess.
  Step u{5 * ps + 2.5 * ps};
  const auto q = measure::search_constraint(warm(5 * ps, 40 * ps), std::ref(u));
  const double up[] = {0, 1, 3, 7, 15, 31};
  for (int i = 0; i < 6; ++i) EXPECT_NEAR(u.xs[i], 5 * ps + up[i] * w, 1e-18) << i;
  EXPECT_GE(q.value, 7.5 * ps);
  EXPECT_LE(q.value - 7.5 * ps, tol);
}

// A neighbour's slope places the second probe where the centre's g puts the root (further than
// the warm bracket's end when the root lies beyond it): fewer simulations than doubling.
TEST(WarmSearch, NeighbourSlopeJumpsPastTheWarmBracket) {
  Meta f{5 * ps - 1.5 * ps};
  const double ref = f.d0;
  Meta g{5 * ps - 1.5 * ps};
  auto s = warm(5 * ps, ref);
  // The slope at the neighbour's root (the same flop shape): dg/dx there.
  const double h = 0.01 * ps;
  s.slope = (g.delay(g.root + h) - g.delay(g.root - h)) / (2 * h);
  const auto r = measure::search_constraint(s, std::ref(f));
  Meta d{5 * ps - 1.5 * ps};
  const auto plain = measure::search_constraint(warm(5 * ps, ref), std::ref(d));
  EXPECT_LT(r.sims(), plain.sims()) << r.sims() << " against " << plain.sims();
  const double root = f.exact(ref);
  EXPECT_GE(r.value, root);
  EXPECT_LE(r.value - root, tol);
  EXPECT_TRUE(std::isfinite(r.slope));
  EXPECT_LT(r.slope, 0);
}

// A warm search with a floor: a guess at the floor probes the floor first (a pass ends it,
// clamped); a guess above it, whose widening reaches the floor, ends there too.
TEST(WarmSearch, WarmWithAFloor) {
  SearchSpec s = warm(40 * ps, 40 * ps);
  s.floor = 40 * ps;
  s.start = s.lowest = 40 * ps;
  Step below{30 * ps};
  auto r = measure::search_constraint(s, std::ref(below));
  EXPECT_TRUE(r.clamped);
  EXPECT_EQ(r.sims(), 1);
  EXPECT_DOUBLE_EQ(r.value, 40 * ps);
  s.guess = 42 * ps;
  Step b2{30 * ps};
  r = measure::search_constraint(s, std::ref(b2));
  EXPECT_TRUE(r.clamped);
  EXPECT_DOUBLE_EQ(r.value, 40 * ps);
  for (double x : b2.xs) EXPECT_GE(x, 40 * ps);
  // A neighbour's slope that puts the root below the floor: the second probe lands on the floor
  // and passes: the floor, clamped (no widening below it).
  Meta m{30 * ps};
  s.guess = 40.5 * ps;
  s.slope = -2.0 / ps * ps;  // dg/dx: 2 ps of delay per ps of width
  s.reference = m.d0;
  r = measure::search_constraint(s, std::ref(m));
  EXPECT_TRUE(r.clamped);
  EXPECT_DOUBLE_EQ(r.value, 40 * ps);
  s.slope = NAN;
  // Just past the floor: the step 0.05 ps above it is found, not clamped.
  Step above{40.05 * ps};
  s.guess = 40 * ps;
  r = measure::search_constraint(s, std::ref(above));
  EXPECT_FALSE(r.clamped);
  EXPECT_GE(r.value, 40.05 * ps);
  EXPECT_LE(r.value - 40.05 * ps, tol);
}

// ---- the plan: neighbours, guesses, a point without a neighbour ---------------------------

TEST(WarmSearch, PlanRowsByClockSlewNeighboursAlongDataSlewThenClockSlew) {
  std::vector<cell::ConstraintPoint> pts;
  const std::vector<double> d{5 * ps, 10 * ps, 20 * ps, 40 * ps}, c{5 * ps, 20 * ps, 80 * ps};
  for (double x : d)
    for (double y : c) pts.push_back({x, y});  // data slew outer, as the kinds build them
  const auto plan = cell::search_plan(pts, true);
  ASSERT_EQ(plan.size(), pts.size());
  auto at = [&](size_t i, size_t j) { return static_cast<int>(i * c.size() + j); };
  // Row by row (clock slew), data slew ascending.
  for (size_t j = 0; j < c.size(); ++j)
    for (size_t i = 0; i < d.size(); ++i) EXPECT_EQ(static_cast<int>(plan[j * d.size() + i].point), at(i, j));
  // The first point has no neighbour: a cold search.
  EXPECT_EQ(plan[0].neighbour, -1);
  EXPECT_TRUE(plan[0].rules.empty());
  // First row: along the data slew; (1,0) the neighbour alone, (2,0) linear in the slew,
  // (3,0) quadratic in the index.
  EXPECT_EQ(plan[1].neighbour, at(0, 0));
  ASSERT_EQ(plan[1].rules.size(), 1u);
  ASSERT_EQ(plan[1].rules[0].first.size(), 1u);
  EXPECT_EQ(plan[2].neighbour, at(1, 0));
  const auto& lin = plan[2].rules.at(0).first;
  ASSERT_EQ(lin.size(), 2u);
  EXPECT_DOUBLE_EQ(lin[0].second, 3.0);  // 1 + (20 - 10) / (10 - 5)
  EXPECT_DOUBLE_EQ(lin[1].second, -2.0);
  ASSERT_EQ(plan[3].rules.at(0).first.size(), 3u);
  // A row's first point: along the clock slew, the same data slew in the previous row.
  EXPECT_EQ(plan[4].neighbour, at(0, 0));
  // Inside: v(i-1, j) + v(i, j-1) - v(i-1, j-1) first; second differences where the grid has them.
  const auto& in = plan[5];  // (1, 1)
  EXPECT_EQ(in.point, static_cast<size_t>(at(1, 1)));
  EXPECT_EQ(in.neighbour, at(0, 1));
  ASSERT_EQ(in.rules.size(), 1u);
  double sum = 0;
  for (auto& [k, wt] : in.rules[0].first) sum += wt;
  EXPECT_DOUBLE_EQ(sum, 1.0);  // a constant table is predicted exactly
  const auto& deep = plan[2 * d.size() + 3];  // (3, 2): all three rules, each judged at (2, 2)
  EXPECT_EQ(deep.point, static_cast<size_t>(at(3, 2)));
  ASSERT_EQ(deep.rules.size(), 3u);
  for (const auto& r : deep.rules) EXPECT_FALSE(r.second.empty());
  // The rule that guessed the neighbour best is taken: on v = i^2 (1 + j) the second
  // differences across the rows guess exactly, the first rule misses by more than 1.
  std::vector<double> vals(pts.size());
  for (size_t i = 0; i < d.size(); ++i)
    for (size_t j = 0; j < c.size(); ++j) vals[at(i, j)] = double(i * i) * (1 + j);
  EXPECT_NEAR(cell::plan_guess(deep, vals), vals[at(3, 2)], 1e-12);
  double p2 = 0;
  for (auto& [k, wt] : deep.rules[0].first) p2 += wt * vals[k];
  EXPECT_GT(std::fabs(p2 - vals[at(3, 2)]), 1.0);
  // Every guess draws only on points searched before it.
  std::vector<bool> done(pts.size(), false);
  for (const auto& st : plan) {
    for (const auto& r : st.rules)
      for (const auto* t : {&r.first, &r.second})
        for (auto& [k, wt] : *t) EXPECT_TRUE(done[k]) << st.point;
    done[st.point] = true;
  }
  // Not a full grid (a seeded sample), or warm starts off: every point cold, in order.
  auto sample = pts;
  sample.pop_back();
  for (const auto& p : {cell::search_plan(sample, true), cell::search_plan(pts, false)})
    for (size_t k = 0; k < p.size(); ++k) {
      EXPECT_EQ(p[k].point, k);
      EXPECT_EQ(p[k].neighbour, -1);
    }
}

// A table whose values are smooth in both slews: the plan's guesses land within the warm
// bracket inside the table; the first point (no neighbour) is a cold search; a seed (the other
// state's values) warm-starts it.
TEST(WarmSearch, TableSearchedWarmAndThePointWithoutANeighbourCold) {
  std::vector<cell::ConstraintPoint> pts;
  const std::vector<double> d{5 * ps, 10 * ps, 20 * ps, 40 * ps, 80 * ps}, c{5 * ps, 10 * ps, 20 * ps, 40 * ps};
  for (double x : d)
    for (double y : c) pts.push_back({x, y});
  auto root_of = [](const cell::ConstraintPoint& p) { return 0.3 * p.constrained - 0.2 * p.related + 1.234 * ps; };
  auto run_all = [&](const std::vector<measure::SearchResult>* seed, int& cold, int& sims) {
    cold = sims = 0;
    return cell::search_table(
        pts, true, [](const cell::ConstraintPoint&) { return spec(); },
        [](const cell::ConstraintPoint& p) { return std::to_string(p.related / ps); },
        [&](const SearchSpec& s, const cell::ConstraintPoint& p) {
          Meta f{root_of(p)};
          const auto r = measure::search_constraint(s, std::ref(f));
          cold += !r.warm;
          sims += r.sims();
          return r;
        },
        seed);
  };
  int cold = 0, sims = 0;
  const auto res = run_all(nullptr, cold, sims);
  EXPECT_EQ(cold, 1);  // the first point only
  int held = 0;
  for (size_t k = 0; k < pts.size(); ++k) {
    Meta f{root_of(pts[k])};
    const double root = f.exact(res[k].relaxed_delay);
    EXPECT_GE(res[k].value, root - 1e-18) << k;
    EXPECT_LE(res[k].value - root, tol + 1e-18) << k;
    held += res[k].held;
  }
  EXPECT_GE(held, 10) << held << " held, " << sims << " simulations";  // a linear table: exact guesses inside
  EXPECT_LE(static_cast<double>(sims) / pts.size(), 4.0);
  // Seeded: no cold search at all.
  int cold2 = 0, sims2 = 0;
  run_all(&res, cold2, sims2);
  EXPECT_EQ(cold2, 0);
  EXPECT_LT(sims2, sims);
}

// ---- the shared reference -------------------------------------------------------------

// One relaxed probe per row: the first point of each row simulates it, the others take its
// delay (SearchSpec::reference) and never probe the relaxed offset.
TEST(WarmSearch, RelaxedReferenceSharedAcrossARow) {
  std::vector<cell::ConstraintPoint> pts;
  for (double x : {5 * ps, 10 * ps, 20 * ps})
    for (double y : {5 * ps, 40 * ps}) pts.push_back({x, y});
  int relaxed_probes = 0;
  std::vector<double> refs;
  const auto res = cell::search_table(
      pts, true, [](const cell::ConstraintPoint&) { return spec(); },
      [](const cell::ConstraintPoint& p) { return std::to_string(p.related / ps); },
      [&](const SearchSpec& s, const cell::ConstraintPoint& p) {
        Meta f{2 * ps + p.constrained * 0.1};
        f.d0 = 60 * ps + p.related;  // the reference depends on the clock slew only
        const auto r = measure::search_constraint(s, std::ref(f));
        for (double x : f.xs) relaxed_probes += x == s.relaxed;
        refs.push_back(std::isnan(s.reference) ? -1 : s.reference);
        return r;
      });
  EXPECT_EQ(relaxed_probes, 2);  // two rows
  int shared = 0;
  for (const auto& r : res) shared += r.shared;
  EXPECT_EQ(shared, 4);
  // Each shared reference is the relaxed delay its row's first search measured.
  for (size_t k = 0; k < pts.size(); ++k) {
    Meta f{0};
    f.d0 = 60 * ps + pts[k].related;
    EXPECT_NEAR(res[k].relaxed_delay, f.d0, 0.005 * f.d0) << k;
  }
  // Warm starts off: every point its own relaxed probe.
  relaxed_probes = 0;
  cell::search_table(
      pts, false, [](const cell::ConstraintPoint&) { return spec(); },
      [](const cell::ConstraintPoint& p) { return std::to_string(p.related / ps); },
      [&](const SearchSpec& s, const cell::ConstraintPoint& p) {
        Meta f{2 * ps};
        const auto r = measure::search_constraint(s, std::ref(f));
        for (double x : f.xs) relaxed_probes += x == s.relaxed;
        return r;
      });
  EXPECT_EQ(relaxed_probes, static_cast<int>(pts.size()));
}

// The shared reference sets the target: a reference within the numerics bound of the point's
// own (max(0.1 ps, 0.2 %)) moves the value by less than the search's tolerance on this flop
// (just inside); a reference 2 % off moves it by more (just past is caught by the bound).
TEST(WarmSearch, SharedReferenceWithinTheNumericsBound) {
  Meta f{5 * ps};
  const double own = f.d0;
  auto value = [&](double ref) {
    Meta g{5 * ps};
    auto s = warm(5 * ps, ref);
    return measure::search_constraint(s, std::ref(g)).value;
  };
  const double v0 = value(own);
  const double inside = own + std::max(0.1 * ps, 0.002 * own) * 0.99;
  EXPECT_TRUE(cell::within_numerics(own, inside));
  EXPECT_LE(std::fabs(value(inside) - v0), 2 * tol);
  const double past = own * 1.02;
  EXPECT_FALSE(cell::within_numerics(own, past));
  EXPECT_GT(std::fabs(value(past) - v0), 2 * tol);
}

// A shared reference whose row passed, at a point whose relaxed offset fails: the widening
// reaches the relaxed offset, simulates it, and the search fails loudly (no bracket).
TEST(WarmSearch, SharedReferenceRelaxedFailingThrows) {
  Step never{1.0};  // never captures
  auto s = warm(5 * ps, 40 * ps);
  s.relaxed = 20 * ps;  // reached by the widening within the cap
  try {
    measure::search_constraint(s, std::ref(never));
    FAIL() << "a point that never captures was given a value";
  } catch (const SearchError& e) {
    EXPECT_NE(std::string(e.what()).find("relaxed offset"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("no bracket"), std::string::npos) << e.what();
  }
  EXPECT_EQ(never.xs.back(), 20 * ps);  // the last probe was the relaxed offset
}

// ---- the secant step --------------------------------------------------------------------

// On a smooth g the step is the regula falsi root, strictly inside the bracket, kept 0.95 tol
// from its ends; the middle when no secant applies or the bracket is narrower than 1.9 tol.
TEST(WarmSearch, SecantStepInsideTheBracket) {
  // g = 2 (r - x) / ps, root at r: regula falsi through the ends finds it exactly.
  auto g = [](double x, double r) { return 2 * (r - x) / ps; };
  const double lo = -1 * ps, hi = 1 * ps;
  for (double r : {-0.5 * ps, 0.0, 0.37 * ps}) {
    const double x = measure::secant_step({lo, g(lo, r)}, {hi, g(hi, r)}, {}, false, tol);
    EXPECT_NEAR(x, r, 1e-18) << r;
  }
  // A root next to an end: clamped 0.95 tol inside it.
  const double r = 0.99 * ps;
  EXPECT_NEAR(measure::secant_step({lo, g(lo, r)}, {hi, g(hi, r)}, {}, false, tol), hi - 0.95 * tol, 1e-18);
  // A failing end that did not capture (g = +inf) and one passing sample: the middle.
  const double inf = std::numeric_limits<double>::infinity();
  EXPECT_DOUBLE_EQ(measure::secant_step({lo, inf}, {hi, -1}, {{hi, -1}}, false, tol), 0.0);
  // Two passing samples: their secant, never past the middle toward the failing end.
  const std::vector<Sample> pass{{0.2 * ps, -0.2}, {0.6 * ps, -1.0}};
  EXPECT_NEAR(measure::secant_step({lo, inf}, {0.2 * ps, -0.2}, pass, false, tol), 0.1 * ps, 1e-18);
  // Stalled: the middle.
  EXPECT_DOUBLE_EQ(measure::secant_step({lo, g(lo, r)}, {hi, g(hi, r)}, {}, true, tol), 0.0);
  // Narrower than 1.9 tol: the middle.
  EXPECT_DOUBLE_EQ(measure::secant_step({0, 1}, {0.18 * ps, -1}, {}, false, tol), 0.09 * ps);
}

// The refinement converges on a smooth g, every probe inside the bracket it had, and returns
// the passing end. A warm bracket just inside the tolerance wide needs no refinement; one just
// past it needs exactly one probe.
TEST(WarmSearch, SecantRefinementConvergesAndReturnsThePassingEnd) {
  for (double root : {-3.3 * ps, 0.01 * ps, 7.77 * ps}) {
    Meta f{root};
    auto s = spec();
    const auto r = measure::search_constraint(s, std::ref(f));
    const double exact = f.exact(r.relaxed_delay);
    EXPECT_GE(r.value, exact) << root;
    EXPECT_LE(r.value - exact, tol) << root;
    EXPECT_TRUE(f.delay(r.value) <= r.target) << root;  // the passing end
    EXPECT_LE(r.refine_sims, 6) << root;
    // Every refinement probe inside the bracket of its time: between the largest failing and
    // the smallest passing offset probed before it.
    double lo = -1e9, hi = 1e9;
    for (size_t i = 0; i < f.xs.size(); ++i) {
      const double x = f.xs[i];
      if (static_cast<int>(i) >= r.bracket_sims) {
        EXPECT_GT(x, lo) << root << " probe " << i;
        EXPECT_LT(x, hi) << root << " probe " << i;
      }
      const bool pass = x > f.root - f.gap && f.delay(x) <= r.target;
      if (pass) hi = std::min(hi, x);
      else lo = std::max(lo, x);
    }
  }
  // Warm bracket width just inside tol: the centre and one end close it, no refinement.
  // (Step edge between c - w and c; w = kWarm tol, so the end is w away: width w <= tol when
  // kWarm <= 1, else one or more refinement probes.)
  const double w = cell::kWarm * tol;
  auto s = warm(5 * ps, 40 * ps);
  s.warm = 0.99 * tol;
  Step in{5 * ps - 0.5 * tol};
  auto r = measure::search_constraint(s, std::ref(in));
  EXPECT_EQ(r.refine_sims, 0);
  EXPECT_EQ(r.sims(), 2);
  EXPECT_DOUBLE_EQ(r.value, 5 * ps);
  // Just past: 1.01 tol wide, one bisection probe.
  s.warm = 1.01 * tol;
  Step past{5 * ps - 0.5 * tol};
  r = measure::search_constraint(s, std::ref(past));
  EXPECT_EQ(r.refine_sims, 1);
  EXPECT_GE(r.value, 5 * ps - 0.5 * tol);
  EXPECT_LE(r.value - r.fail, tol);
  (void)w;
}
