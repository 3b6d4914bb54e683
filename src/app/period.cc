// Figure c-period: the failing clock period of stage 1 (r1 -> r2) at transistor level, found
// by search, against OpenSTA's arrival + setup at r2/D (sta/lifetime.tcl's check_end lines),
// fresh and WC 10 years. Bound 10 % (verify::within_path).
//
// The whole pipeline (pipeline_circuit, as the c-path deck: the SDC's clock transition and
// wire loads, side inputs at their non-controlling levels) under a clock whose last cycle has
// period P (50 % duty):
//   t = 0      power-up (uic), d at its old level
//   e0         warm-up edge: r1 takes the old d; kWarm later every net of stage 1 has settled
//   e0+kWarm/2 clock falls; d then ramps to its new level (r1's master is open, long before e1)
//   e1         launch edge: r1 launches the new value, r2 takes the old one (settled since e0)
//   e1+P/2     clock falls
//   e2 = e1+P  capture edge: r2 must take the new value
// All rising ramps are alike, so e1 -> e2 is P between the clocks' 50 % points too.
// Criterion (the library's setup criterion, src/cell/constraint.hh, so that OpenSTA's arrival +
// setup and this period measure the same thing): r2 captures when its output reaches the new
// rail and is settled there (within 2 % of VDD) kFailWindow x target after the capture edge's
// 50 % point, with CLK(50 %) -> output(50 %) delay <= 1.1 x d0, d0 the delay at a relaxed
// period (data settled at r2/D >= kRelaxedGap before the capture edge's ramp; checked).
// The failing period is the smallest passing P (measure::search_constraint, x = P: bracket,
// then regula falsi / secant / bisection to 0.1 ps, at most 8 + 16 simulations).
//
// Both launch edges (d rising and d falling, which give the two data edges at r2/D) are
// searched; the report gives each, the worst (largest) and the one with OpenSTA's end edge.
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include "app/path.hh"
#include "deck/template.hh"
#include "measure/constraint_search.hh"
#include "spice/cache.hh"
#include "verify/gates.hh"

namespace fs = std::filesystem;

namespace mural::app {
namespace {

using measure::Edge;

constexpr double kT0 = 100e-12;             // warm-up edge after the power-up
constexpr double kWarm = 400e-12;           // warm-up edge to launch edge
constexpr double kDRamp = 25e-12;           // d's ramp (r1's data pin; not on the path)
constexpr double kRelaxedPeriod = 800e-12;  // the reference run's period
constexpr double kRelaxedGap = 300e-12;     // data settled at r2/D this long before e2's ramp (relaxed run)
constexpr double kRelaxedWindow = 500e-12;  // the relaxed run ends this long after e2's 50 % point
constexpr double kFailWindow = 2.0;         // a probe ends kFailWindow x target after e2's 50 % point
constexpr double kSettle = 0.02;            // of VDD: at a rail, settled
constexpr double kPushout = 0.10;
constexpr double kTol = 0.1e-12;
constexpr double kStep = 8e-12;
constexpr int kMaxBracket = 8, kMaxRefine = 16;

std::string num(double v) { return deck::num(v); }
std::string ps(double s) {
  std::ostringstream o;
  o.setf(std::ios::fixed);
  o.precision(3);
  o << s * 1e12;
  return o.str();
}

struct Timeline {
  double e0 = 0, e1 = 0, e2 = 0, td = 0, tstop = 0;
};

Timeline timeline(const PipelineCircuit& pc, double period, double window) {
  Timeline tl;
  tl.e0 = kT0;
  tl.e1 = tl.e0 + kWarm;
  tl.td = tl.e0 + 0.5 * kWarm + pc.fall_ramp;
  tl.e2 = tl.e1 + period;
  tl.tstop = tl.e2 + 0.5 * pc.rise_ramp + window;
  return tl;
}

// One simulated run at period P, measured.
struct Run {
  measure::Probe probe;
  Edge data_edge = Edge::Rise;  // the edge r2/D made after the launch
  double arrival = 0;           // r1/CLK (50 %) at e1 -> r2/D (50 %)
  double d_settled = 0;         // r2/D within kSettle of its new rail (s), -1 when not by tstop
  double clk50 = 0;             // e2's 50 % point
  bool cached = false;
  double cpu_s = 0;
};

std::string lower(std::string s) {
  for (char& ch : s) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
  return s;
}

struct Searcher {
  Env& env;
  const PipelineCircuit& pc;
  Edge d_edge;  // d (r1's data) edge
  std::string work;
  spice::Job last;
  int runs = 0, hits = 0;
  double cpu_s = 0;

