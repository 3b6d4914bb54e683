// Judging a Liberty file against the independent reference (src/check), by a value outside
// its tolerance on its own arc, never by a simulator error:
//   values      the table values (or pin capacitances) against the reference: c-arc's gate
//   sense       the output edge the file claims against the edge the reference run produced
//   constraint  the independent constraint check at V +- 1 ps of the values the file holds
//               (mural check-constraint --lib FILE --out F), each point met on both sides or not
// mural judge judges any one file so (tests/plants/run_plant.sh judges planted copies with it);
// mural faults judges the chain's own home-corner fresh library of every cell (the controls,
// which must be within on both values and sense). Figure e of mural verify reads both.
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

// The constraint check's result file of one cell (check::read_constraint): every table of the
// cell's arcs in it summarised; a point not met on both sides is outside.
Outcome constraint_outcome(const std::string& f, const std::string& cell, const std::string& scen) {
  Outcome o{f, cell, scen, "constraint"};
  const auto r = check::read_constraint(f);
  std::map<std::string, std::vector<check::ConstraintRow>> by_table;
  for (auto& x : r.rows) by_table[x.table_key()].push_back(x);
  std::map<std::string, std::set<std::string>> levels;  // each table's expected levels, from the cell's arcs
  for (auto& tb : check::constraint_tables(cell::spec(cell))) levels[tb.name()] = tb.levels();
  for (auto& [key, rows] : by_table) {
    if (!levels.count(key)) throw std::runtime_error(f + ": table " + key + " is not a constraint table of " + cell);
    const auto s = verify::summarise_constraint(rows, levels.at(key));
    o.points += s.points;
    o.outside += s.points - s.met;
  }
  if (o.points == 0) throw std::runtime_error(f + ": no constraint point of " + cell + " checked");
  o.worst_pct = 100.0 * o.outside / o.points;  // share of points not met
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

// A file's rows: values and pins as one mechanism, and the sense.
std::vector<Outcome> judge_rows(const std::string& run, const std::string& lib, const std::string& cell,
                                const std::string& scen, const std::string& ref) {
  const auto j = judge_text(run, read_file(lib), lib, cell, scen, ref);
  return {tally(lib, cell, scen, "values", values_and_pins(j)), tally_sense(lib, cell, scen, j.senses)};
}

const char* kHead = "lib\tcell\tscenario\tmechanism\tpoints\toutside\tworst_err_pct\tworst_err_ps_or_ff\tverdict\n";

void put(std::ostream& tsv, const Outcome& x, const std::string& verdict) {
  tsv << x.fault << '\t' << x.cell << '\t' << x.scenario << '\t' << x.mechanism << '\t' << x.points << '\t' << x.outside
      << '\t' << x.worst_pct << '\t' << x.worst_ps << '\t' << verdict << '\n';
}

}  // namespace

// mural judge --run DIR --cell C --scenario S (--lib FILE [--ref REF] | --constraint FILE) --out OUT
int cmd_judge(const Options& o) {
  const std::string run = need(o, "run"), cell = need(o, "cell"), scen = need(o, "scenario");
  std::vector<Outcome> rows;
  if (o.count("constraint")) {
    if (o.count("lib")) throw std::invalid_argument("--lib and --constraint: judge one of them");
    rows.push_back(constraint_outcome(o.at("constraint"), cell, scen));
  } else {
    rows = judge_rows(run, need(o, "lib"), cell, scen, get(o, "ref", ""));
  }
  std::ostringstream tsv;
  tsv << kHead;
  for (auto& x : rows) put(tsv, x, verify::fault_caught(x.outside) ? "OUTSIDE" : "within");
  write_file(need(o, "out"), tsv.str());
  std::cout << tsv.str();
  return 0;
}

// mural faults --run DIR [--sample all|ci]: the controls, faults/controls.tsv.
int cmd_faults(const Options& o) {
  const std::string run = need(o, "run"), sample = get(o, "sample", "all");
  if (sample != "all" && sample != "ci") throw std::invalid_argument("--sample is all or ci, not " + sample);
  std::ostringstream tsv;
  tsv << kHead;
  int bad = 0;
  for (const auto& cell : control_cells(sample == "ci")) {
    const auto r = judge_rows(run, lib_path(run, cell, "fresh"), cell, "fresh", "");
    Outcome both = r[0];
    both.fault = "control " + cell;
    both.mechanism = "values+sense";
    both.points += r[1].points;
    both.outside += r[1].outside;
    const bool clean = verify::control_clean(both.outside);
    bad += !clean;
    put(tsv, both, clean ? "clean" : "CONTROL FAILS");
  }
  write_file(run + "/faults/controls.tsv", tsv.str());
  std::cout << tsv.str() << (bad ? "faults: " + std::to_string(bad) + " control(s) not clean\n" : "faults: controls clean\n");
  return 0;
}

}  // namespace mural::app
