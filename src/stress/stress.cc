#include "stress/stress.hh"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <random>
#include <set>
#include <sstream>

#include "deck/template.hh"
#include "device/device.hh"
#include "spice/cache.hh"

namespace mural::stress {
namespace {

using deck::num;

std::string lower(std::string s) {
  for (auto& ch : s) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
  return s;
}

std::vector<std::string> split_ws(const std::string& s) {
  std::istringstream in(s);
  std::vector<std::string> out;
  for (std::string t; in >> t;) out.push_back(t);
  return out;
}

// Value of the piecewise-linear (t, v) at x, inside [t.front(), t.back()].
double at(const std::vector<double>& t, const std::vector<double>& v, double x) {
  const size_t i = std::upper_bound(t.begin(), t.end(), x) - t.begin();
  if (i == 0) return v.front();
  if (i >= t.size()) return v.back();
  const double dt = t[i] - t[i - 1];
  if (dt <= 0) return v[i];
  return v[i - 1] + (x - t[i - 1]) / dt * (v[i] - v[i - 1]);
}

void check_window(const std::vector<double>& t, size_t n, double t0, double t1) {
  if (t.size() != n || t.size() < 2) throw Error("waveform of fewer than two points or of unequal lengths");
  // ngspice's last point is tstop up to rounding: a window end within 1e-9 of it is inside.
  const double slack = 1e-9 * std::fabs(t.back());
  if (!(t0 < t1) || t0 < t.front() - slack || t1 > t.back() + slack)
    throw Error("window " + num(t0) + ".." + num(t1) + " s outside the run (" + num(t.front()) + ".." +
                num(t.back()) + " s)");
}

// One input's PWL, edge by edge (a ramp of `edge` starting at the change).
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

}  // namespace

// ---------------------------------------------------------------- pieces

int block_length(int inputs, int block_min) {
  if (inputs < 0 || inputs > 12) throw Error("block_length: " + std::to_string(inputs) + " random inputs (0..12)");
  return std::max(block_min, 1 << inputs);
}

std::vector<std::vector<int>> sequences(unsigned seed, int inputs, int warmup, int cycles, int block_min) {
  const int block = block_length(inputs, block_min);
  if (block_min < 2 || cycles < 0 || cycles % block || warmup < 0)
    throw Error("sequences: " + std::to_string(cycles) + " cycles are not whole blocks of " + std::to_string(block));
  std::vector<std::vector<int>> v(inputs);
  if (inputs == 0) return v;
  std::seed_seq ss{seed};
  std::mt19937 rng(ss);
  for (int k = 0; k < warmup; ++k)
    for (auto& x : v) x.push_back(static_cast<int>((rng() >> 31) & 1u));
  const int vectors = 1 << inputs;
  std::vector<int> codes(block);
  for (int b = 0; b < cycles / block; ++b) {
    for (int j = 0; j < block; ++j) codes[j] = j % vectors;
    for (int j = block - 1; j > 0; --j) std::swap(codes[j], codes[rng() % static_cast<unsigned>(j + 1)]);
    for (int code : codes)
      for (int i = 0; i < inputs; ++i) v[i].push_back((code >> (inputs - 1 - i)) & 1);
  }
  return v;
}

double toggle_rate(const std::vector<int>& seq, int warmup) {
  const int n = static_cast<int>(seq.size()) - warmup;
  if (n <= 0 || warmup < 1) throw Error("toggle_rate: no measured cycle or no value before it");
  int changes = 0;
  for (size_t k = warmup; k < seq.size(); ++k) changes += seq[k] != seq[k - 1];
  return static_cast<double>(changes) / n;
}

double positive_fraction(const std::vector<double>& t, const std::vector<double>& f, double t0, double t1) {
  check_window(t, f.size(), t0, t1);
  // The points of the window: t0, every time point strictly inside, t1.
  double on = 0;
  double ta = t0, fa = at(t, f, t0);
  size_t i = std::upper_bound(t.begin(), t.end(), t0) - t.begin();
  auto step = [&](double tb, double fb) {
    const double dt = tb - ta;
    if (dt > 0) {
      if (fa > 0 && fb > 0)
        on += dt;
      else if (fa > 0 || fb > 0)  // one side positive: up to (or from) the linear zero
        on += dt * std::max(fa, fb) / (std::fabs(fa) + std::fabs(fb));
    }
    ta = tb;
    fa = fb;
  };
  for (; i < t.size() && t[i] < t1; ++i) step(t[i], f[i]);
  step(t1, at(t, f, t1));
  return on / (t1 - t0);
}

double stressed_fraction(const std::vector<double>& t, const std::vector<double>& vg, const std::vector<double>& vd,
                         const std::vector<double>& vs, double vth, double t0, double t1, bool* ever) {
  if (vg.size() != t.size() || vd.size() != t.size() || vs.size() != t.size())
    throw Error("stressed_fraction: node waveforms of unequal lengths");
  std::vector<double> s(t.size());
  for (size_t i = 0; i < t.size(); ++i) s[i] = std::max(vd[i], vs[i]) - vg[i] - std::fabs(vth);
  const double fr = positive_fraction(t, s, t0, t1);
  if (ever) {
    bool e = fr > 0 || at(t, s, t0) > 0 || at(t, s, t1) > 0;
    for (size_t i = 0; i < t.size() && !e; ++i) e = t[i] > t0 && t[i] < t1 && s[i] > 0;
    *ever = e;
  }
  return fr;
}

int toggles(const std::vector<double>& t, const std::vector<double>& v, double vdd, double t0, double t1) {
  check_window(t, v.size(), t0, t1);
  const double lo = kLow * vdd, hi = kHigh * vdd;
  bool high = at(t, v, t0) > vdd / 2;
  int n = 0;
  auto see = [&](double x) {
    if (high ? x < lo : x > hi) {
      high = !high;
      ++n;
    }
  };
  for (size_t i = 0; i < t.size(); ++i)
    if (t[i] > t0 && t[i] < t1) see(v[i]);
  see(at(t, v, t1));
  return n;
}

std::string classify(double toggles_per_cycle) {
  if (toggles_per_cycle <= 0) return "static";
  return toggles_per_cycle >= kClockToggles ? "clock" : "data";
}

// ---------------------------------------------------------------- the run

std::map<std::string, int> parse_hold(const std::string& text) {
  std::map<std::string, int> h;
  std::istringstream in(text);
  for (std::string item; std::getline(in, item, ',');) {
    const auto eq = item.find('=');
    const std::string pin = item.substr(0, eq), lv = eq == std::string::npos ? "" : item.substr(eq + 1);
    if (pin.empty() || (lv != "0" && lv != "1") || h.count(pin))
      throw Error("--hold '" + text + "': each item must be PIN=0 or PIN=1, each pin once (at '" + item + "')");
    h[pin] = lv == "1";
  }
  if (h.empty()) throw Error("--hold '" + text + "': no PIN=0|1");
  return h;
}

Plan plan(const catalogue::Cell& c, double vdd, int cycles, unsigned seed, const std::map<std::string, int>& hold,
          const Workload& w) {
  Plan p;
  p.inputs = c.inputs();
  p.outputs = c.outputs();
  p.cycles = cycles;
  p.warmup = w.warmup;
  for (auto& i : p.inputs) (c.pin(i).clock ? p.clocks : p.data).push_back(i);
  for (auto& [pin, lv] : hold) {
    if (std::find(p.data.begin(), p.data.end(), pin) == p.data.end())
      throw Error("cell " + c.name + ": --hold names " + pin + ", which is not a data input of the catalogue row");
    if (lv != 0 && lv != 1) throw Error("cell " + c.name + ": --hold " + pin + " must be 0 or 1");
  }
  p.hold = hold;
  const int total = w.warmup + cycles;
  const double t0 = w.t_cycle0(), T = w.period;
  std::vector<std::string> random;
  for (auto& d : p.data)
    if (!hold.count(d)) random.push_back(d);
  const auto values = sequences(seed, static_cast<int>(random.size()), w.warmup, cycles, w.block);
  for (auto& pin : p.data) {
    const auto h = hold.find(pin);
    const auto at = std::find(random.begin(), random.end(), pin) - random.begin();
    auto s = h != hold.end() ? std::vector<int>(total, h->second) : values[at];
    Wave wave(s[0], vdd, w.pwr);
    for (int k = 1; k < total; ++k) wave.set(t0 + k * T, s[k], vdd, w.edge);
    p.pwl[pin] = wave.pts;
    p.seq[pin] = std::move(s);
  }
  for (auto& ck : p.clocks) {
    Wave wave(0, vdd, w.pwr);
    for (int k = 0; k < total; ++k) {
      wave.set(t0 + k * T + T / 4, 1, vdd, w.edge);
      wave.set(t0 + k * T + 3 * T / 4, 0, vdd, w.edge);
    }
    p.pwl[ck] = wave.pts;
  }
  p.t_meas0 = t0 + w.warmup * T;
  p.tstop = t0 + total * T;
  return p;
}

std::vector<Pmos> pmos_devices(const kit::CellNetlist& net) {
  const std::set<std::string> ports(net.ports.begin(), net.ports.end());
  auto vec = [&](const std::string& node) {
    if (node == "VSS") return std::string(kGround);
    return ports.count(node) ? "v(" + lower(node) + ")" : "v(xdut." + lower(node) + ")";
  };
  // The parasitic networks: x_PM_<cell>%<net> vss <nodes...> PM_<cell>%<net>.
  const std::string head = "x_PM_" + net.name + "%";
  auto net_of = [&](const std::string& node) -> std::string {
    if (ports.count(node)) return node;
    for (auto& l : net.lines) {
      if (l.rfind(head, 0) != 0) continue;
      const auto toks = split_ws(l);
      for (size_t k = 1; k + 1 < toks.size(); ++k)
        if (toks[k] == node) return toks[0].substr(head.size());
    }
    return node;  // a node on no parasitic network: its own name
  };
  std::vector<Pmos> out;
  for (auto& d : net.devices)
    if (device::is_pmos(d.model))
      out.push_back({d.name, d.model, net_of(d.gate), net_of(d.drain), net_of(d.source), vec(d.gate), vec(d.drain),
                     vec(d.source)});
  if (out.empty()) throw Error("cell " + net.name + ": no pMOS in the kit netlist");
  return out;
}

spice::Job job(const Plan& p, const catalogue::Cell& c, const kit::CellNetlist& net, const std::string& model_card,
               const cell::Corner& corner, const std::vector<Pmos>& devs, unsigned seed, const Workload& w) {
  std::string sources, loads;
  std::set<std::string> save;
  for (auto& i : p.inputs) {
    sources += "V" + i + " " + i + " 0 PWL(";
    const auto& pts = p.pwl.at(i);
    for (size_t k = 0; k < pts.size(); ++k)
      sources += (k == 0 ? "" : k % 4 == 0 ? "\n+ " : " ") + num(pts[k].first) + " " + num(pts[k].second);
    sources += ")\n";
    save.insert("v(" + lower(i) + ")");
  }
  for (auto& o : p.outputs) {
    loads += "CL" + o + " " + o + " 0 " + num(w.load) + "\n";
    save.insert("v(" + lower(o) + ")");
  }
  for (auto& d : devs)
    for (auto* x : {&d.vg, &d.vd, &d.vs})
      if (*x != kGround) save.insert(*x);
  std::string save_text;
  int n = 0;
  for (auto& s : save) save_text += (save_text.empty() ? "" : ++n % 8 == 0 ? "\n+ " : " ") + s;
  std::string ports;  // VSS is node 0 (decks/stress_workload.sp says why)
  for (auto& x : net.ports) ports += (ports.empty() ? "" : " ") + (x == "VSS" ? std::string("0") : x);
  std::ostringstream stim;
  if (p.clocks.empty()) stim << "no clock pin; data ";
  for (auto& ck : p.clocks) stim << "clock " << ck << " square, 50 % duty, rising at T/4 and falling at 3T/4 of each cycle; ";
  if (!p.clocks.empty()) stim << "data ";
  for (auto& d : p.data)
    stim << d << (p.hold.count(d) ? " held at " + std::to_string(p.hold.at(d)) : std::string(" seeded random")) << ", ";
  stim << "changed at each cycle start (mid low phase of the clock); edges " << w.edge << " s, load " << w.load << " F";
  deck::Vars v{{"cell", c.name},
               {"corner", corner.name},
               {"cycles", std::to_string(p.cycles)},
               {"warmup", std::to_string(p.warmup)},
               {"period", num(w.period)},
               {"seed", std::to_string(seed)},
               {"stimulus", stim.str()},
               {"t_meas0", num(p.t_meas0)},
               {"t_cycle0", num(w.t_cycle0())},
               {"models", model_card},
               {"subckt", net.text()},
               {"temp_c", num(corner.temp.value())},
               {"vdd", num(corner.vdd)},
               {"t_pwr", num(w.pwr)},
               {"sources", sources},
               {"ports", ports},
               {"loads", loads},
               {"save", save_text},
               {"tstep", num(w.tmax / 2)},
               {"tstop", num(p.tstop)},
               {"tmax", num(w.tmax)}};
  return {deck::render_file("stress_workload.sp", v), {}};
}

std::vector<DeviceResult> judge(const Plan& p, const std::vector<Pmos>& devs, const spice::Result& r, double vdd,
                                double vth, const Workload& w) {
  const auto& t = r.at("time");
  const double t_half = p.t_meas0 + (p.cycles / 2) * w.period;
  std::vector<DeviceResult> out;
  const std::vector<double> ground(t.size(), 0.0);
  auto vec = [&](const std::string& name) -> const std::vector<double>& {
    return name == kGround ? ground : r.at(name);
  };
  for (auto& d : devs) {
    DeviceResult x;
    x.dev = d;
    const auto &vg = vec(d.vg), &vd = vec(d.vd), &vs = vec(d.vs);
    x.fraction = stressed_fraction(t, vg, vd, vs, vth, p.t_meas0, p.tstop, &x.ever);
    x.fraction_half = stressed_fraction(t, vg, vd, vs, vth, p.t_meas0, t_half);
    x.toggles = toggles(t, vg, vdd, p.t_meas0, p.tstop);
    x.toggles_per_cycle = static_cast<double>(x.toggles) / p.cycles;
    x.cls = classify(x.toggles_per_cycle);
    out.push_back(x);
  }
  return out;
}

double max_difference(const std::vector<DeviceResult>& rs) {
  double m = 0;
  for (auto& x : rs) m = std::max(m, std::fabs(x.fraction - x.fraction_half));
  return m;
}

const DeviceResult& worst(const std::vector<DeviceResult>& rs) {
  if (rs.empty()) throw Error("no device");
  size_t k = 0;
  for (size_t i = 1; i < rs.size(); ++i)
    if (std::fabs(rs[i].fraction - rs[i].fraction_half) > std::fabs(rs[k].fraction - rs[k].fraction_half)) k = i;
  return rs[k];
}

Outcome measure(const catalogue::Cell& c, const kit::Kit& kit, const cell::Corner& corner, double vth, unsigned seed,
                const std::map<std::string, int>& hold, const std::string& fail_dir, const Workload& w) {
  const auto net = kit.cell(c.name);
  const auto devs = pmos_devices(net);
  auto& s = spice::Session::instance();
  Outcome o;
  o.seed = seed;
  o.vth = vth;
  o.vdd = corner.vdd;
  const double cpu0 = s.parse_cpu_s() + s.run_cpu_s();
  int random = 0;
  for (auto& i : c.inputs())
    if (!c.pin(i).clock && !hold.count(i)) ++random;
  for (int n = std::max(w.start_cycles, block_length(random, w.block));; n *= 2) {
    if (n > w.max_cycles)
      throw Error("cell " + c.name + " corner " + corner.name + " stress: the per-device stressed fractions did not " +
                  "settle to " + num(kTolerance) + " within " + std::to_string(w.max_cycles) + " cycles" +
                  (o.history.empty() ? std::string(" (no run)")
                                     : " (largest difference " + num(o.history.back().difference) + " at " +
                                           std::to_string(o.history.back().cycles) + " cycles, device " +
                                           o.history.back().device + ": " + num(o.history.back().half) +
                                           " over the first half, " + num(o.history.back().all) + " over all)"));
    o.plan = plan(c, corner.vdd, n, seed, hold, w);
    o.job = job(o.plan, c, net, kit.model_card(corner.name), corner, devs, seed, w);
    const std::string tag = "cell " + c.name + " corner " + corner.name + " stress workload, " + std::to_string(n) +
                            " cycles (decks/stress_workload.sp)";
    spice::Result r;
    try {
      r = s.run(o.job, tag);
    } catch (const spice::SimError& e) {
      throw spice::SimError(spice::keep_failed(o.job, fail_dir, e.what()));
    }
    ++o.runs;
    o.devices = judge(o.plan, devs, r, corner.vdd, vth, w);
    const auto& wd = worst(o.devices);
    o.history.push_back({n, max_difference(o.devices), wd.dev.name, wd.fraction_half, wd.fraction});
    if (o.history.back().difference <= kTolerance) break;
  }
  o.cpu_s = s.parse_cpu_s() + s.run_cpu_s() - cpu0;
  double sum = 0;
  int k = 0;
  for (auto& [pin, sq] : o.plan.seq)
    if (!o.plan.hold.count(pin)) sum += toggle_rate(sq, o.plan.warmup), ++k;
  o.toggle_rate = k ? sum / k : 0;
  return o;
}

}  // namespace mural::stress
