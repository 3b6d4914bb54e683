// mural verify, constraint tables (issue 8, items 3 and 5):
//   tables  every constraint table the catalogue expects (setup_rising and hold_rising,
//           rise_constraint and fall_constraint, on the data pin; min_pulse_width on the clock
//           pin) is in the Liberty of every scenario, on the shipped table's index
//   d       fresh: each against the shipped table at the shipped index points (min_pulse_width:
//           the larger of the kit's when-conditioned groups), |ours - shipped| normalised by the
//           shipped CLK->Q delay at the same clock slew and the smallest load (mean of cell_rise
//           and cell_fall), median per table <= 10 % (verify/gates.hh); median and max |diff|
//           in ps reported.
// The expected set comes from the cell specs (every rising-edge arc), never from the file.
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <sstream>

#include "app/common.hh"
#include "check/constraint_check.hh"
#include "catalogue/catalogue.hh"
#include "verify/gates.hh"

namespace fs = std::filesystem;

namespace mural::app {
namespace {

struct Expected {
  std::string pin, timing_type, table, related;
};

// Every constraint table the spec's constraint arcs give: setup_<edge> and hold_<edge> of each
// constrained pin (a flop's active edge, a latch's closing edge), rise_constraint and
// fall_constraint each; min_pulse_width of the clock, both tables for a flop, the pulse that
// opens and closes a latch only. The same set the constraint check judges
// (check::constraint_tables).
std::vector<Expected> expected_tables(const cell::CellSpec& spec) {
  std::vector<Expected> e;
  for (const auto& tb : check::constraint_tables(spec)) e.push_back({tb.pin, tb.timing_type, tb.table, tb.related});
  return e;
}

std::string f3(double v) {
  std::ostringstream o;
  o.precision(3);
  o << v;
  return o.str();
}

// The shipped table (min_pulse_width: the larger value of the kit's groups at every point).
liberty::Table shipped_table(const ArcRun& a, const liberty::Header& sh, const Expected& x) {
  const auto groups = liberty::read_timing_arcs(a.shipped, sh, a.spec.name, x.pin, x.related, x.timing_type);
  liberty::Table out;
  for (const auto& g : groups) {
    const auto it = g.tables.find(x.table);
    if (it == g.tables.end())
      throw std::runtime_error(a.shipped_path + ": " + a.spec.name + " " + x.pin + " " + x.timing_type + " has no " +
                               x.table);
    if (out.values.size() == 0) out = it->second;
    else if (it->second.index_1 != out.index_1 || it->second.index_2 != out.index_2)
      throw std::runtime_error(a.shipped_path + ": " + a.spec.name + " " + x.timing_type + " groups differ in index");
    else out.values = out.values.cwiseMax(it->second.values);
  }
  return out;
}

// One flop build: every expected table present on the shipped index; fresh: d against shipped.
void verify_build_constraints(const std::string& run, const catalogue::Build& b, const JudgeFn& judge) {
  const auto& spec = cell::spec(b.cell);
  const auto expected = expected_tables(spec);
  const std::string where = b.cell + " " + b.corner;
  ArcRun a;
  try {
    a = prepare(b.cell, b.corner);
  } catch (const std::exception& e) {
    judge("tables", false, where + ": no shipped library: " + e.what());
    return;
  }
  const auto sh = liberty::read_header(a.shipped);
  const std::string lp = lib_path(run, b.cell, b.corner, b.scenario);
  liberty::Group lib;
  try {
    if (!fs::exists(lp)) throw std::runtime_error("no Liberty " + lp);
    lib = liberty::parse_file(lp);
  } catch (const std::exception& e) {
    for (auto& x : expected)
      judge("tables", false, where + " " + x.pin + " " + x.timing_type + " " + x.table + " " + b.scenario + ": " + e.what());
    return;
  }
  const auto h = liberty::read_header(lib);
  for (auto& x : expected) {
    const std::string key = where + " " + x.pin + " " + x.timing_type + " " + x.table + " " + b.scenario;
    try {
      const auto t = liberty::read_timing_table(lib, h, b.cell, x.pin, x.related, x.timing_type, x.table);
      const auto ship = shipped_table(a, sh, x);
      auto same = [](const std::vector<double>& u, const std::vector<double>& v) {
        if (u.size() != v.size()) return false;
        for (size_t i = 0; i < u.size(); ++i)
          if (std::fabs(u[i] - v[i]) > 1e-6 * std::fabs(v[i])) return false;
        return true;
      };
      bool finite = true;
      for (long i = 0; i < t.values.size(); ++i) finite = finite && std::isfinite(t.values.data()[i]);
      judge("tables", same(t.index_1, ship.index_1) && same(t.index_2, ship.index_2) && finite,
            key + ": " + std::to_string(t.values.rows()) + "x" + std::to_string(t.values.cols()) +
                " values on the shipped index (" + std::to_string(ship.index_1.size()) +
                (ship.index_2.empty() ? "" : "x" + std::to_string(ship.index_2.size())) + ")" +
                (finite ? "" : ", NOT FINITE"));
    } catch (const std::exception& e) {
      judge("tables", false, key + ": " + e.what());
    }
  }
  if (b.scenario != "fresh") return;
  // d: against the shipped tables, normalised by the shipped CLK->Q delay.
  try {
    const auto& edge = spec.arcs.at(0);
    const auto ckq = liberty::read_timing_arc(a.shipped, sh, b.cell, edge.output, edge.related, timing_type_arg(edge));
    const auto& cr = ckq.tables.at("cell_rise");
    const auto& cf = ckq.tables.at("cell_fall");
    const double load = cr.index_2.front();
    auto clk_to_q = [&](double clock_slew) { return 0.5 * (cr.lookup(clock_slew, load) + cf.lookup(clock_slew, load)); };
    for (auto& x : expected) {
      const std::string key = where + " " + x.pin + " " + x.timing_type + " " + x.table;
      try {
        const auto ours = liberty::read_timing_table(lib, h, b.cell, x.pin, x.related, x.timing_type, x.table);
        const auto ship = shipped_table(a, sh, x);
        const bool mpw = x.timing_type == "min_pulse_width";
        std::vector<double> norm, diff;
        for (size_t i = 0; i < ship.index_1.size(); ++i)
          for (size_t j = 0; j < std::max<size_t>(1, ship.index_2.size()); ++j) {
            const double s1 = ship.index_1[i], s2 = mpw ? 0 : ship.index_2[j];
            const double o = ours.lookup(s1, s2), s = ship.values(i, j);
            norm.push_back(verify::constraint_error(s, o, clk_to_q(mpw ? s1 : s2)));
            diff.push_back(o - s);
          }
        const size_t need = ship.index_1.size() * std::max<size_t>(1, ship.index_2.size());
        double mx = 0, mxd = 0;
        for (double v : norm) mx = std::max(mx, v);
        for (double v : diff) mxd = std::max(mxd, std::fabs(v));
        judge("d", norm.size() >= need && verify::constraint_median_ok(norm),
              key + " vs shipped (" + std::to_string(norm.size()) + " values" +
                  (mpw ? ", the larger of the kit's when-groups" : "") + "): median |diff| / shipped CLK->Q " +
                  f3(verify::median_abs(norm) * 100) + " %, max " + f3(mx * 100) + " %; median |diff| " +
                  f3(verify::median_abs(diff) * 1e12) + " ps, max " + f3(mxd * 1e12) + " ps");
      } catch (const std::exception& e) {
        judge("d", false, key + ": no comparison with the shipped table: " + e.what());
      }
    }
  } catch (const std::exception& e) {
    judge("d", false, where + " constraint tables: " + e.what());
  }
}

}  // namespace

void verify_constraints(const std::string& run, const std::vector<catalogue::Build>& builds, const JudgeFn& judge) {
  for (const auto& b : builds)
    if (!cell::spec(b.cell).constraints.empty()) verify_build_constraints(run, b, judge);
}

}  // namespace mural::app
