// mural list: the catalogue's rows for make and the tests, so that no cell, corner or
// scenario list is ever copied.
//   mural list --what cells|corners|scenarios|builds|libsets|arcs|make [--corner C] [--sample all|ci] [--cell C]
// `make` prints Makefile variables: MURAL_CELLS, MURAL_CORNERS, MURAL_SCENARIOS_<corner>,
// MURAL_CELLS_<corner>, MURAL_FLOPS and MURAL_BUILDS (cell:corner:scenario words).
#include <algorithm>
#include <iostream>
#include <map>

#include "app/common.hh"
#include "catalogue/catalogue.hh"
#include "cell/library.hh"

namespace mural::app {

namespace {
std::string words(const std::vector<std::string>& v) {
  std::string s;
  for (auto& x : v) s += (s.empty() ? "" : " ") + x;
  return s;
}
}  // namespace

int cmd_list(const Options& o) {
  const auto& cat = catalogue::get();
  const std::string what = need(o, "what");
  const std::string corner = get(o, "corner", "");
  const std::string sample = get(o, "sample", "all");
  if (sample != "all" && sample != "ci") throw std::invalid_argument("--sample is all or ci, not " + sample);
  const bool ci = sample == "ci";
  if (!corner.empty()) cat.corner(corner);  // throws naming the catalogue
  std::vector<std::string> out;
  if (what == "cells") {
    for (auto& c : cat.cells)
      for (auto& k : c.corners)
        if (corner.empty() ? k == c.corners.front() : k == corner) out.push_back(c.name);
  } else if (what == "corners") {
    out = cat.corner_names();
  } else if (what == "scenarios") {
    for (auto& k : cat.corners)
      if (corner.empty() || k.name == corner)
        for (auto& s : k.scenarios)
          if (std::find(out.begin(), out.end(), s) == out.end()) out.push_back(s);
  } else if (what == "builds") {
    for (auto& b : cat.builds(ci))
      if (corner.empty() || b.corner == corner) out.push_back(b.cell + ":" + b.corner + ":" + b.scenario);
  } else if (what == "libsets") {  // corner:scenario of every merged library
    for (auto& b : cat.builds(ci)) {
      const std::string w = b.corner + ":" + b.scenario;
      if ((corner.empty() || b.corner == corner) && std::find(out.begin(), out.end(), w) == out.end()) out.push_back(w);
    }
  } else if (what == "arcs") {
    const auto& s = cell::spec(need(o, "cell"));
    for (auto* list : {&s.arcs, &s.constraints})
      for (auto& a : *list) {
        std::string ties;
        for (auto& [p, l] : a.ties) ties += " " + p + "=" + std::to_string(l);
        std::cout << cell::kind_name(a.kind) << "\t" << a.related << "\t" << (a.kind == cell::Kind::SetupHold ? a.data : a.output)
                  << "\t" << a.timing_type << "\t" << a.timing_sense << "\tties:" << (ties.empty() ? " none" : ties) << "\n";
      }
    return 0;
  } else if (what == "make") {
    std::cout << "# written by mural list --what make --sample " << sample << " from " << cat.path << "\n";
    std::vector<std::string> cells, builds, flop_builds, sets;
    std::map<std::string, std::vector<std::string>> set_cells;
    for (auto& x : cat.builds(ci)) {
      const std::string w = x.cell + ":" + x.corner + ":" + x.scenario, set = x.corner + ":" + x.scenario;
      builds.push_back(w);
      if (cat.cell(x.cell).state) flop_builds.push_back(w);
      if (std::find(cells.begin(), cells.end(), x.cell) == cells.end()) cells.push_back(x.cell);
      if (!set_cells.count(set)) sets.push_back(set);
      set_cells[set].push_back(x.cell);
    }
    std::cout << "MURAL_CELLS := " << words(cells) << "\n"
              << "MURAL_CORNERS := " << words(cat.corner_names()) << "\n"
              << "MURAL_HOME := " << cat.corners.at(0).name << "\n"
              << "MURAL_HOME_SCENARIOS := " << words(cat.corners.at(0).scenarios) << "\n"
              << "MURAL_BUILDS := " << words(builds) << "\n"
              << "MURAL_FLOP_BUILDS := " << words(flop_builds) << "\n"
              << "MURAL_LIBSETS := " << words(sets) << "\n";
    for (auto& set : sets) {
      std::string v = set;
      v[v.find(':')] = '_';
      std::cout << "MURAL_LIBCELLS_" << v << " := " << words(set_cells[set]) << "\n";
    }
    return 0;
  } else {
    throw std::invalid_argument("mural list --what " + what + ": cells, corners, scenarios, builds, arcs or make");
  }
  for (auto& x : out) std::cout << x << "\n";
  return 0;
}

}  // namespace mural::app
