#include "logic/logic_sim.hh"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <sstream>

#include "deck/template.hh"

namespace mural::logic {
namespace {

using catalogue::Expr;
using deck::num;

std::string lower(std::string s) {
  for (auto& ch : s) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
  return s;
}

std::string row_of(const catalogue::Cell& c, const std::string& path) {
  return "catalogue " + path + " line " + std::to_string(c.line) + ", cell (" + c.name + ")";
}

// One input's PWL, built edge by edge.
struct Wave {
  std::vector<std::pair<double, double>> pts;
  int level = 0;
  Wave(int init, double vdd, double pwr) : pts{{0.0, 0.0}, {pwr, init * vdd}}, level(init) {}
  void set(double t, int to, double vdd, double edge) {
    if (to == level) return;
    pts.push_back({t, level * vdd});
    pts.push_back({t + edge, to * vdd});
    level = to;
  }
};

// Levels of `pins` from the bits of k, the first pin the most significant.
std::map<std::string, int> levels(const std::vector<std::string>& pins, int k) {
  std::map<std::string, int> v;
  const int n = static_cast<int>(pins.size());
  for (int i = 0; i < n; ++i) v[pins[i]] = (k >> (n - 1 - i)) & 1;
  return v;
}

std::map<std::string, bool> as_bool(const std::map<std::string, int>& v) {
  std::map<std::string, bool> b;
  for (auto& [k, x] : v) b[k] = x != 0;
  return b;
}

const std::vector<std::pair<double, double>>& pwl_of(const Plan& p, const std::string& pin) {
  auto it = p.pwl.find(pin);
  if (it == p.pwl.end()) throw std::logic_error("logic plan without a source for " + pin);
  return it->second;
}

// What a flop's and a latch's sequence share: the clock (a latch's enable) and its levels, the
// data vectors and the state each sets, the expected outputs, the waves and the checks.
struct Seq {
  Plan& p;
  const catalogue::State& st;
  const std::map<std::string, Expr>& fn;
  Expr next;  // ff: next_state; latch: data_in
  double vdd;
  Timing tm;
  int idle = 0, active = 1;  // ff: the clock's idle and active levels; latch: closed and open
  int n = 0;                 // data vectors
  std::map<std::string, Wave> w;
  double t = 0;

