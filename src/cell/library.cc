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

CellSpec comb(const std::string& name, const std::vector<std::string>& ins, const std::string& function,
              int non_controlling, const std::string& family, const std::string& sense = "negative_unate") {
  CellSpec c;
  c.name = name;
  for (auto& i : ins) c.pins.push_back({i, "input", "", false});
  c.pins.push_back({"Y", "output", function, false});
  for (auto& rel : ins) {
    ArcSpec a{name, rel, "Y", sense, "combinational", Kind::Combinational, "", {}};
    for (auto& other : ins)
      if (other != rel) a.ties[other] = non_controlling;
    c.arcs.push_back(a);
  }
  c.shipped_group = family;
  return c;
}

const std::vector<CellSpec>& catalogue() {
  static const std::vector<CellSpec> all = [] {
    std::vector<CellSpec> v;
    v.push_back(comb("INVx1_ASAP7_75t_R", {"A"}, "!A", 0, "INVBUF"));
    // A buffer: ABC's mappers want one (its genlib reader warns without it, and &nf, the
    // last step of Yosys's default abc -liberty script, cannot run), so Yosys maps with
    // its default script and a clean log.
    v.push_back(comb("BUFx2_ASAP7_75t_R", {"A"}, "A", 0, "INVBUF", "positive_unate"));
    // Every input pin's arc, the other input at its non-controlling level (issue 6, item 8).
    v.push_back(comb("NAND2xp33_ASAP7_75t_R", {"A", "B"}, "!(A * B)", 1, "SIMPLE"));
    v.push_back(comb("NOR2xp33_ASAP7_75t_R", {"A", "B"}, "!(A + B)", 0, "SIMPLE"));
    CellSpec dff;
    dff.name = "DFFHQNx1_ASAP7_75t_R";
    dff.pins = {{"CLK", "input", "", true}, {"D", "input", "", false}, {"QN", "output", "IQN", false}};
    dff.arcs = {{dff.name, "CLK", "QN", "non_unate", "rising_edge", Kind::RisingEdge, "D", {}}};
    dff.ff = liberty::Ff{"IQN", "IQNN", "CLK", "!D"};
    dff.shipped_group = "SEQ";
    v.push_back(dff);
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
  const std::string prefix = "asap7sc7p5t_" + family + "_RVT_" + corner + "_nldm_";
  if (std::filesystem::is_directory(dir))
    for (auto& e : std::filesystem::directory_iterator(dir)) {
      const std::string f = e.path().filename().string();
      if (f.rfind(prefix, 0) == 0) return e.path().string();
    }
  throw kit::NoKit("nokit: no shipped Liberty " + prefix + "* in " + dir);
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

Characterised characterise(const Context& ctx, const CellSpec& s, const kit::CellNetlist& net,
                           const std::vector<Grid>& grids) {
  if (grids.size() != s.arcs.size()) throw std::logic_error("characterise: one grid per arc of " + s.name);
  Characterised out;
  std::map<std::string, std::array<double, 2>> sum;
  std::map<std::string, int> count;
  for (size_t a = 0; a < s.arcs.size(); ++a) {
    const ArcSpec& arc = s.arcs[a];
    const Grid& g = grids[a];
    liberty::TimingArc ta;
    ta.related_pin = arc.related;
    ta.timing_sense = arc.timing_sense;
    ta.timing_type = arc.timing_type;
    for (auto& name : delay_tables()) {
      auto& t = ta.tables[name];
      t.index_1 = g.slews;
      t.index_2 = g.loads;
      t.values = Eigen::MatrixXd::Zero(g.slews.size(), g.loads.size());
    }
    std::vector<Point> pts;
    for (double sl : g.slews)
      for (double ld : g.loads) pts.push_back({sl, ld});
    const auto ms = simulate_all(ctx, arc, net, pts, true);
    for (size_t k = 0; k < pts.size(); ++k) {
      const size_t i = k / g.loads.size(), j = k % g.loads.size();
      const Measured& m = ms[k];
      for (Edge e : kEdges) {
        ta.tables[table_name(true, e)].values(i, j) = m.delay[idx(e)];
        ta.tables[table_name(false, e)].values(i, j) = m.transition[idx(e)];
        sum[arc.related][idx(e)] += m.related_cap[idx(e)];
        if (!arc.data.empty()) sum[arc.data][idx(e)] += m.data_cap[idx(e)];
      }
      count[arc.related]++;
      if (!arc.data.empty()) count[arc.data]++;
    }
    out.arcs.push_back(ta);
  }
  for (auto& [pin, v] : sum) out.pin_cap[pin] = {v[0] / count[pin], v[1] / count[pin]};
  return out;
}

liberty::Cell to_liberty(const CellSpec& s, const Characterised& c, double area, const std::vector<Grid>& grids) {
  liberty::Cell cell;
  cell.name = s.name;
  cell.area = area;
  cell.pg_pins = {{"VDD", "primary_power", "VDD"}, {"VSS", "primary_ground", "VSS"}};
  cell.ff = s.ff;
  for (auto& ps : s.pins) {
    liberty::Pin p;
    p.name = ps.name;
    p.direction = ps.direction;
    p.function = ps.function;
    p.clock = ps.clock;
    for (size_t a = 0; a < s.arcs.size(); ++a) {
      const ArcSpec& arc = s.arcs[a];
      if (ps.name == arc.related || ps.name == arc.data) p.max_transition = grids[a].slews.back();
      if (ps.name == arc.output) {
        p.max_capacitance = grids[a].loads.back();
        p.timing.push_back(c.arcs[a]);
      }
    }
    if (const auto t = c.pin_timing.find(ps.name); t != c.pin_timing.end())
      p.timing.insert(p.timing.end(), t->second.begin(), t->second.end());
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