  std::string tag(double period) const {
    return std::string("period ") + kPathStart + "->" + kPathEnd + " corner TT scenario " + pc.scenario + " d " +
           measure::name(d_edge) + " P " + ps(period) + " ps";
  }

  std::string deck(double period, double window) const {
    const Timeline tl = timeline(pc, period, window);
    const double vdd = pc.c.vdd;
    const std::string ck = clock_pwl({tl.e0, tl.e1, tl.e2}, {0.5 * kWarm, 0.5 * period, -1}, pc.rise_ramp,
                                     pc.fall_ramp, vdd);
    const double v0 = d_edge == Edge::Rise ? 0 : vdd, v1 = vdd - v0;
    std::ostringstream dp;
    dp << "0 " << v0 << ' ' << tl.td << ' ' << v0 << ' ' << tl.td + kDRamp << ' ' << v1;
    return pc.render(ck, dp.str(), tl.tstop,
                     std::string("failing period of ") + kPathStart + " -> " + kPathEnd + ", d " + measure::name(d_edge) +
                         ", period " + ps(period) + " ps",
                     {pc.clk, pc.d, pc.q_start, pc.end_net, pc.end_q});
  }

  [[noreturn]] void fail(const std::string& what) {
    throw std::runtime_error(spice::keep_failed(
        last, work + "/failed",
        "failing period of " + std::string(kPathStart) + " -> " + kPathEnd + ", scenario " + pc.scenario + ", d " +
            measure::name(d_edge) + ": " + what + " [deck " + spice::job_key(last, spice::Session::instance().identity()) +
            "]"));
  }

