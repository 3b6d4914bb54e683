// mural list: the catalogue's rows for make and the tests, so that no cell, corner or
// scenario list is ever copied.
//   mural list --what cells|corners|scenarios|builds|libsets|cellcorners|arcs|make|sta|bench [--corner C] [--sample all|ci] [--cell C]
// `make` prints Makefile variables: MURAL_CELLS, MURAL_CORNERS, MURAL_SCENARIOS_<corner>,
// MURAL_CELLS_<corner>, MURAL_FLOPS and MURAL_BUILDS (cell:corner:scenario words).
#include <algorithm>
#include <cmath>
#include <iostream>
#include <filesystem>
#include <map>

#include "app/common.hh"
#include "catalogue/catalogue.hh"
#include "cell/library.hh"
#include "cell/kinds/kind.hh"

namespace mural::app {
namespace fs = std::filesystem;

namespace {
std::string words(const std::vector<std::string>& v) {
  std::string s;
  for (auto& x : v) s += (s.empty() ? "" : " ") + x;
  return s;
}
}  // namespace

namespace {

// Every row word of one kind, in catalogue order, without repeats.
std::vector<std::string> rows(const catalogue::Catalogue& cat, const std::string& what, const std::string& corner, bool ci) {
  std::vector<std::string> out;
  auto add = [&](const std::string& w) {
    if (std::find(out.begin(), out.end(), w) == out.end()) out.push_back(w);
  };
  if (what == "corners") return cat.corner_names();
  if (what != "cells" && what != "scenarios" && what != "builds" && what != "libsets" && what != "cellcorners")
    throw std::invalid_argument("mural list --what " + what +
                                ": cells, corners, scenarios, builds, libsets, cellcorners, arcs, make or sta");
  for (auto& b : cat.builds(ci)) {
    if (!corner.empty() && b.corner != corner) continue;
    if (what == "cells") add(b.cell);
    if (what == "scenarios") add(b.scenario);
    if (what == "builds") add(b.cell + ":" + b.corner + ":" + b.scenario);
    if (what == "libsets") add(b.corner + ":" + b.scenario);
    if (what == "cellcorners") add(b.cell + ":" + b.corner);
  }
  return out;
}

void print_arcs(const cell::CellSpec& s) {
  for (auto* list : {&s.arcs, &s.constraints})
    for (auto& a : *list) {
      std::string ties;
      for (auto& [p, l] : a.ties) ties += " " + p + "=" + std::to_string(l);
      std::cout << cell::kind_name(a.kind) << "\t" << a.related << "\t"
                << (a.kind == cell::Kind::SetupHold || a.kind == cell::Kind::LatchSetupHold ? a.data : a.output) << "\t"
                << a.timing_type << "\t" << a.timing_sense << "\tties:" << (ties.empty() ? " none" : ties);
      if (a.states.size() > 1) {
        std::cout << "\tstates:";
        for (auto& st : a.states) std::cout << " {" << cell::state_text(st) << "}";
      }
      std::cout << "\n";
    }
}

// Makefile variables: MURAL_CELLS, MURAL_CORNERS, MURAL_HOME, MURAL_HOME_SCENARIOS, MURAL_BUILDS
// (cell:corner:scenario), MURAL_FLOP_BUILDS, MURAL_LIBSETS (corner:scenario) and the cells of
// each merged library (MURAL_LIBCELLS_<corner>_<scenario>).
void print_make(const catalogue::Catalogue& cat, const std::string& sample, bool ci) {
  std::vector<std::string> flop_builds;
  for (auto& x : cat.builds(ci))
    if (cat.cell(x.cell).state) flop_builds.push_back(x.cell + ":" + x.corner + ":" + x.scenario);
  std::cout << "# written by mural list --what make --sample " << sample << " from " << cat.path << "\n"
            << "MURAL_CELLS := " << words(rows(cat, "cells", "", ci)) << "\n"
            << "MURAL_CORNERS := " << words(cat.corner_names()) << "\n"
            << "MURAL_SCENARIO_ROWS := " << [&] {
                 std::vector<std::string> v;
                 for (auto& s : cat.scenarios) v.push_back(s.name);
                 return words(v);
               }() << "\n"
            << "MURAL_HOME := " << cat.corners.at(0).name << "\n"
            << "MURAL_HOME_SCENARIOS := " << words(rows(cat, "scenarios", cat.corners.at(0).name, ci)) << "\n"
            << "MURAL_BUILDS := " << words(rows(cat, "builds", "", ci)) << "\n"
            << "MURAL_FLOP_BUILDS := " << words(flop_builds) << "\n"
            << "MURAL_LIBSETS := " << words(rows(cat, "libsets", "", ci)) << "\n"
            << "MURAL_CELLCORNERS := " << words(rows(cat, "cellcorners", "", ci)) << "\n";
  std::vector<std::string> bench;
  for (auto& c : cat.cells)
    if (c.bench) bench.push_back(c.name);
  std::cout << "MURAL_BENCH_CELLS := " << words(bench) << "\n";
  std::vector<std::string> sens;
  for (auto& c : cat.cells)
    if (c.sens) sens.push_back(c.name);
  std::cout << "MURAL_SENS_CELLS := " << words(sens) << "\n";
  for (auto& set : rows(cat, "libsets", "", ci)) {
    const std::string k = set.substr(0, set.find(':')), s = set.substr(set.find(':') + 1);
    std::vector<std::string> cells;
    for (auto& b : cat.builds(ci))
      if (b.corner == k && b.scenario == s) cells.push_back(b.cell);
    std::cout << "MURAL_LIBCELLS_" << k << "_" << s << " := " << words(cells) << "\n";
  }
}

// Tcl for sta/lifetime.tcl: the home corner, its scenarios in the sample, their ages in s and
// ageing conditions ("none" when fresh), the conditions of the sample in catalogue order (the
// scenario rows' order: WC, Nom, BC) and the two scenarios mural path and mural period time.
void print_sta(const catalogue::Catalogue& cat, bool ci) {
  const auto& home = cat.corners.at(0);
  const auto scen = rows(cat, "scenarios", home.name, ci);
  std::vector<std::string> conds;
  for (auto& r : cat.scenarios)
    if (!r.condition.empty() && std::find(scen.begin(), scen.end(), r.name) != scen.end() &&
        std::find(conds.begin(), conds.end(), r.condition) == conds.end())
      conds.push_back(r.condition);
  std::cout << "set ::corner " << home.name << "\nset ::scenarios {" << words(scen) << "}\narray set ::age_s {";
  for (auto& s : scen) std::cout << (s == scen.front() ? "" : " ") << s << " " << std::llround(cat.scenario(s).age_s);
  std::cout << "}\narray set ::condition {";
  for (auto& s : scen) {
    const auto& c = cat.scenario(s).condition;
    std::cout << (s == scen.front() ? "" : " ") << s << " " << (c.empty() ? "none" : c);
  }
  std::cout << "}\nset ::conditions {" << words(conds) << "}\nset ::check_scenarios {" << words(path_scenarios())
            << "}\n";
}


// make's stamps (--rows DIR): one file per row of the catalogue, DIR/<key>.row, and one per merged
// library of the sample (DIR/libset_<corner>_<scenario>-<sample>.row: its cells), each rewritten
// only when its text changes, so a changed row makes only what depends on it out of date. A new
// stamp takes the catalogue file's time: a run written after the catalogue's last change stays
// up to date.
void write_stamps(const catalogue::Catalogue& cat, const std::string& dir, const std::string& sample, bool ci) {
  auto texts = catalogue::row_texts(cat.path);
  for (auto& set : rows(cat, "libsets", "", ci)) {
    const std::string k = set.substr(0, set.find(':')), s = set.substr(set.find(':') + 1);
    std::string cells;
    for (auto& b : cat.builds(ci))
      if (b.corner == k && b.scenario == s) cells += b.cell + "\n";
    texts["libset_" + k + "_" + s + "-" + sample] = cells;
  }
  std::string cells;
  for (auto& c : cat.cell_names()) cells += c + "\n";
  texts["cells"] = cells;  // mural kit's list
  const auto when = fs::last_write_time(cat.path);
  for (auto& [key, text] : texts) {
    const std::string path = dir + "/" + key + ".row";
    const bool existed = fs::exists(path);
    if (existed && read_file(path) == text) continue;
    write_file(path, text);
    if (!existed) fs::last_write_time(path, when);
  }
}

}  // namespace

int cmd_list(const Options& o) {
  const auto& cat = catalogue::get();
  const std::string what = need(o, "what"), corner = get(o, "corner", ""), sample = get(o, "sample", "all");
  if (sample != "all" && sample != "ci") throw std::invalid_argument("--sample is all or ci, not " + sample);
  if (!corner.empty()) cat.corner(corner);  // throws naming the catalogue
  if (what == "arcs") print_arcs(cell::spec(need(o, "cell")));
  else if (what == "sta") print_sta(cat, sample == "ci");
  else if (what == "bench")
    for (auto& c : cat.cells) {
      if (c.bench) std::cout << c.name << "\n";
    }
  else if (what == "make") print_make(cat, sample, sample == "ci");
  else
    for (auto& x : rows(cat, what, corner, sample == "ci")) std::cout << x << "\n";
  if (o.count("rows")) {
    if (what != "make") throw std::invalid_argument("--rows DIR goes with --what make");
    write_stamps(cat, o.at("rows"), sample, sample == "ci");
  }
  return 0;
}

}  // namespace mural::app
