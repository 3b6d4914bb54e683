#include "cell/library.hh"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <random>
#include <sstream>

namespace mural::cell {
namespace {

using catalogue::CatalogueError;
using catalogue::Expr;

std::string row_tag(const catalogue::Cell& c) {
  return "catalogue " + catalogue::get().path + " line " + std::to_string(c.line) + ", cell " + c.name;
}

// All assignments of `pins`, in binary order (the first pin the lowest bit).
std::vector<std::map<std::string, bool>> assignments(const std::vector<std::string>& pins) {
  std::vector<std::map<std::string, bool>> all;
  for (unsigned long m = 0; m < (1ul << pins.size()); ++m) {
    std::map<std::string, bool> v;
    for (size_t i = 0; i < pins.size(); ++i) v[pins[i]] = (m >> i) & 1;
    all.push_back(v);
  }
  return all;
}

std::map<std::string, int> as_ties(const std::map<std::string, bool>& v) {
  std::map<std::string, int> t;
  for (auto& [k, b] : v) t[k] = b ? 1 : 0;
  return t;
}

// Combinational cell: every input to every output whose function it sensitises; the other
// inputs tied at the first assignment (binary order) under which the output follows the input.
void derive_comb(const catalogue::Cell& row, CellSpec& c) {
  for (auto& out : row.outputs()) {
    const Expr f(row.pin(out).function);
    for (auto& in : row.inputs()) {
      std::vector<std::string> others;
      for (auto& o : row.inputs())
        if (o != in) others.push_back(o);
      const std::string sense = catalogue::unateness(f, in, others);
      if (sense.empty())
        throw CatalogueError(row_tag(row) + ": no input vector sensitises " + in + " -> " + out + " (function \"" +
                             f.text() + "\")");
      ArcSpec a{row.name, in, out, sense, "combinational", Kind::Combinational, "", {}, Edge::Rise, false, {}};
      for (auto& v : assignments(others)) {
        auto w = v;
        w[in] = false;
        const bool f0 = f.eval(w);
        w[in] = true;
        if (f.eval(w) != f0) {
          a.ties = as_ties(v);
          break;
        }
      }
      c.arcs.push_back(a);
    }
  }
}

// Flop (ff group): the clock edge to every output, setup/hold of every data-like pin, the
// clock's pulse widths. Other inputs tied where next_state follows the constrained pin and
// clear/preset are inactive.
void derive_ff(const catalogue::Cell& row, CellSpec& c) {
  const auto& st = *row.state;
  std::string clock, data;
  for (auto& p : row.pins) {
    if (p.clock) {
      if (!clock.empty()) throw CatalogueError(row_tag(row) + ": two clock pins");
      clock = p.name;
    }
    if (p.nextstate_type == "data") data = p.name;
  }
  if (clock.empty() || data.empty()) throw CatalogueError(row_tag(row) + ": a flop needs a clock pin and a data pin");
  const Expr on(st.clocked_on), next(st.next_state);
  if (on.variables() != std::vector<std::string>{clock})
    throw CatalogueError(row_tag(row) + ": clocked_on \"" + st.clocked_on + "\" is not the clock pin " + clock + " or its inverse");
  const Edge active = on.eval({{clock, true}}) ? Edge::Rise : Edge::Fall;
  const std::string edge = active == Edge::Rise ? "rising" : "falling";
  const std::string iq_out = [&] {
    for (auto& o : row.outputs()) {
      const Expr fo(row.pin(o).function);
      const auto& vars = fo.variables();
      if (vars.size() == 1 && (vars[0] == st.iq || vars[0] == st.iqn)) return o;
    }
    throw CatalogueError(row_tag(row) + ": no output is " + st.iq + " or " + st.iqn);
  }();
  // Every assignment of the inputs other than the clock and `pin` under which next_state
  // follows `pin` and no asynchronous control is active (binary order; none is an error).
  auto sensitise = [&](const std::string& pin, const std::string& what) {
    std::vector<std::string> others;
    for (auto& i : row.inputs())
      if (i != clock && i != pin) others.push_back(i);
    std::vector<std::map<std::string, int>> states;
    for (auto& v : assignments(others)) {
      auto w = v;
      w[clock] = false;
      bool quiet = true;
      for (auto* e : {&st.clear, &st.preset})
        if (!e->empty()) {
          for (bool b : {false, true}) {
            w[pin] = b;
            quiet = quiet && !Expr(*e).eval(w);
          }
        }
      if (!quiet) continue;
      w[st.iq] = false, w[st.iqn] = true;
      w[pin] = false;
      const bool n0 = next.eval(w);
      w[pin] = true;
      if (next.eval(w) != n0) states.push_back(as_ties(v));
    }
    if (states.empty())
      throw CatalogueError(row_tag(row) + ": no input vector sensitises " + what + " (next_state \"" + st.next_state + "\")");
    return states;
  };
  const auto ties = sensitise(data, clock + " -> " + iq_out).front();
  for (auto& o : row.outputs())
    c.arcs.push_back({row.name, clock, o, "non_unate", edge + "_edge", Kind::ClockEdge, data, ties, active, false, {}});
  for (auto& p : row.pins)
    if (p.nextstate_type == "data" || p.nextstate_type == "scan_in" || p.nextstate_type == "scan_enable") {
      const auto states = sensitise(p.name, p.name + " vs " + clock);
      ArcSpec a{row.name, clock, iq_out, "", "setup_" + edge, Kind::SetupHold, p.name, states.front(), active, false, states};
      a.charge = p.name != data;  // D's charge comes with the clock-edge arc
      c.constraints.push_back(a);
    }
  c.constraints.push_back({row.name, clock, iq_out, "", "min_pulse_width", Kind::MinPulseWidth, data, ties, active, false, {}});
  c.ff = liberty::Ff{st.iq, st.iqn, st.clocked_on, st.next_state};
}

// Latch (latch group): the opening edge of the enable to every output (CLK->Q, non_unate, as a
// flop's clock edge: the latch opens on it and the output takes data_in), data_in's pin to every
// output while the latch is held open (a combinational arc with the enable tied at its open
// level), setup and hold of the data pin against the closing edge, and the pulse that opens and
// closes the latch (its min_pulse_width). Other inputs tied where data_in follows the data pin.
void derive_latch(const catalogue::Cell& row, CellSpec& c) {
  const auto& st = *row.state;
  std::string clock, data;
  for (auto& p : row.pins) {
    if (p.clock) {
      if (!clock.empty()) throw CatalogueError(row_tag(row) + ": two clock pins");
      clock = p.name;
    }
    if (p.nextstate_type == "data") data = p.name;
  }
  if (clock.empty() || data.empty())
    throw CatalogueError(row_tag(row) + ": a latch needs a clock (enable) pin and a data pin");
  if (!st.clear.empty() || !st.preset.empty())
    throw CatalogueError(row_tag(row) + ": a latch with clear or preset is not built yet (issue 16)");
  const Expr en(st.clocked_on), din(st.next_state);
  if (en.variables() != std::vector<std::string>{clock})
    throw CatalogueError(row_tag(row) + ": enable \"" + st.clocked_on + "\" is not the clock pin " + clock + " or its inverse");
  if (din.variables() != std::vector<std::string>{data} || !din.eval({{data, true}}))
    throw CatalogueError(row_tag(row) + ": data_in \"" + st.next_state + "\" is not the data pin " + data);
  if (row.inputs().size() != 2)
    throw CatalogueError(row_tag(row) + ": a latch with inputs other than its enable and data pin is not built yet");
  const Edge open = en.eval({{clock, true}}) ? Edge::Rise : Edge::Fall;
  const std::string opening = edge_word(open), closing = edge_word(measure::opposite(open));
  for (auto& o : row.outputs()) {
    const Expr fo(row.pin(o).function);
    const auto& vars = fo.variables();
    if (vars.size() != 1 || (vars[0] != st.iq && vars[0] != st.iqn))
      throw CatalogueError(row_tag(row) + ": output " + o + " is not " + st.iq + " or " + st.iqn);
    // Output level with IQ = 1: the data pin's sense through the open latch.
    const bool q_of_1 = fo.eval({{st.iq, true}, {st.iqn, false}});
    ArcSpec ck{row.name, clock, o, "non_unate", opening + "_edge", Kind::ClockEdge, data, {}, open, true, {}};
    c.arcs.push_back(ck);
    ArcSpec dq{row.name, data, o, q_of_1 ? "positive_unate" : "negative_unate", "combinational", Kind::Combinational,
               "", {{clock, open == Edge::Rise ? 1 : 0}}, Edge::Rise, true, {}};
    c.arcs.push_back(dq);
  }
  std::string q_out = row.outputs().front();
  for (auto& o : row.outputs())
    if (Expr(row.pin(o).function).variables().front() == st.iq) q_out = o;
  ArcSpec sh{row.name, clock, q_out, "", "setup_" + closing, Kind::LatchSetupHold, data, {}, open, true, {}};
  c.constraints.push_back(sh);
  ArcSpec mpw{row.name, clock, q_out, "", "min_pulse_width", Kind::MinPulseWidth, data, {}, open, true, {}};
  c.constraints.push_back(mpw);
  c.latch = liberty::Latch{st.iq, st.iqn, st.clocked_on, st.next_state};
}

}  // namespace

CellSpec derive(const catalogue::Cell& row) {
  CellSpec c;
  c.name = row.name;
  c.shipped_group = row.family;
  for (auto& p : row.pins) c.pins.push_back({p.name, p.direction, p.function, p.clock});
  if (!row.state) {
    derive_comb(row, c);
  } else if (row.state->group == "ff") {
    if (!row.state->clear.empty() || !row.state->preset.empty())
      throw CatalogueError(row_tag(row) + ": clear and preset arcs are not built yet (issue 16)");
    derive_ff(row, c);
  } else {
    derive_latch(row, c);
  }
  return c;
}

const char* kind_name(Kind k) {
  switch (k) {
    case Kind::Combinational: return "combinational";
    case Kind::ClockEdge: return "clock edge";
    case Kind::SetupHold: return "setup/hold";
    case Kind::LatchSetupHold: return "latch setup/hold";
    default: return "min_pulse_width";
  }
}

namespace {
const std::vector<CellSpec>& catalogue() {
  static const std::vector<CellSpec> all = [] {
    std::vector<CellSpec> v;
    for (auto& row : catalogue::get().cells) v.push_back(derive(row));
    return v;
  }();
  return all;
}

}  // namespace

const ArcSpec& CellSpec::arc(const std::string& related) const {
  for (auto& a : arcs)
    if (a.related == related) return a;
  throw std::invalid_argument("cell " + name + " has no arc from " + related);
}

std::vector<std::string> CellSpec::inputs() const {
  std::vector<std::string> v;
  for (auto& p : pins)
    if (p.direction == "input") v.push_back(p.name);
  return v;
}

const char* table_name(bool delay, Edge e) {
  if (delay) return e == Edge::Rise ? "cell_rise" : "cell_fall";
  return e == Edge::Rise ? "rise_transition" : "fall_transition";
}

const std::array<std::string, 4>& delay_tables() {
  static const std::array<std::string, 4> t{"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  return t;
}
const CellSpec& spec(const std::string& cell) {
  for (auto& s : catalogue())
    if (s.name == cell) return s;
  throw std::invalid_argument("cell " + cell + " is not in the catalogue");
}

std::vector<std::string> cell_names() {
  std::vector<std::string> n;
  for (auto& s : catalogue()) n.push_back(s.name);
  return n;
}

std::string shipped_liberty(const std::string& family, const std::string& corner) {
  const char* fh = std::getenv("FLOW_HOME");
  if (!fh) throw kit::NoKit("nokit: FLOW_HOME is not set, no shipped Liberty to read");
  const std::string dir = std::string(fh) + "/platforms/asap7/lib/NLDM";
  const std::string prefix = "asap7sc7p5t_" + family + "_RVT_" + catalogue::get().corner(corner).nldm + "_nldm_";
  if (std::filesystem::is_directory(dir))
    for (auto& e : std::filesystem::directory_iterator(dir)) {
      const std::string f = e.path().filename().string();
      if (f.rfind(prefix, 0) == 0) return e.path().string();
    }
  throw kit::NoKit("nokit: no shipped Liberty " + prefix + "* in " + dir + " for corner " + corner + " (row of " +
                    catalogue::get().path + ")");
}

Corner corner(const std::string& name) {
  return corner_from(liberty::read_header(shipped_liberty("SEQ", name)), name);
}

Corner corner_from(const liberty::Header& h, const std::string& corner) {
  Corner c;
  c.name = corner;
  c.vdd = h.nom_voltage;
  c.temp = kit::Celsius(h.nom_temperature);
  c.in_th[0] = h.input_threshold_pct_rise / 100;
  c.in_th[1] = h.input_threshold_pct_fall / 100;
  c.out_th[0] = h.output_threshold_pct_rise / 100;
  c.out_th[1] = h.output_threshold_pct_fall / 100;
  c.slew_lo[0] = h.slew_lower_threshold_pct_rise / 100;
  c.slew_lo[1] = h.slew_lower_threshold_pct_fall / 100;
  c.slew_hi[0] = h.slew_upper_threshold_pct_rise / 100;
  c.slew_hi[1] = h.slew_upper_threshold_pct_fall / 100;
  c.derate = h.slew_derate_from_library;
  return c;
}

Grid index_of(const liberty::Table& shipped) {
  if (shipped.index_1.size() < 2 || shipped.index_2.size() < 2)
    throw std::runtime_error("shipped table is not a 2-D table; no index to characterise on");
  return {shipped.index_1, shipped.index_2};
}

Grid delay_grid(const Shipped& sh, const ArcSpec& a) {
  if (a.kind != Kind::Combinational && a.kind != Kind::ClockEdge)
    throw std::logic_error(kind_tag(a, sh.corner) + ": not a delay arc, no delay grid");
  const KindIndex ix = builder(a.kind).index(sh, a);
  return {ix.index_1, ix.index_2};
}

Characterised characterise(const Context& ctx, const CellSpec& s, const kit::CellNetlist& net, const Shipped& sh,
                           Scope scope) {
  if (sh.corner != ctx.corner.name)
    throw std::logic_error("cell " + s.name + ": shipped Liberty " + sh.path + " is of corner " + sh.corner +
                           ", the characterisation of corner " + ctx.corner.name);
  Characterised out;
  std::map<std::string, std::array<double, 2>> sum;
  std::map<std::string, int> count;
  std::vector<const ArcSpec*> all;
  for (auto& a : s.arcs) all.push_back(&a);
  if (scope == Scope::All)
    for (auto& a : s.constraints) all.push_back(&a);
  auto& ses = spice::Session::instance();
  // One book of relaxed references for the cell's constraint tables (cell/constraint.hh).
  std::map<std::string, double> references;
  Context cx = ctx;
  if (!cx.references) cx.references = &references;
  for (const ArcSpec* a : all) {
    if (a->cell != s.name) throw std::logic_error(kind_tag(*a, ctx.corner.name) + ": not an arc of " + s.name);
    const KindBuilder& b = builder(a->kind);
    const int runs0 = ses.runs();
    const double cpu0 = ses.run_cpu_s() + ses.parse_cpu_s();
    const KindIndex ix = b.index(sh, *a);
    KindOutput o = b.measure(cx, *a, net, ix);
    for (auto& g : o.groups) out.groups.push_back(std::move(g));
    // Each arc's mean pin charge; a pin several arcs measured (a latch's D: closed by CLK->Q,
    // open by D->Q) gets the largest, per edge, as the kit writes its capacitance (the top of its
    // capacitance range): the load STA must assume.
    for (auto& [pin, v] : o.cap_sum) {
      const int n = o.cap_count.at(pin);
      for (int e = 0; e < 2; ++e) {
        const double mean = v[e] / n;
        if (!count.count(pin) || mean > sum[pin][e]) sum[pin][e] = mean;
      }
      count[pin] = 1;
    }
    for (auto& [pin, v] : o.max_transition) out.max_transition[pin] = v;
    for (auto& [pin, v] : o.max_capacitance) out.max_capacitance[pin] = v;
    int sims = 0;
    for (auto& r : o.rows) sims += r.search.sims();
    std::ostringstream line;
    line << kind_tag(*a, ctx.corner.name) << " scenario " << ctx.scenario << ": " << kind_name(a->kind) << ", "
         << o.groups.size() << " group(s) on " << b.pin(*a) << ", " << ix.index_1.size()
         << (ix.index_2.empty() ? "" : "x" + std::to_string(ix.index_2.size())) << " points per table";
    if (!o.rows.empty()) line << ", " << o.rows.size() << " searches, " << sims << " probes";
    line << "; " << ses.runs() - runs0 << " ngspice runs, " << ses.run_cpu_s() + ses.parse_cpu_s() - cpu0
         << " CPU-s in ngspice";
    out.log.push_back(line.str());
    out.rows.insert(out.rows.end(), o.rows.begin(), o.rows.end());
  }
  for (auto& [pin, v] : sum) out.pin_cap[pin] = {v[0], v[1]};
  return out;
}

liberty::Cell to_liberty(const CellSpec& s, const Characterised& c, double area) {
  liberty::Cell cell;
  cell.name = s.name;
  cell.area = area;
  cell.pg_pins = {{"VDD", "primary_power", "VDD"}, {"VSS", "primary_ground", "VSS"}};
  cell.ff = s.ff;
  cell.latch = s.latch;
  for (auto& g : c.groups) {
    bool known = false;
    for (auto& ps : s.pins) known = known || ps.name == g.pin;
    if (!known)
      throw std::logic_error("cell " + s.name + ": a " + g.group.timing_type + " group related to " +
                             g.group.related_pin + " belongs on pin " + g.pin + ", which the cell lacks");
  }
  for (auto& ps : s.pins) {
    liberty::Pin p;
    p.name = ps.name;
    p.direction = ps.direction;
    p.function = ps.function;
    p.clock = ps.clock;
    if (const auto t = c.max_transition.find(ps.name); t != c.max_transition.end()) p.max_transition = t->second;
    if (const auto m = c.max_capacitance.find(ps.name); m != c.max_capacitance.end()) p.max_capacitance = m->second;
    for (auto& g : c.groups)
      if (g.pin == ps.name) p.timing.push_back(g.group);
    if (ps.direction == "input") {
      const auto it = c.pin_cap.find(ps.name);
      if (it == c.pin_cap.end())
        throw std::logic_error("input pin " + ps.name + " of " + s.name + " has no measured capacitance");
      p.rise_capacitance = it->second[0];
      p.fall_capacitance = it->second[1];
      p.capacitance = std::max(it->second[0], it->second[1]);  // the kit writes the larger
    }
    cell.pins.push_back(p);
  }
  return cell;
}

bool within_numerics(double reference, double value) {
  return std::fabs(value - reference) <= std::max(kNumericsRel * std::fabs(reference), kNumericsAbs);
}

}  // namespace mural::cell
