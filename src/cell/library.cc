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

const std::vector<CellSpec>& catalogue() {
  static const std::vector<CellSpec> all = [] {
    std::vector<CellSpec> v;
    CellSpec inv;
    inv.name = "INVx1_ASAP7_75t_R";
    inv.pins = {{"A", "input", "", false}, {"Y", "output", "!A", false}};
    inv.arc = {inv.name, "A", "Y", "negative_unate", "combinational", Kind::Combinational, ""};
    inv.shipped_group = "INVBUF";
    v.push_back(inv);
    CellSpec dff;
    dff.name = "DFFHQNx1_ASAP7_75t_R";
    dff.pins = {{"CLK", "input", "", true}, {"D", "input", "", false}, {"QN", "output", "IQN", false}};
    dff.arc = {dff.name, "CLK", "QN", "non_unate", "rising_edge", Kind::RisingEdge, "D"};
    dff.ff = liberty::Ff{"IQN", "IQNN", "CLK", "!D"};
    dff.shipped_group = "SEQ";
    v.push_back(dff);
    return v;
  }();
  return all;
}

const char* table_name(bool delay, Edge e) {
  if (delay) return e == Edge::Rise ? "cell_rise" : "cell_fall";
  return e == Edge::Rise ? "rise_transition" : "fall_transition";
}

}  // namespace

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
  c.temp_c = h.nom_temperature;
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

Grid choose_grid(const liberty::Table& shipped) {
  if (shipped.index_1.size() < 6 || shipped.index_2.size() < 6)
    throw std::runtime_error("shipped table has fewer than 6 points per axis; cannot place the grid");
  Grid g;
  // Slews 2nd/4th/6th point, loads 1st/3rd/5th: the pipeline's inverter-to-inverter
  // loads (about 1.6 fF with its wire) then fall inside the grid, not below it.
  for (size_t i : {1, 3, 5}) g.slews.push_back(shipped.index_1[i]);
  for (size_t i : {0, 2, 4}) g.loads.push_back(shipped.index_2[i]);
  return g;
}

Characterised characterise(const Context& ctx, const CellSpec& s, const kit::CellNetlist& net, const Grid& g) {
  Characterised out;
  out.arc.related_pin = s.arc.related;
  out.arc.timing_sense = s.arc.timing_sense;
  out.arc.timing_type = s.arc.timing_type;
  for (bool delay : {true, false})
    for (Edge e : kEdges) {
      auto& t = out.arc.tables[table_name(delay, e)];
      t.index_1 = g.slews;
      t.index_2 = g.loads;
      t.values = Eigen::MatrixXd::Zero(g.slews.size(), g.loads.size());
    }
  std::vector<Point> pts;
  for (double sl : g.slews)
    for (double ld : g.loads) pts.push_back({sl, ld});
  const auto ms = simulate_all(ctx, s.arc, net, pts, true);
  const int n = static_cast<int>(pts.size());
  for (int k = 0; k < n; ++k) {
    const size_t i = k / g.loads.size(), j = k % g.loads.size();
    const Measured& m = ms[k];
    for (Edge e : kEdges) {
      out.arc.tables[table_name(true, e)].values(i, j) = m.delay[idx(e)];
      out.arc.tables[table_name(false, e)].values(i, j) = m.transition[idx(e)];
      out.related_cap[idx(e)] += m.related_cap[idx(e)];
      out.data_cap[idx(e)] += m.data_cap[idx(e)];
    }
  }
  for (Edge e : kEdges) {
    out.related_cap[idx(e)] /= n;
    out.data_cap[idx(e)] /= n;
  }
  return out;
}

liberty::Cell to_liberty(const CellSpec& s, const Characterised& c, double area, double max_cap) {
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
    const double* cap = ps.name == s.arc.related ? c.related_cap : (ps.name == s.arc.data ? c.data_cap : nullptr);
    if (ps.direction == "input") {
      if (!cap) throw std::logic_error("input pin " + ps.name + " of " + s.name + " has no measured capacitance");
      p.rise_capacitance = cap[0];
      p.fall_capacitance = cap[1];
      p.capacitance = 0.5 * (cap[0] + cap[1]);
    }
    if (ps.name == s.arc.output) {
      p.max_capacitance = max_cap;
      p.timing.push_back(c.arc);
    }
    cell.pins.push_back(p);
  }
  return cell;
}

bool within_direct(const Check& c) {
  return std::fabs(c.abs_err()) <= std::max(0.05 * std::fabs(c.reference), 2e-12);
}

