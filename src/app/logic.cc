// mural logic --run DIR --cell C --corner K [--kit K] [--cache D]
// The cell's logic confirmed from its transistor netlist by simulation (src/logic/logic_sim.hh):
// DIR/logic/<cell>_<corner>.tsv (one row per judged window and output: step, event, the inputs,
// the stored state before, expected, observed, verdict), DIR/logic/<cell>_<corner>.md (the
// summary, the capture coverage of a flop or the opening coverage of a latch, the comparison
// with the shipped library's logic and the cost) and DIR/logic/<cell>_<corner>.sp (the rendered
// deck, runnable with ngspice -b).
// Fails (exit 1) naming the cell, the corner and the input vector when the simulation
// contradicts the catalogue, and naming the pin when the shipped library's logic differs from
// the catalogue's. The catalogue is $MURAL_CATALOGUE when set (a throwaway copy for a planted
// fault), else cells/catalogue.lib.
#include <chrono>
#include <iostream>
#include <sstream>

#include "app/common.hh"
#include "catalogue/catalogue.hh"
#include "cell/library.hh"
#include "logic/logic_sim.hh"

namespace mural::app {
namespace {

// The cell, corner and file stem one mural logic run is about.
struct LogicCase {
  const catalogue::Catalogue& cat;
  const catalogue::Cell& row;
  std::string cell_name, corner_name;
  cell::Corner corner;
  std::string base;  // DIR/logic/<cell>_<corner>
};

// Where the shipped library's logic differs from the catalogue's, one message per difference.
std::vector<std::string> shipped_differences(const std::string& cell_name, const std::string& shipped_path,
                                             const std::vector<logic::Comparison>& cmp) {
  std::vector<std::string> differ;
  for (auto& k : cmp)
    if (!k.equal)
      differ.push_back("cell " + cell_name + ": catalogue and shipped " + shipped_path + " differ on " + k.what +
                       " (catalogue \"" + k.catalogue + "\", shipped \"" + k.shipped + "\"): " + k.detail);
  return differ;
}

// DIR/logic/<cell>_<corner>.tsv: one row per judged window and output.
std::string logic_tsv(const logic::Outcome& out) {
  const auto& p = out.plan;
  std::ostringstream tsv;
  tsv.precision(4);
  tsv << "step\tevent";
  for (auto& i : p.inputs) tsv << '\t' << i;
  tsv << "\tstate_before\toutput\texpected\tv_min\tv_max\tobserved\tverdict\n";
  auto lv = [](int x) { return x < 0 ? std::string("X") : std::to_string(x); };
  for (auto& r : out.rows) {
    tsv << r.check.step << '\t' << r.check.event;
    for (auto& i : p.inputs) tsv << '\t' << r.check.inputs.at(i);
    tsv << '\t' << (p.sequential ? (r.check.state_before < 0 ? "?" : std::to_string(r.check.state_before)) : "-")
        << '\t' << r.pin << '\t' << r.check.expected.at(r.pin) << '\t' << r.v_min << '\t' << r.v_max << '\t'
        << lv(r.observed) << '\t' << r.verdict() << '\n';
  }
  return tsv.str();
}

// Judged windows that agree with the catalogue.
size_t agreeing(const logic::Outcome& out) {
  size_t ok = 0;
  for (auto& r : out.rows) ok += r.ok();
  return ok;
}

// The summary's first part: the cell, corner and deck, the logic simulated, the verdict of
// the simulation with its failures and, for a flop, the capture coverage.
void md_simulation(std::ostream& md, const LogicCase& lc, const std::string& netlist, const logic::Outcome& out,
                   const std::vector<std::string>& fails) {
  const auto& p = out.plan;
  const auto& row = lc.row;
  md << "# Logic of " << lc.cell_name << " at " << lc.corner_name << " from its transistor netlist\n\n"
     << "Catalogue: `" << lc.cat.path << "` (line " << row.line << ").  Netlist: `" << netlist << "`.  Corner "
     << lc.corner_name << ": VDD " << lc.corner.vdd << " V, " << lc.corner.temp.value() << " C, model card "
     << lc.cat.corner(lc.corner_name).model_card << " of the kit.  Deck: `" << lc.base << ".sp`.\n\n"
     << kLogicRowLine << "`" << catalogue::logic_signature(row) << "`\n\n";
  if (p.sequential && !p.latch) {
    md << "ff (" << row.state->iq << ", " << row.state->iqn << "): clocked_on \"" << row.state->clocked_on
       << "\" (" << p.clock << (p.active_rise ? " rising" : " falling") << " edge captures), next_state \""
       << row.state->next_state << "\".\n\n";
  } else if (p.latch) {
    md << "latch (" << row.state->iq << ", " << row.state->iqn << "): enable \"" << row.state->clocked_on << "\" ("
       << p.clock << (p.active_rise ? " high" : " low") << " opens it), data_in \"" << row.state->next_state
       << "\".\n\n";
  }
  for (auto& op : p.outputs) md << "Output " << op << ": function \"" << row.pin(op).function << "\".\n";
  md << "\n**Simulation: " << agreeing(out) << " of " << out.rows.size() << " judged windows agree with the catalogue"
     << (fails.empty() ? "." : "; " + std::to_string(fails.size()) + " do not.") << "** A logic level is within "
     << logic::kRail * 100 << " % of VDD of a rail over the whole window (holds: the whole phase; captures, "
     << "a latch's data moves while open and combinational vectors: the last " << logic::Timing{}.check * 1e12
     << " ps of a " << logic::Timing{}.phase * 1e12 << " ps phase).\n\n";
  for (auto& f : fails) md << "- FAIL: " << f << "\n";
  if (p.latch) {
    md << "\nOpenings (enabling edges) per stored state before the edge and data vector (the de Bruijn order "
          "opens the latch on every vector after every other; `?` is the power-up state):\n\n| state before | "
          "vector | openings |\n|---|---|---|\n";
    for (auto& [k, n] : p.coverage)
      md << "| " << (k.first < 0 ? "?" : std::to_string(k.first)) << " | " << k.second << " | " << n << " |\n";
  } else if (p.sequential) {
    md << "\nCaptures per stored state before the active edge and data vector (the de Bruijn order "
          "captures every vector after every other; `?` is the power-up state):\n\n| state before | vector | captures |\n|---|---|---|\n";
    for (auto& [k, n] : p.coverage)
      md << "| " << (k.first < 0 ? "?" : std::to_string(k.first)) << " | " << k.second << " | " << n << " |\n";
  }
}

// DIR/logic/<cell>_<corner>.md: the simulation, the comparison with the shipped library's
// logic and the cost.
std::string logic_md(const LogicCase& lc, const std::string& netlist, const logic::Outcome& out,
                     const std::vector<std::string>& fails, const std::string& shipped_path,
                     const std::vector<logic::Comparison>& cmp, double wall) {
  const auto& p = out.plan;
  std::ostringstream md;
  md.precision(4);
  md_simulation(md, lc, netlist, out, fails);
  md << "\n## Against the shipped library\n\n`" << shipped_path
     << "`, read for this comparison only. Functions are compared as Boolean functions over every "
        "assignment of their variables (the shipped ff's or latch's state variables renamed onto the catalogue's by "
        "position), not as text.\n\n| what | catalogue | shipped | verdict |\n|---|---|---|---|\n";
  for (auto& k : cmp)
    md << "| " << k.what << " | " << k.catalogue << " | " << k.shipped << " | "
       << (k.equal ? "equal" : "DIFFER") << ": " << k.detail << " |\n";
  md << "\n## Cost\n\n" << out.runs << " ngspice run(s) (" << (out.cache_hit ? "cache hit" : "simulated")
     << "), " << out.cpu_s << " CPU-s in ngspice, " << wall << " s wall; " << p.checks.size()
     << " windows over " << p.tstop * 1e9 << " ns of transient.\n";
  return md.str();
}

// The error of a run whose simulation contradicts the catalogue or whose shipped logic
// differs ("" when neither).
std::string logic_failure(const LogicCase& lc, const std::vector<std::string>& fails,
                          const std::vector<std::string>& differ) {
  if (fails.empty() && differ.empty()) return "";
  std::string msg;
  if (!fails.empty())
    msg += "the simulation contradicts the catalogue " + lc.cat.path + " in " + std::to_string(fails.size()) +
           " window(s); first: " + fails.front();
  for (auto& d : differ) msg += (msg.empty() ? "" : "; ") + d;
  return msg;
}

}  // namespace

int cmd_logic(const Options& o) {
  Env env(o);
  const std::string cell_name = need(o, "cell"), corner_name = need(o, "corner");
  const auto& cat = catalogue::get();
  const auto& row = cat.cell(cell_name);  // throws naming the catalogue
  cat.corner(corner_name);
  const LogicCase lc{cat, row, cell_name, corner_name, cell::corner(corner_name),
                     env.run + "/logic/" + cell_name + "_" + corner_name};
  env.start_spice();
  const auto wall0 = std::chrono::steady_clock::now();
  const auto out = logic::simulate(row, cat.path, env.kit, lc.corner, env.cache, env.run + "/logic/failed");
  const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall0).count();
  const auto fails = logic::failures(row, corner_name, out);