  // One transient at `period`; `target` (0 for the relaxed run) sets the window.
  Run run(double period, double target) {
    const double window = target > 0 ? kFailWindow * target : kRelaxedWindow;
    const Timeline tl = timeline(pc, period, window);
    last = spice::Job{deck(period, window), {}};
    auto& s = spice::Session::instance();
    const double cpu0 = s.run_cpu_s();
    bool hit = false;
    const auto r = spice::run_cached(last, tag(period), env.cache, work + "/failed", &hit);
    Run out;
    out.cached = hit;
    out.cpu_s = s.run_cpu_s() - cpu0;
    if (hit) ++hits;
    else ++runs;
    cpu_s += out.cpu_s;
    const auto& c = pc.c;
    const double vdd = c.vdd;
    try {
      const auto& t = r.at("time");
      const auto& vclk = r.at(lower("v(" + pc.clk + ")"));
      const auto& vq1 = r.at(lower("v(" + pc.q_start + ")"));
      const auto& vdn = r.at(lower("v(" + pc.end_net + ")"));
      const auto& vq2 = r.at(lower("v(" + pc.end_q + ")"));
      auto rail = [&](const std::vector<double>& v, double at, const std::string& what) {
        const double x = measure::at(t, v, at);
        if (x > (1 - kSettle) * vdd) return 1;
        if (x < kSettle * vdd) return 0;
        throw measure::MeasureError(what + " at " + num(x) + " V at t = " + num(at) + " s, not at a rail");
      };
      // r1 holds the old value before the launch edge, and launches the new one.
      const int q1_old = rail(vq1, tl.e1, "r1's output (net " + pc.q_start + ") before the launch edge");
      const double clk1 = measure::cross(t, vclk, c.in_th[0] * vdd, Edge::Rise, tl.e1);
      const Edge q1_edge = q1_old ? Edge::Fall : Edge::Rise;
      const double tq1 = measure::cross(t, vq1, c.out_th[q1_old ? 1 : 0] * vdd, q1_edge, tl.e1);
      if (tq1 > tl.e2) throw measure::MeasureError("r1 did not launch before the capture edge");
      // r2/D: at its old rail at the launch edge, then the new data.
      const int dn_old = rail(vdn, tl.e1, std::string(kPathEnd) + " (net " + pc.end_net + ") at the launch edge");
      out.data_edge = dn_old ? Edge::Fall : Edge::Rise;
      const double tdn = measure::cross(t, vdn, c.in_th[dn_old ? 1 : 0] * vdd, out.data_edge, tl.e1);
      out.arrival = tdn - clk1;
      out.d_settled = -1;
      for (size_t i = t.size(); i-- > 0 && t[i] > tdn;) {
        const bool at_new = dn_old ? vdn[i] < kSettle * vdd : vdn[i] > (1 - kSettle) * vdd;
        if (!at_new) break;
        out.d_settled = t[i];
      }
      // r2: at its old rail at the capture edge's ramp, then (pass) at the new rail.
      const int q2_old = rail(vq2, tl.e2, "r2's output (net " + pc.end_q + ") before the capture edge");
      out.clk50 = measure::cross(t, vclk, c.in_th[0] * vdd, Edge::Rise, tl.e2);
      const Edge q2_edge = q2_old ? Edge::Fall : Edge::Rise;
      const double end = measure::at(t, vq2, tl.tstop);
      const bool settled = q2_old ? end < kSettle * vdd : end > (1 - kSettle) * vdd;
      if (settled) {
        out.probe.captured = true;
        out.probe.delay = measure::cross(t, vq2, c.out_th[q2_old ? 1 : 0] * vdd, q2_edge, tl.e2) - out.clk50;
      }
    } catch (const measure::MeasureError& e) {
      fail(std::string("P ") + ps(period) + " ps: " + e.what());
    }
    return out;
  }
};

struct PeriodResult {
  Edge d_edge = Edge::Rise, data_edge = Edge::Rise;
  double arrival = 0, d0 = 0, period = 0, fail = 0;
  measure::SearchResult search;
  int runs = 0, hits = 0;
  double cpu_s = 0, cpu_one = 0;  // the search's CPU, and that of its relaxed transient
};

PeriodResult search_period(Env& env, const PipelineCircuit& pc, Edge d_edge, const std::string& work) {
  Searcher s{env, pc, d_edge, work, {}, 0, 0, 0};
  // The relaxed run: the reference delay, the data edge at r2/D and the arrival there.
  const Run rel = s.run(kRelaxedPeriod, 0);
  if (!rel.probe.captured) s.fail("r2 does not capture at the relaxed period " + ps(kRelaxedPeriod) + " ps");
  const Timeline tl = timeline(pc, kRelaxedPeriod, kRelaxedWindow);
  if (rel.d_settled < 0 || rel.d_settled > tl.e2 - kRelaxedGap)
    s.fail(std::string(kPathEnd) + " settles at " + (rel.d_settled < 0 ? std::string("no time") : ps(rel.d_settled) + " ps") +
           ", not " + ps(kRelaxedGap) + " ps before the capture edge at " + ps(tl.e2) +
           " ps: the relaxed period is too short for this path");
  PeriodResult pr;
  pr.d_edge = d_edge;
  pr.data_edge = rel.data_edge;
  pr.arrival = rel.arrival;
  pr.cpu_one = rel.cpu_s;
  measure::SearchSpec spec;
  spec.relaxed = kRelaxedPeriod;
  spec.pushout = kPushout;
  spec.step = kStep;
  // Below `lowest` the clock cannot be drawn (its high phase P/2 holds both ramps), and half the
  // arrival is no candidate either.
  spec.lowest = std::max(0.5 * rel.arrival, 2 * (pc.rise_ramp + pc.fall_ramp));
  // The first probe: data at r2/D's 50 % point as the clock's (a setup of 0), or `lowest` when
  // that is later (a clock so slow that the path passes at every period it allows: the search
  // then finds no failing period and fails naming the path, the scenario and the deck).
  spec.start = std::max(rel.arrival, spec.lowest);
  spec.tol = kTol;
  spec.max_bracket = kMaxBracket;
  spec.max_refine = kMaxRefine;
  if (!(rel.probe.delay > 0)) s.fail("no positive CLK->Q delay of r2 at the relaxed period");
  const double target = (1 + kPushout) * rel.probe.delay;  // a probe's window follows it
  try {
    pr.search = measure::search_constraint(spec, [&](double p) {
      if (p == kRelaxedPeriod) return rel.probe;  // the run above (the search asks for it first)
      const Run r = s.run(p, target);
      if (r.data_edge != pr.data_edge)
        s.fail("P " + ps(p) + " ps: " + kPathEnd + " made a " + measure::name(r.data_edge) + " edge, the relaxed run " +
               measure::name(pr.data_edge));
      return r.probe;
    });
  } catch (const measure::SearchError& e) {
    s.fail(std::string("search over the period P (offsets below are P in s): ") + e.what());
  }
  pr.d0 = pr.search.relaxed_delay;
  pr.period = pr.search.value;
  pr.fail = pr.search.fail;
  pr.runs = s.runs;
  pr.hits = s.hits;
  pr.cpu_s = s.cpu_s;
  // The deck at the failing period (the smallest passing one), for the reader and the spec test.
  write_file(work + "/period_" + measure::name(pr.data_edge) + ".sp",
             s.deck(pr.period, kFailWindow * (1 + kPushout) * pr.d0));
  return pr;
}

}  // namespace

int cmd_period(const Options& o) {
  Env env(o);
  env.start_spice();
  const PipelineInputs in = pipeline_inputs(o);
  const cell::Corner c = tt_corner();
  const DeviceFacts f = device_facts(env, c, nullptr);
  std::ostringstream tsv;
  tsv << "scenario\td_edge\tedge\tsta_worst\tsta_arrival_ps\tsta_setup_ps\tsta_ps\tspice_arrival_ps\td0_ps\tperiod_ps"
         "\tfail_ps\terr_pct\tsims\tbracket_sims\trefine_sims\truns\tcpu_s\tcpu_one_s\n";
  std::ostringstream say;
  for (const std::string& scen_name : path_scenarios()) {
    const PipelineCircuit pc = pipeline_circuit(env, in, c, f, scen_name);
    const auto sta = read_sta_checks(in.paths, pc.scenario);
    const std::string work = env.run + "/path/" + pc.scenario;
    std::map<Edge, PeriodResult> by_edge;
    for (Edge d_edge : {Edge::Rise, Edge::Fall}) {
      PeriodResult r = search_period(env, pc, d_edge, work);
      if (by_edge.count(r.data_edge))
        throw std::runtime_error("period " + pc.scenario + ": d rising and d falling both give a " +
                                 measure::name(r.data_edge) + " edge at " + kPathEnd + "; decks in " + work);
      by_edge[r.data_edge] = r;
    }
    for (auto& [edge, r] : by_edge) {
      const StaCheck& st = sta.at(edge);
      const double err = (st.path - r.period) / r.period;
      tsv << pc.scenario << '\t' << measure::name(r.d_edge) << '\t' << measure::name(edge) << '\t'
          << (st.sta_worst ? "yes" : "no") << '\t' << ps(st.arrival) << '\t' << ps(st.setup) << '\t' << ps(st.path)
          << '\t' << ps(r.arrival) << '\t' << ps(r.d0) << '\t' << ps(r.period) << '\t' << ps(r.fail) << '\t'
          << err * 100 << '\t' << r.search.sims() << '\t' << r.search.bracket_sims << '\t' << r.search.refine_sims
          << '\t' << r.runs << '\t' << r.cpu_s << '\t' << r.cpu_one << '\n';
      say << "period " << pc.scenario << ", data " << measure::name(edge) << " at " << kPathEnd
          << (st.sta_worst ? " (OpenSTA's end edge)" : "") << ": transistor level P = " << ps(r.period)
          << " ps (fails at " << ps(r.fail) << ", arrival " << ps(r.arrival) << " ps, r2 CLK->Q relaxed " << ps(r.d0)
          << " ps; " << r.search.sims() << " sims, " << r.runs << " run, " << r.cpu_s << " CPU-s); OpenSTA arrival "
          << ps(st.arrival) << " + setup " << ps(st.setup) << " = " << ps(st.path) << " ps, " << err * 100 << " %\n";
    }
  }
  write_file(env.run + "/path/period.tsv", tsv.str());
  std::cerr << say.str();
  std::cout << tsv.str();
  return 0;
}

void verify_period(const std::string& run, const JudgeFn& judge) {
  const std::string file = run + "/path/period.tsv";
  std::map<std::string, std::vector<std::vector<std::string>>> rows;
  if (fs::exists(file))
    for (auto& r : read_tsv(file)) rows[r.at(0)].push_back(r);
  for (const std::string& s : path_scenarios()) {
    const auto& rs = rows[s];
    const std::vector<std::string>* sta_row = nullptr;
    const std::vector<std::string>* worst = nullptr;
    std::set<std::string> edges;
    for (auto& r : rs) {
      edges.insert(r.at(2));
      if (r.at(3) == "yes") sta_row = &r;
      if (!worst || std::stod(r.at(9)) > std::stod(worst->at(9))) worst = &r;
    }
    if (rs.size() != 2 || edges.size() != 2 || !sta_row) {
      judge("c-period", false, "no failing-period comparison of both data edges for " + s + " in " + file);
      continue;
    }
    const double sta = std::stod(sta_row->at(6));
    auto line = [&](const std::vector<std::string>& r, const std::string& which) {
      const double p = std::stod(r.at(9));
      std::ostringstream o;
      o.precision(3);
      o << "pipeline r1->r2 failing period " << s << ", " << which << ": ngspice " << r.at(9) << " ps (data " << r.at(2)
        << " at r2/D) against OpenSTA arrival + setup " << sta_row->at(4) << " + " << sta_row->at(5) << " = "
        << sta_row->at(6) << " ps (" << sta_row->at(2) << "), " << (sta - p) / p * 100 << " %";
      judge("c-period", verify::within_path(p, sta), o.str());
    };
    line(*sta_row, "OpenSTA's end edge");
    line(*worst, "worst of both edges");
  }
}

}  // namespace mural::app
