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
  if (st.group != "ff") throw Error("cell " + c.name + ": logic of a " + st.group + " is not simulated yet (ff only)");
  if (!st.clear.empty() || !st.preset.empty())
    throw Error("cell " + c.name + ": ff clear/preset is not simulated yet");
  p.sequential = true;
  const Expr clocked(st.clocked_on), next(st.next_state);
  if (clocked.variables().size() != 1)
    throw Error("cell " + c.name + ": clocked_on \"" + st.clocked_on + "\" is not an expression of one clock pin");
  p.clock = clocked.variables()[0];
  if (std::find(p.inputs.begin(), p.inputs.end(), p.clock) == p.inputs.end())
    throw Error("cell " + c.name + ": clocked_on \"" + st.clocked_on + "\" names " + p.clock + ", not an input pin");
  const bool at0 = clocked.eval({{p.clock, false}}), at1 = clocked.eval({{p.clock, true}});
  if (at0 == at1) throw Error("cell " + c.name + ": clocked_on \"" + st.clocked_on + "\" never has an edge");
  p.active_rise = at1;
  for (auto& v : next.variables())
    if (v == st.iq || v == st.iqn)
      throw Error("cell " + c.name + ": next_state \"" + st.next_state + "\" reads the state; not simulated yet");
  for (auto& i : p.inputs)
    if (i != p.clock) p.data.push_back(i);
  const int idle = p.active_rise ? 0 : 1, active = 1 - idle;
  const std::string ck = p.clock;
  const std::string edge_name[2] = {ck + (p.active_rise ? " rise (capture)" : " fall (capture)"),
                                    ck + (p.active_rise ? " fall (no capture)" : " rise (no capture)")};

  const int n = 1 << p.data.size();
  auto data_of = [&](int k) { return levels(p.data, k); };
  auto ns_of = [&](int k) {
    auto v = data_of(k);
    v[ck] = active;
    return next.eval(as_bool(v)) ? 1 : 0;
  };
  // Data while the clock is held at its active level: a vector of the other next state, so
  // that a capture on the inactive edge would show.
  auto other = [&](int k) {
    for (int i = 0; i < n; ++i) {
      const int j = (n - 1 - k + i) % n;
      if (ns_of(j) != ns_of(k)) return j;
    }
    return n - 1 - k;
  };
  auto outputs_for = [&](int state, const std::map<std::string, int>& in) {
    auto b = as_bool(in);
    b[st.iq] = state != 0;
    b[st.iqn] = state == 0;
    std::map<std::string, int> e;
    for (auto& o : p.outputs) e[o] = fn.at(o).eval(b) ? 1 : 0;
    return e;
  };

  const auto seq = de_bruijn2(n);
  std::map<std::string, Wave> w;
  {
    auto v0 = data_of(seq[0]);
    v0[ck] = idle;
    for (auto& i : p.inputs) w.emplace(i, Wave(v0.at(i), vdd, tm.pwr));
  }
  int state = -1;
  double t = tm.pwr + tm.phase;  // after power-up, a phase of nothing
  auto add = [&](int step, const std::string& event, std::map<std::string, int> in, int before, int after,
                 bool capture, double t0, double t1) {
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
  };
  auto set_all = [&](const std::map<std::string, int>& v, double at) {
    for (auto& [pin, l] : v) w.at(pin).set(at, l, vdd, tm.edge);
  };
  for (size_t s = 0; s < seq.size(); ++s) {
    const int step = static_cast<int>(s);
    auto in = data_of(seq[s]);
    // A: data set while the clock is idle; the output holds (unknown before the first capture).
    set_all(in, t);
    in[ck] = idle;
    if (state >= 0) add(step, "data, " + ck + "=" + std::to_string(idle), in, state, state, false, t, t + tm.phase);
    t += tm.phase;
    // B: the active edge captures next_state.
    w.at(ck).set(t, active, vdd, tm.edge);
    in[ck] = active;
    const int before = state;
    state = ns_of(seq[s]);
    p.coverage[{before, vector_text(data_of(seq[s]), p.data)}]++;
    add(step, edge_name[0], in, before, state, true, t + tm.phase - tm.check, t + tm.phase);
    t += tm.phase;
    // C: data moved while the clock stays active; the output holds.
    auto moved = data_of(other(seq[s]));
    set_all(moved, t);
    moved[ck] = active;
    add(step, "data, " + ck + "=" + std::to_string(active), moved, state, state, false, t, t + tm.phase);
    t += tm.phase;
    // D: the inactive edge captures nothing; the output holds.
    w.at(ck).set(t, idle, vdd, tm.edge);
    moved[ck] = idle;
    add(step, edge_name[1], moved, state, state, false, t, t + tm.phase);
    t += tm.phase;
  }
  for (auto& [i, wave] : w) p.pwl[i] = wave.pts;
  p.tstop = t + tm.edge;  // a tail past the last window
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
    v["steps"] = std::to_string(p.checks.empty() ? 0 : p.checks.back().step + 1);
    return {deck::render_file("logic_ff.sp", v), {}};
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
                          (o.plan.sequential ? "decks/logic_ff.sp" : "decks/logic_comb.sp") + ")";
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
        << (ch.capture ? " = next_state \"" + c.state->next_state + "\"" : std::string(" held"));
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