  // The shipped library's logic of the same cell, family and corner: comparison only.
  const std::string shipped_path = cell::shipped_liberty(row.family, corner_name);
  const auto cmp = logic::compare_shipped(row, liberty::parse_file(shipped_path));
  const auto differ = shipped_differences(cell_name, shipped_path, cmp);
  // A failed run never replaces a good report: its files go to DIR/logic/failed/ (issue 26), and
  // the report under the cell's name stays what it was (char, check and stress refuse a report of
  // another row).
  const std::string failure = logic_failure(lc, fails, differ);
  const std::string base = failure.empty() ? lc.base : env.run + "/logic/failed/" + cell_name + "_" + corner_name;
  write_file(base + ".sp", out.job.deck());
  LogicCase written = lc;
  written.base = base;
  write_file(base + ".md", logic_md(written, env.kit.netlist_path(), out, fails, shipped_path, cmp, wall));
  write_file(base + ".tsv", logic_tsv(out));  // make's target, last

  std::cout << "logic " << cell_name << " " << corner_name << ": " << agreeing(out) << "/" << out.rows.size()
            << " windows agree, shipped logic " << (differ.empty() ? "equal" : "DIFFERS") << "; " << out.runs
            << " ngspice run(s)" << (out.cache_hit ? " (cache hit)" : "") << ", " << out.cpu_s << " CPU-s; wrote "
            << base << ".tsv, .md, .sp\n";
  if (!failure.empty())
    throw std::runtime_error(failure + " (rows in " + base + ".tsv, deck " + base + ".sp; the report " + lc.base +
                             ".tsv is left as it was)");
  return 0;
}

}  // namespace mural::app
