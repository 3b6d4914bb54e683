// Figure e: planted faults, judged against the independent reference (src/check), each by a
// value outside its tolerance on its own arc, never by a simulator error. The plants are a
// table (app::plants()): a netlist or measurement plant was characterised by the chain
// itself (`mural char --plant`), a Liberty plant edits the text the chain wrote. Each is
// judged by its own mechanism, with its own numbers:
//   values  the table values (or pin capacitances) against the reference: c-arc's gate
//   sense   the output edge the file claims against the edge the reference run produced
//   constraint values  a setup/hold plant: the independent constraint check at V +- 1 ps of the
//           planted Liberty (mural check-constraint --plant, src/check/constraint_check)
//   values against its own reference  a plant that changes what the reference must run (a
//           latch's enable inverted): the planted text against the reference mural check
//           --plant ran as the planted Liberty says (app::plant_reference_path); a point where
//           the file claims an output edge the run did not produce is outside (verify/judge.hh)
// Plants whose cell is not built in the sample (app::sample_plants) are not judged.
// The unplanted library of every cell is the control: clean on both mechanisms.
#include <cmath>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include "app/common.hh"
#include "check/constraint_check.hh"
#include "check/reference.hh"
#include "verify/constraint_gate.hh"
#include "verify/gates.hh"
#include "verify/judge.hh"

