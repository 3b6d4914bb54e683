// mural list: the catalogue's rows for make and the tests, so that no cell, corner or
// scenario list is ever copied.
//   mural list cells | corners | scenarios [--corner C] | builds [--corner C] | arcs --cell C | make
// `make` prints Makefile variables: MURAL_CELLS, MURAL_CORNERS, MURAL_SCENARIOS_<corner>,
// MURAL_CELLS_<corner>, MURAL_FLOPS and MURAL_BUILDS (cell:corner:scenario words).
#include <algorithm>
#include <iostream>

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
    for (auto& b : cat.builds())
      if (corner.empty() || b.corner == corner) out.push_back(b.cell + ":" + b.corner + ":" + b.scenario);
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
    std::cout << "# written by mural list --what make from " << cat.path << "\n";
    std::cout << "MURAL_CELLS := " << words(cat.cell_names()) << "\n";
    std::cout << "MURAL_CORNERS := " << words(cat.corner_names()) << "\n";
    std::vector<std::string> flops;
    for (auto& c : cat.cells)
      if (c.state) flops.push_back(c.name);
    std::cout << "MURAL_FLOPS := " << words(flops) << "\n";
    for (auto& k : cat.corners) {
      std::vector<std::string> cells;
      for (auto& c : cat.cells)
        if (std::find(c.corners.begin(), c.corners.end(), k.name) != c.corners.end()) cells.push_back(c.name);
      std::cout << "MURAL_SCENARIOS_" << k.name << " := " << words(k.scenarios) << "\n";
      std::cout << "MURAL_CELLS_" << k.name << " := " << words(cells) << "\n";
    }
    std::vector<std::string> b;
    for (auto& x : cat.builds()) b.push_back(x.cell + ":" + x.corner + ":" + x.scenario);
    std::cout << "MURAL_BUILDS := " << words(b) << "\n";
    return 0;
  } else {
    throw std::invalid_argument("mural list --what " + what + ": cells, corners, scenarios, builds, arcs or make");
  }
  for (auto& x : out) std::cout << x << "\n";
  return 0;
}

}  // namespace mural::app