  Seq(Plan& p_, const catalogue::State& st_, const std::map<std::string, Expr>& fn_, double vdd_, const Timing& tm_)
      : p(p_), st(st_), fn(fn_), next(st_.next_state), vdd(vdd_), tm(tm_) {}
  std::map<std::string, int> data_of(int k) const { return levels(p.data, k); }
  // The state vector k sets (next_state with the clock active, data_in with the latch open).
  int ns_of(int k) const {
    auto v = data_of(k);
    v[p.clock] = active;
    return next.eval(as_bool(v)) ? 1 : 0;
  }
  // A vector whose state is not `s`, searched from the complement of k; k itself when no other
  // vector has that state, any vector (the complement) when none has it at all.
  int away(int k, int s) const {
    for (int i = 0; i < n; ++i) {
      const int j = (n - 1 - k + i) % n;
      if (j != k && ns_of(j) != s) return j;
    }
    return ns_of(k) != s ? k : n - 1 - k;
  }
  // A vector of the other state than k's.
  int other(int k) const { return away(k, ns_of(k)); }
  std::map<std::string, int> outputs_for(int state, const std::map<std::string, int>& in) const {
    auto b = as_bool(in);
    b[st.iq] = state != 0;
    b[st.iqn] = state == 0;
    std::map<std::string, int> e;
    for (auto& o : p.outputs) e[o] = fn.at(o).eval(b) ? 1 : 0;
    return e;
  }
  // Every wave starts at the first data vector with the clock idle (the latch closed).
  void start(int k0) {
    auto v0 = data_of(k0);
    v0[p.clock] = idle;
    for (auto& i : p.inputs) w.emplace(i, Wave(v0.at(i), vdd, tm.pwr));
    t = tm.pwr + tm.phase;  // after power-up, a phase of nothing
  }
  void add(int step, const std::string& event, std::map<std::string, int> in, int before, int after, bool capture,
           double t0, double t1) {
    Check ch;
    ch.step = step;
    ch.event = event;
    ch.inputs = std::move(in);
    ch.state_before = before;
    ch.state_after = after;
    ch.capture = capture;
    ch.t0 = t0;
    ch.t1 = t1;
    ch.expected = outputs_for(after, ch.inputs);
    p.checks.push_back(ch);
  }
  // The data moved to vector k at time t; the inputs of the window that follows.
  std::map<std::string, int> move_data(int k, int clock_level) {
    auto in = data_of(k);
    for (auto& [pin, l] : in) w.at(pin).set(t, l, vdd, tm.edge);
    in[p.clock] = clock_level;
    return in;
  }
  // The clock (enable) edge to `level` at time t.
  void clock_to(int level) { w.at(p.clock).set(t, level, vdd, tm.edge); }
  // Windows of the phase starting at t: a hold over the whole phase, a switch over its end.
  double hold0() const { return t; }
  double end0() const { return t + tm.phase - tm.check; }
  double end1() const { return t + tm.phase; }
};

// ff: per step of the de Bruijn order, A data (clock idle), B active edge, C data moved to a
// vector of the other next state (clock active), D inactive edge.
void ff_steps(Seq& q) {
  Plan& p = q.p;
  const std::string ck = p.clock;
  const std::string edge_name[2] = {ck + (p.active_rise ? " rise (capture)" : " fall (capture)"),
                                    ck + (p.active_rise ? " fall (no capture)" : " rise (no capture)")};
  const auto seq = de_bruijn2(q.n);
  q.start(seq[0]);
  int state = -1;
  for (size_t s = 0; s < seq.size(); ++s) {
    const int step = static_cast<int>(s), k = seq[s];
    // A: data set while the clock is idle; the output holds (unknown before the first capture).
    auto in = q.move_data(k, q.idle);
    if (state >= 0)
      q.add(step, "data, " + ck + "=" + std::to_string(q.idle), in, state, state, false, q.hold0(), q.end1());
    q.t += q.tm.phase;
    // B: the active edge captures next_state.
    q.clock_to(q.active);
    in[ck] = q.active;
    const int before = state;
    state = q.ns_of(k);
    p.coverage[{before, vector_text(q.data_of(k), p.data)}]++;
    q.add(step, edge_name[0], in, before, state, true, q.end0(), q.end1());
    q.t += q.tm.phase;
    // C: data moved while the clock stays active; the output holds.
    auto moved = q.move_data(q.other(k), q.active);
    q.add(step, "data, " + ck + "=" + std::to_string(q.active), moved, state, state, false, q.hold0(), q.end1());
    q.t += q.tm.phase;
    // D: the inactive edge captures nothing; the output holds.
    q.clock_to(q.idle);
    moved[ck] = q.idle;
    q.add(step, edge_name[1], moved, state, state, false, q.hold0(), q.end1());
    q.t += q.tm.phase;
  }
}

// latch: per step of the de Bruijn order (S stored, k the step's vector): A closed, data to a
// vector whose data_in is not S (holds); B closed, data to k (holds); C the enabling edge
// (IQ = data_in(k)); D open, data to a vector of the other data_in (follows); E open, data back
// to k (follows); F the closing edge (holds). One more A after the last step.
void latch_steps(Seq& q) {
  Plan& p = q.p;
  const std::string ck = p.clock;
  const std::string closed = ck + "=" + std::to_string(q.idle), open = ck + "=" + std::to_string(q.active);
  const std::string opens = ck + (p.active_rise ? " rise" : " fall") + " (opens: transparent)";
  const std::string closes = ck + (p.active_rise ? " fall" : " rise") + " (closes: holds)";
  const auto seq = de_bruijn2(q.n);
  int state = -1;
  // A: with the latch closed, the data moved to a vector whose data_in differs from the stored
  // state (before the first opening: of the other data_in than k's); the output holds.
  auto closed_away = [&](int step, int k) {
    auto in = q.move_data(state < 0 ? q.other(k) : q.away(k, state), q.idle);
    if (state >= 0)
      q.add(step, "data, " + closed + " (closed: holds)", in, state, state, false, q.hold0(), q.end1());
    q.t += q.tm.phase;
  };
  q.start(q.other(seq[0]));
  for (size_t s = 0; s < seq.size(); ++s) {
    const int step = static_cast<int>(s), k = seq[s];
    closed_away(step, k);
    // B: closed, the data moved to the step's vector; the output holds.
    auto in = q.move_data(k, q.idle);
    if (state >= 0)
      q.add(step, "data to the step's vector, " + closed + " (closed: holds)", in, state, state, false, q.hold0(),
            q.end1());
    q.t += q.tm.phase;
    // C: the enabling edge; the output shows data_in(k).
    q.clock_to(q.active);
    in[ck] = q.active;
    int before = state;
    state = q.ns_of(k);
    p.coverage[{before, vector_text(q.data_of(k), p.data)}]++;
    q.add(step, opens, in, before, state, true, q.end0(), q.end1());
    q.t += q.tm.phase;
    // D: open, the data moved to a vector of the other data_in; the output follows.
    in = q.move_data(q.other(k), q.active);
    before = state;
    state = q.ns_of(q.other(k));
    q.add(step, "data, " + open + " (open: follows)", in, before, state, true, q.end0(), q.end1());
    q.t += q.tm.phase;
    // E: open, the data moved back to k; the output follows back.
    in = q.move_data(k, q.active);
    before = state;
    state = q.ns_of(k);
    q.add(step, "data back, " + open + " (open: follows)", in, before, state, true, q.end0(), q.end1());
    q.t += q.tm.phase;
    // F: the closing edge; the output holds data_in(k).
    q.clock_to(q.idle);
    in[ck] = q.idle;
    q.add(step, closes, in, state, state, false, q.hold0(), q.end1());
    q.t += q.tm.phase;
  }
  // After the last closing edge: data moved while closed, no capture.
  closed_away(static_cast<int>(seq.size()), seq.back());
}

// The deck template of a plan.
std::string deck_name(const Plan& p) {
  return !p.sequential ? "logic_comb.sp" : p.latch ? "logic_latch.sp" : "logic_ff.sp";
}

}  // namespace

void check_pins(const catalogue::Cell& c, const kit::CellNetlist& net, const std::string& catalogue_path) {
  std::set<std::string> ports;
  for (auto& p : net.ports)
    if (p != "VDD" && p != "VSS") ports.insert(p);
  std::set<std::string> pins;
  for (auto& p : c.pins) {
    pins.insert(p.name);
    if (!ports.count(p.name)) {
      std::string have;
      for (auto& x : ports) have += (have.empty() ? "" : " ") + x;
      throw Error(row_of(c, catalogue_path) + ": pin (" + p.name + ") is not a port of the kit netlist " + net.name +
                  " (its ports other than VDD and VSS: " + have + ")");
    }
  }
  for (auto& p : ports)
    if (!pins.count(p))
      throw Error(row_of(c, catalogue_path) + ": the kit netlist " + net.name + " has port " + p +
                  ", which the catalogue row has no pin for");
}

std::string vector_text(const std::map<std::string, int>& v, const std::vector<std::string>& order) {
  std::string s;
  for (auto& p : order) {
    auto it = v.find(p);
    if (it == v.end()) continue;
    s += (s.empty() ? "" : " ") + p + "=" + std::to_string(it->second);
  }
  return s;
}

std::vector<int> de_bruijn2(int n) {
  if (n < 1) throw std::invalid_argument("de_bruijn2: no symbols");
  if (n == 1) return {0, 0};
  // Eulerian circuit of the complete digraph with loops on n nodes (Hierholzer): each edge
  // (a, b) is one ordered pair.
  std::vector<int> next(n, 0), stack{0}, path;
  while (!stack.empty()) {
    const int v = stack.back();
    if (next[v] < n) {
      stack.push_back(next[v]++);
    } else {
      path.push_back(v);
      stack.pop_back();
    }
  }
  std::reverse(path.begin(), path.end());
  return path;  // n*n edges: n*n + 1 nodes, starting and ending at 0
}

Plan plan(const catalogue::Cell& c, double vdd, const Timing& tm) {
  Plan p;
  p.inputs = c.inputs();
  p.outputs = c.outputs();
  if (p.outputs.empty()) throw Error("cell " + c.name + ": no output pin to judge");
  std::map<std::string, Expr> fn;
  for (auto& o : p.outputs) {
    const auto& pin = c.pin(o);
    if (pin.function.empty()) throw Error("cell " + c.name + ": output " + o + " has no function");
    fn[o] = Expr(pin.function);
  }
  if (p.inputs.size() > 12) throw Error("cell " + c.name + ": more than 12 inputs to enumerate");

  if (!c.state) {
    // Every vector, one after the other, as a staircase.
    const int n = 1 << p.inputs.size();
    const auto first = levels(p.inputs, 0);
    std::map<std::string, Wave> w;
    for (auto& i : p.inputs) w.emplace(i, Wave(first.at(i), vdd, tm.pwr));
    for (int k = 0; k < n; ++k) {
      const double t = tm.pwr + k * tm.phase;
      const auto v = levels(p.inputs, k);
      if (k > 0)
        for (auto& i : p.inputs) w.at(i).set(t, v.at(i), vdd, tm.edge);
      Check ch;
      ch.step = k;
      ch.event = "vector";
      ch.inputs = v;
      ch.t0 = t + tm.phase - tm.check;
      ch.t1 = t + tm.phase;
      const auto b = as_bool(v);
      for (auto& o : p.outputs) ch.expected[o] = fn.at(o).eval(b) ? 1 : 0;
      p.checks.push_back(ch);
    }
    for (auto& [i, wave] : w) p.pwl[i] = wave.pts;
    p.tstop = tm.pwr + n * tm.phase + tm.edge;  // a tail past the last window
    return p;
  }

  const auto& st = *c.state;
  if (st.group != "ff" && st.group != "latch")
    throw Error("cell " + c.name + ": logic of a " + st.group + " is not simulated yet (ff and latch only)");
  p.latch = st.group == "latch";
  const std::string on_name = p.latch ? "enable" : "clocked_on", ns_name = p.latch ? "data_in" : "next_state";
  if (!st.clear.empty() || !st.preset.empty())
    throw Error("cell " + c.name + ": " + st.group + " clear/preset is not simulated yet");
  p.sequential = true;
  const Expr clocked(st.clocked_on);
  if (clocked.variables().size() != 1)
    throw Error("cell " + c.name + ": " + on_name + " \"" + st.clocked_on + "\" is not an expression of one " +
                (p.latch ? "enable" : "clock") + " pin");
  p.clock = clocked.variables()[0];
  if (std::find(p.inputs.begin(), p.inputs.end(), p.clock) == p.inputs.end())
    throw Error("cell " + c.name + ": " + on_name + " \"" + st.clocked_on + "\" names " + p.clock +
                ", not an input pin");
  const bool at0 = clocked.eval({{p.clock, false}}), at1 = clocked.eval({{p.clock, true}});
  if (at0 == at1) throw Error("cell " + c.name + ": " + on_name + " \"" + st.clocked_on + "\" never has an edge");
  p.active_rise = at1;
  Seq q(p, st, fn, vdd, tm);
  for (auto& v : q.next.variables())
    if (v == st.iq || v == st.iqn)
      throw Error("cell " + c.name + ": " + ns_name + " \"" + st.next_state + "\" reads the state; not simulated yet");
  for (auto& i : p.inputs)
    if (i != p.clock) p.data.push_back(i);
  q.idle = p.active_rise ? 0 : 1;
  q.active = 1 - q.idle;
  q.n = 1 << p.data.size();
  if (p.latch)
    latch_steps(q);
  else
    ff_steps(q);
  for (auto& [i, wave] : q.w) p.pwl[i] = wave.pts;
  p.tstop = q.t + tm.edge;  // a tail past the last window
  return p;
}

std::pair<double, double> range(const std::vector<double>& t, const std::vector<double>& v, double t0, double t1) {
  if (t.size() != v.size() || t.size() < 2) throw std::runtime_error("waveform of fewer than two points");
  if (t0 < t.front() || t1 > t.back() || t0 > t1)
    throw std::runtime_error("window " + num(t0) + ".." + num(t1) + " s outside the run (0.." + num(t.back()) + " s)");
  auto at = [&](double x) {
    const size_t i = std::upper_bound(t.begin(), t.end(), x) - t.begin();
    if (i == 0) return v.front();
    if (i >= t.size()) return v.back();
    const double f = (x - t[i - 1]) / (t[i] - t[i - 1]);
    return v[i - 1] + f * (v[i] - v[i - 1]);
  };
  double lo = std::min(at(t0), at(t1)), hi = std::max(at(t0), at(t1));
  for (size_t i = 0; i < t.size(); ++i)
    if (t[i] > t0 && t[i] < t1) lo = std::min(lo, v[i]), hi = std::max(hi, v[i]);
  return {lo, hi};
}

std::vector<Row> judge(const Plan& p, const spice::Result& r, double vdd) {
  const auto& t = r.at("time");
  std::vector<Row> rows;
  for (auto& ch : p.checks)
    for (auto& o : p.outputs) {
      Row row;
      row.check = ch;
      row.pin = o;
      std::tie(row.v_min, row.v_max) = range(t, r.at("v(" + lower(o) + ")"), ch.t0, ch.t1);
      row.observed = row.v_min >= (1 - kRail) * vdd ? 1 : row.v_max <= kRail * vdd ? 0 : -1;
      rows.push_back(row);
    }
  return rows;
}

spice::Job job(const Plan& p, const catalogue::Cell& c, const kit::CellNetlist& net, const std::string& model_card,
               const cell::Corner& corner, const Timing& tm) {
  std::string sources, loads, save;
  for (auto& i : p.inputs) {
    sources += "V" + i + " " + i + " 0 PWL(";
    const auto& pts = pwl_of(p, i);
    for (size_t k = 0; k < pts.size(); ++k)
      sources += (k == 0 ? "" : k % 4 == 0 ? "\n+ " : " ") + num(pts[k].first) + " " + num(pts[k].second);
    sources += ")\n";
    save += (save.empty() ? "" : " ") + std::string("v(") + i + ")";
  }
  for (auto& o : p.outputs) {
    loads += "CL" + o + " " + o + " 0 " + num(tm.load) + "\n";
    save += " v(" + o + ")";
  }
  std::string ports;
  for (auto& x : net.ports) ports += (ports.empty() ? "" : " ") + x;
  deck::Vars v{{"cell", c.name},
               {"corner", corner.name},
               {"models", model_card},
               {"subckt", net.text()},
               {"temp_c", num(corner.temp.value())},
               {"vdd", num(corner.vdd)},
               {"t_pwr", num(tm.pwr)},
               {"sources", sources},
               {"ports", ports},
               {"loads", loads},
               {"save", save},
               {"tstep", num(tm.tmax / 2)},
               {"tstop", num(p.tstop)},
               {"tmax", num(tm.tmax)},
               {"checks", std::to_string(p.checks.size())}};
  if (p.sequential) {
    v["clock"] = p.clock;
    v["active"] = p.active_rise ? "rising" : "falling";
    // A latch's last check is the A after its last step.
    v["steps"] = std::to_string(p.checks.empty() ? 0 : p.checks.back().step + (p.latch ? 0 : 1));
    return {deck::render_file(deck_name(p), v), {}};
  }
  v["vectors"] = std::to_string(p.checks.size());
  v.erase("checks");
  return {deck::render_file("logic_comb.sp", v), {}};
}

Outcome simulate(const catalogue::Cell& c, const std::string& catalogue_path, const kit::Kit& kit,
                 const cell::Corner& corner, const spice::Cache& cache, const std::string& fail_dir,
                 const Timing& tm) {
  const auto net = kit.cell(c.name);
  check_pins(c, net, catalogue_path);
  Outcome o;
  o.plan = plan(c, corner.vdd, tm);
  o.job = job(o.plan, c, net, kit.model_card(corner.name), corner, tm);
  auto& s = spice::Session::instance();
  const int runs0 = s.runs();
  const double cpu0 = s.parse_cpu_s() + s.run_cpu_s();
  const std::string tag = "cell " + c.name + " corner " + corner.name + " logic (" +
                          "decks/" + deck_name(o.plan) + ")";
  const auto r = spice::run_cached(o.job, tag, cache, fail_dir, &o.cache_hit);
  o.runs = s.runs() - runs0;
  o.cpu_s = s.parse_cpu_s() + s.run_cpu_s() - cpu0;
  o.rows = judge(o.plan, r, corner.vdd);
  return o;
}

std::vector<std::string> failures(const catalogue::Cell& c, const std::string& corner, const Outcome& o) {
  std::vector<std::string> out;
  for (auto& r : o.rows) {
    if (r.ok()) continue;
    const auto& ch = r.check;
    std::ostringstream m;
    m.precision(3);
    m << "cell " << c.name << " corner " << corner << ": output " << r.pin << " at input vector "
      << vector_text(ch.inputs, o.plan.inputs) << " (step " << ch.step << ", " << ch.event;
    if (o.plan.sequential)
      m << ", stored " << c.state->iq << " before " << (ch.state_before < 0 ? "unknown" : std::to_string(ch.state_before));
    m << "): ";
    if (r.observed < 0)
      m << "observed " << r.v_min << ".." << r.v_max << " V over the window, not within " << kRail * 100
        << " % of one rail throughout (not a logic value)";
    else
      m << "observed " << r.observed << " (" << r.v_min << ".." << r.v_max << " V)";
    m << ", expected " << ch.expected.at(r.pin) << " from function \"" << c.pin(r.pin).function << "\"";
    if (o.plan.sequential)
      m << " with " << c.state->iq << "=" << ch.state_after
        << (ch.capture ? " = " + std::string(o.plan.latch ? "data_in" : "next_state") + " \"" +
                             c.state->next_state + "\""
                       : std::string(" held"));
    out.push_back(m.str());
  }
  return out;
}

// ---------------------------------------------------------------- shipped comparison

bool same_function(const Expr& a, const Expr& b, const std::map<std::string, std::string>& rename_b,
                   std::string* witness) {
  auto renamed = [&](const std::string& x) {
    auto it = rename_b.find(x);
    return it == rename_b.end() ? x : it->second;
  };
  std::vector<std::string> vars = a.variables();
  for (auto& x : b.variables())
    if (std::find(vars.begin(), vars.end(), renamed(x)) == vars.end()) vars.push_back(renamed(x));
  if (vars.size() > 20) throw Error("same_function: more than 20 variables");
  for (long k = 0; k < (1L << vars.size()); ++k) {
    std::map<std::string, bool> va, vb;
    for (size_t i = 0; i < vars.size(); ++i) va[vars[i]] = (k >> (vars.size() - 1 - i)) & 1;
    for (auto& x : b.variables()) vb[x] = va.at(renamed(x));
    for (auto& x : a.variables()) (void)va.at(x);
    const bool ra = a.eval(va), rb = b.eval(vb);
    if (ra != rb) {
      if (witness) {
        std::string s;
        for (auto& x : vars) s += (s.empty() ? "" : " ") + x + "=" + (va.at(x) ? "1" : "0");
        *witness = s + ": " + (ra ? "1" : "0") + " against " + (rb ? "1" : "0");
      }
      return false;
    }
  }
  return true;
}

std::vector<Comparison> compare_shipped(const catalogue::Cell& c, const liberty::Group& shipped) {
  std::vector<Comparison> out;
  const std::string file = shipped.file.empty() ? "the shipped library" : shipped.file;
  const liberty::Group* cell = nullptr;
  for (auto* g : shipped.find_all("cell"))
    if (!g->args.empty() && g->args[0] == c.name) cell = g;
  if (!cell) {
    out.push_back({"cell", c.name, "", false, "no cell (" + c.name + ") in " + file});
    return out;
  }
  auto attr = [](const liberty::Group& g, const std::string& n) {
    const auto* a = g.attr(n);
    return a ? a->value : std::string();
  };
  // The shipped state variables renamed onto the catalogue's, by position.
  std::map<std::string, std::string> rename;
  const liberty::Group* sff = cell->find("ff");
  const liberty::Group* slatch = cell->find("latch");
  const liberty::Group* sstate = sff ? sff : slatch;
  if (sstate && c.state && sstate->args.size() >= 2) {
    rename[sstate->args[0]] = c.state->iq;
    rename[sstate->args[1]] = c.state->iqn;
  }
  auto compare_expr = [&](const std::string& what, const std::string& mine, const std::string& theirs) {
    Comparison k{what, mine, theirs, false, ""};
    if (mine.empty() || theirs.empty()) {
      k.equal = mine.empty() && theirs.empty();
      k.detail = k.equal ? "neither has one" : (mine.empty() ? "only the shipped cell has one" : "only the catalogue has one");
    } else {
      std::string w;
      k.equal = same_function(Expr(mine), Expr(theirs), rename, &w);
      k.detail = k.equal ? "equal over every assignment" : "differ at " + w;
    }
    out.push_back(k);
  };
  std::set<std::string> mine;
  for (auto& p : c.pins) {
    mine.insert(p.name);
    const liberty::Group* sp = cell->find("pin", p.name);
    if (!sp) {
      out.push_back({"pin " + p.name, p.direction, "", false, "no pin (" + p.name + ") in the shipped cell"});
      continue;
    }
    const std::string dir = attr(*sp, "direction");
    out.push_back({"pin " + p.name + " direction", p.direction, dir, dir == p.direction, dir == p.direction ? "same" : "differ"});
    if (p.direction == "output" || !attr(*sp, "function").empty())
      compare_expr("pin " + p.name + " function", p.function, attr(*sp, "function"));
  }
  for (auto* sp : cell->find_all("pin"))
    if (!sp->args.empty() && !mine.count(sp->args[0]))
      out.push_back({"pin " + sp->args[0], "", attr(*sp, "direction"), false, "a shipped pin the catalogue row lacks"});
  const std::string mine_group = c.state ? c.state->group : "";
  const std::string their_group = sff ? "ff" : slatch ? "latch" : "";
  if (mine_group != their_group) {
    out.push_back({"state group", mine_group.empty() ? "none" : mine_group, their_group.empty() ? "none" : their_group,
                   false, "differ"});
  } else if (c.state) {
    const bool ff = mine_group == "ff";
    compare_expr(mine_group + (ff ? " clocked_on" : " enable"), c.state->clocked_on,
                 attr(*sstate, ff ? "clocked_on" : "enable"));
    compare_expr(mine_group + (ff ? " next_state" : " data_in"), c.state->next_state,
                 attr(*sstate, ff ? "next_state" : "data_in"));
    compare_expr(mine_group + " clear", c.state->clear, attr(*sstate, "clear"));
    compare_expr(mine_group + " preset", c.state->preset, attr(*sstate, "preset"));
  }
  return out;
}

}  // namespace mural::logic