namespace mural::app {
namespace {

struct Outcome {
  std::string fault, cell, scenario, mechanism;
  int points = 0, outside = 0;
  double worst_pct = 0, worst_ps = 0;
};

Outcome tally(const std::string& fault, const std::string& cell, const std::string& scen,
              const std::string& mechanism, const std::vector<verify::Value>& v) {
  Outcome o{fault, cell, scen, mechanism};
  for (auto& x : v) {
    ++o.points;
    o.outside += !x.ok;
    if (std::isnan(x.reference)) {  // no output edge where the file claims one: no finite error
      o.worst_pct = INFINITY;
      o.worst_ps = NAN;
      continue;
    }
    if (std::fabs(x.rel()) * 100 > std::fabs(o.worst_pct)) {
      o.worst_pct = x.rel() * 100;
      o.worst_ps = x.err() * (x.table.find("capacitance") != std::string::npos ? 1e15 : 1e12);
    }
  }
  return o;
}

Outcome tally_sense(const std::string& fault, const std::string& cell, const std::string& scen,
                    const std::vector<verify::Sense>& s) {
  Outcome o{fault, cell, scen, "sense"};
  for (auto& x : s) ++o.points, o.outside += !x.ok;
  o.worst_pct = o.points ? 100.0 * o.outside / o.points : 0;  // share of edges against the claim
  return o;
}

// Values and pins as one mechanism: a table value or a pin capacitance outside its bound.
std::vector<verify::Value> values_and_pins(const verify::CellJudgement& j) {
  auto v = j.values;
  v.insert(v.end(), j.pins.begin(), j.pins.end());
  return v;
}

// A constraint plant (issue 8): the constraint check of the planted Liberty (mural
// check-constraint --plant, run by make), each point met on both sides or not; caught when
// one is not. No result, or one of another plant, is not caught.
Outcome constraint_outcome(const std::string& run, const Plant& p) {
  Outcome o{p.name, p.cell, p.scenario, "constraint values"};
  const std::string f = check::plant_constraint_path(run, p.name, p.cell, home_corner(), p.scenario);
  if (!std::ifstream(f)) return o;
  const auto r = check::read_constraint(f);
  if (r.header.count("plant") == 0 || r.header.at("plant") != p.name) return o;
  std::map<std::string, std::vector<check::ConstraintRow>> by_table;
  for (auto& x : r.rows) by_table[x.table_key()].push_back(x);
  std::map<std::string, std::set<std::string>> levels;  // each table's expected levels, from the cell's arcs
  for (auto& tb : check::constraint_tables(cell::spec(p.cell))) levels[tb.name()] = tb.levels();
  for (auto& [key, rows] : by_table) {
    if (!levels.count(key)) continue;  // not a table of the cell (cannot be met)
    const auto s = verify::summarise_constraint(rows, levels.at(key));
    o.points += s.points;
    o.outside += s.points - s.met;
  }
  o.worst_pct = o.points ? 100.0 * o.outside / o.points : 0;  // share of points not met
  return o;
}

// A Liberty text of `cell` judged against the reference of `scen` (check::reference_path), or
// the one at `ref_path`.
verify::CellJudgement judge_text(const std::string& run, const std::string& text, const std::string& name,
                                 const std::string& cell, const std::string& scen, const std::string& ref_path = "") {
  const auto lib = liberty::parse_text(text, name);
  const auto ref = check::read_reference(ref_path.empty() ? check::reference_path(run, cell, home_corner(), scen) : ref_path);
  return verify::judge_cell(lib, cell::spec(cell), ref, scen);
}

using Row = std::pair<Outcome, std::string>;  // outcome, verdict

// The unplanted library of a cell: values and sense together, clean or CONTROL FAILS.
Row control_row(const std::string& run, const std::string& cell) {
  const auto j = judge_text(run, read_file(lib_path(run, cell, "fresh")), lib_path(run, cell, "fresh"), cell, "fresh");
  const Outcome v = tally("control " + cell, cell, "fresh", "values", values_and_pins(j));
  const Outcome s = tally_sense("control " + cell, cell, "fresh", j.senses);
  Outcome both = v;
  both.mechanism = "values+sense";
  both.points += s.points;
  both.outside += s.outside;
  return {both, verify::control_clean(both.outside) ? "clean" : "CONTROL FAILS"};
}

// A plant's rows: the mechanism that must catch it (caught or NOT CAUGHT), and for a netlist,
// measurement or Liberty plant the other mechanism beside it (shown).
std::vector<Row> plant_rows(const std::string& run, const Plant& p) {
  if (check::is_constraint_plant(p.name)) {
    const Outcome c = constraint_outcome(run, p);
    return {{c, verify::fault_caught(c.outside) ? "caught" : "NOT CAUGHT"}};
  }
  const std::string src = p.where == Plant::Liberty ? lib_path(run, p.cell, p.scenario) : plant_lib_path(run, p);
  std::string text = read_file(src);
  if (p.where == Plant::Liberty) text = planted_liberty(p, text, src);
  // A plant with a reference of its own is judged against that reference; none is not caught.
  std::string ref_path;
  if (is_reference_plant(p.name)) {
    ref_path = plant_reference_path(run, p);
    if (!std::ifstream(ref_path)) return {{Outcome{p.name, p.cell, p.scenario, "values"}, "NOT CAUGHT"}};
    const auto r = check::read_reference(ref_path);
    if (!r.header.count("plant") || r.header.at("plant") != p.name)
      return {{Outcome{p.name, p.cell, p.scenario, "values"}, "NOT CAUGHT"}};
  }
  const auto j = judge_text(run, text, src + " (" + p.name + ")", p.cell, p.scenario, ref_path);
  // Each plant is judged by the mechanism that must catch it; the other is shown beside it.
  const Outcome values = tally(p.name, p.cell, p.scenario, "values", values_and_pins(j));
  const Outcome sense = tally_sense(p.name, p.cell, p.scenario, j.senses);
  const bool by_sense = p.name == "timing-sense-positive";
  const Outcome& main = by_sense ? sense : values;
  std::vector<Row> rows{{main, verify::fault_caught(main.outside) ? "caught" : "NOT CAUGHT"}};
  Outcome other = by_sense ? values : sense;
  other.fault = p.name + " (" + other.mechanism + ", shown)";
  rows.push_back({other, "shown"});
  return rows;
}

}  // namespace

int cmd_faults(const Options& o) {
  const std::string run = need(o, "run"), sample = get(o, "sample", "all");
  if (sample != "all" && sample != "ci") throw std::invalid_argument("--sample is all or ci, not " + sample);
  std::vector<Row> rows;
  for (const auto& cell : control_cells(sample == "ci")) rows.push_back(control_row(run, cell));
  for (const auto& p : sample_plants(sample == "ci"))
    for (auto& r : plant_rows(run, p)) rows.push_back(r);
  std::ostringstream tsv;
  tsv << "fault\tcell\tscenario\tmechanism\tpoints\toutside\tworst_err_pct\tworst_err_ps_or_ff\tverdict\n";
  int bad = 0;
  for (auto& [x, verdict] : rows) {
    bad += verdict == "NOT CAUGHT" || verdict == "CONTROL FAILS";
    tsv << x.fault << '\t' << x.cell << '\t' << x.scenario << '\t' << x.mechanism << '\t' << x.points << '\t'
        << x.outside << '\t' << x.worst_pct << '\t' << x.worst_ps << '\t' << verdict << '\n';
  }
  write_file(run + "/faults/faults.tsv", tsv.str());
  std::cout << tsv.str();
  // The table is the result; mural verify judges it (figure e) against UNMET.md.
  std::cout << (bad ? "faults: " + std::to_string(bad) + " not as expected\n" : "faults: all caught, controls clean\n");
  return 0;
}

}  // namespace mural::app