bool within_numerics(double reference, double value) {
  return std::fabs(value - reference) <= std::max(kNumericsRel * std::fabs(reference), kNumericsAbs);
}

std::vector<Point> validation_points(const Grid& g, int n, unsigned seed) {
  std::mt19937 rng(seed);
  std::uniform_real_distribution<double> u(0.0, 1.0);
  auto draw = [&](const std::vector<double>& axis) {
    const double lo = std::log(axis.front()), hi = std::log(axis.back());
    while (true) {
      const double x = std::exp(lo + (hi - lo) * u(rng));
      bool on_grid = false;
      for (double a : axis) on_grid |= std::fabs(x / a - 1) < 0.05;
      if (!on_grid) return x;
    }
  };
  std::vector<Point> pts;
  for (int i = 0; i < n; ++i) {
    const double s = draw(g.slews);
    pts.push_back({s, draw(g.loads)});
  }
  return pts;
}

std::vector<Check> compare_direct(const CellSpec& s, const liberty::TimingArc& model, const std::vector<Measured>& direct,
                                  const std::string& scenario) {
  std::vector<Check> out;
  const std::string arc = s.arc.related + "->" + s.arc.output;
  for (const Measured& m : direct)
    for (Edge in_e : kEdges) {
      // The edge the circuit really produced, and the edge the model's timing_sense claims.
      Edge actual = in_e, claimed = in_e;
      if (s.arc.kind == Kind::Combinational) {
        actual = s.arc.output_edge(in_e);
        ArcSpec as_read = s.arc;
        as_read.timing_sense = model.timing_sense;
        claimed = as_read.output_edge(in_e);
      }
      for (bool delay : {true, false}) {
        const auto it = model.tables.find(table_name(delay, claimed));
        if (it == model.tables.end())
          throw std::runtime_error(s.name + " " + arc + ": model lacks " + table_name(delay, claimed));
        Check c{s.name, arc, table_name(delay, actual), scenario, "direct", m.p.slew, m.p.load,
                delay ? m.delay[idx(actual)] : m.transition[idx(actual)], it->second.lookup(m.p.slew, m.p.load)};
        out.push_back(c);
      }
    }
  return out;
}

std::vector<Check> compare_shipped(const CellSpec& s, const liberty::TimingArc& ours, const liberty::TimingArc& shipped) {
  std::vector<Check> out;
  const std::string arc = s.arc.related + "->" + s.arc.output;
  for (auto& [name, t] : ours.tables) {
    const auto it = shipped.tables.find(name);
    if (it == shipped.tables.end()) throw std::runtime_error(s.name + " " + arc + ": shipped Liberty lacks " + name);
    for (int i = 0; i < t.values.rows(); ++i)
      for (int j = 0; j < t.values.cols(); ++j)
        out.push_back({s.name, arc, name, "fresh", "shipped", t.index_1[i], t.index_2[j],
                       it->second.lookup(t.index_1[i], t.index_2[j]), t.values(i, j)});
  }
  return out;
}

std::string checks_tsv_header() {
  return "against\tcell\tarc\ttable\tscenario\tslew_ps\tload_ff\treference_ps\tmodel_ps\terr_ps\terr_pct\n";
}

std::string to_tsv(const Check& c) {
  std::ostringstream o;
  o.precision(6);
  o << c.against << '\t' << c.cell << '\t' << c.arc << '\t' << c.table << '\t' << c.scenario << '\t' << c.slew * 1e12
    << '\t' << c.load * 1e15 << '\t' << c.reference * 1e12 << '\t' << c.model * 1e12 << '\t' << c.abs_err() * 1e12
    << '\t' << c.rel_err() * 100 << '\n';
  return o.str();
}

std::vector<Check> read_checks(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw std::runtime_error("cannot read checks " + path);
  std::vector<Check> out;
  std::string line;
  std::getline(f, line);  // header
  while (std::getline(f, line)) {
    if (line.empty()) continue;
    std::istringstream in(line);
    Check c;
    std::string slew, load, ref, model, e1, e2;
    std::getline(in, c.against, '\t');
    std::getline(in, c.cell, '\t');
    std::getline(in, c.arc, '\t');
    std::getline(in, c.table, '\t');
    std::getline(in, c.scenario, '\t');
    in >> c.slew >> c.load >> c.reference >> c.model;
    c.slew *= 1e-12;
    c.load *= 1e-15;
    c.reference *= 1e-12;
    c.model *= 1e-12;
    out.push_back(c);
  }
  return out;
}

}  // namespace mural::cell
