#include "verify/judge.hh"

#include <cmath>
#include <cstdlib>
#include <stdexcept>

#include "verify/gates.hh"

namespace mural::verify {
namespace {

std::string tt_arg(const cell::ArcSpec& a) { return a.timing_type == "combinational" ? "" : a.timing_type; }

std::string flip(const std::string& e) { return e == "rise" ? "fall" : "rise"; }

}  // namespace

double pin_capacitance(const liberty::Group& lib, const std::string& cell, const std::string& pin,
                       const std::string& attr) {
  const auto h = liberty::read_header(lib);
  const auto& p = lib.child("cell", cell, lib.file).child("pin", pin, lib.file);
  const liberty::Attr* a = p.attr(attr);
  char* end = nullptr;
  const double v = a ? std::strtod(a->value.c_str(), &end) : 0;
  if (!a || a->complex || end == a->value.c_str() || *end)
    throw std::runtime_error(lib.file + ":" + std::to_string(a ? a->line : p.line) + ": cell " + cell + " pin " + pin +
                             ": missing or bad " + attr);
  return v * h.cap_scale;
}

CellJudgement judge_cell(const liberty::Group& lib, const cell::CellSpec& spec, const check::Reference& ref,
                         const std::string& scenario) {
  CellJudgement j;
  const auto h = liberty::read_header(lib);
  for (const auto& arc : spec.arcs) {
    const auto ta = liberty::read_timing_arc(lib, h, spec.name, arc.output, arc.related, tt_arg(arc));
    for (const auto& r : ref.arcs) {
      if (r.cell != spec.name || r.related != arc.related || r.output != arc.output) continue;
      // The sense the file claims. A unate arc: from its timing_sense. A rising_edge (falling_edge)
      // arc: the clock's rising (falling) edge must move the output (either way, by the data), so
      // only "none" fails; the other clock edge is not this arc's.
      std::string claimed;
      if (ta.timing_sense == "positive_unate") claimed = r.in_edge;
      else if (ta.timing_sense == "negative_unate") claimed = flip(r.in_edge);
      else if ((ta.timing_type == "rising_edge" && r.in_edge == "rise") || (ta.timing_type == "falling_edge" && r.in_edge == "fall"))
        claimed = r.out_edge == "none" ? "rise|fall" : r.out_edge;
      else claimed = "?" + ta.timing_sense;
      j.senses.push_back({spec.name, arc.name(), scenario, r.in_edge, claimed, r.out_edge, r.slew, r.load,
                          claimed == r.out_edge});
      if (r.out_edge == "none") {
        // No output edge where the file claims one (a unate arc names it): the claimed edge's
        // delay and transition at this point are values the run gives nothing for, outside.
        if (claimed == "rise" || claimed == "fall") {
          const cell::Edge e = claimed == "rise" ? cell::Edge::Rise : cell::Edge::Fall;
          for (bool delay : {true, false}) {
            const std::string name = cell::table_name(delay, e);
            const auto it = ta.tables.find(name);
            Value v{spec.name, arc.name(), name, scenario, r.slew, r.load, NAN,
                    it == ta.tables.end() ? NAN : it->second.lookup(r.slew, r.load)};
            v.ok = false;
            v.score = INFINITY;
            j.values.push_back(v);
          }
        }
        continue;
      }
      const cell::Edge e = r.out_edge == "rise" ? cell::Edge::Rise : cell::Edge::Fall;
      for (bool delay : {true, false}) {
        const std::string name = cell::table_name(delay, e);
        const auto it = ta.tables.find(name);
        if (it == ta.tables.end())
          throw std::runtime_error(lib.file + ": " + spec.name + " " + arc.name() + " has no " + name);
        Value v{spec.name, arc.name(), name, scenario, r.slew, r.load, delay ? r.delay : r.transition,
                it->second.lookup(r.slew, r.load)};
        v.ok = within_arc(v.reference, v.model);
        v.score = arc_score(v.reference, v.model);
        j.values.push_back(v);
      }
    }
  }
  for (const auto& r : ref.pins) {
    if (r.cell != spec.name) continue;
    const std::string attr = r.edge + "_capacitance";
    Value v{spec.name, r.pin, attr, scenario, r.slew, r.load, r.cap, pin_capacitance(lib, spec.name, r.pin, attr)};
    v.ok = within_pin_cap(v.reference, v.model);
    v.score = std::fabs(v.err()) / (kPinCapRel * std::fabs(v.reference));
    j.pins.push_back(v);
  }
  return j;
}

std::string table_key(const Value& v) { return v.cell + " " + v.arc + " " + v.table + " " + v.scenario; }

std::map<std::string, Summary> summarise(const std::vector<Value>& values) {
  std::map<std::string, Summary> out;
  for (const auto& v : values) {
    auto& s = out[table_key(v)];
    if (s.points == 0 || v.score > s.worst.score) s.worst = v;
    ++s.points;
    s.outside += !v.ok;
  }
  return out;
}

std::vector<Value> compare_shipped(const cell::CellSpec& spec, const liberty::Group& ours, const liberty::Group& shipped) {
  std::vector<Value> out;
  const auto ho = liberty::read_header(ours), hs = liberty::read_header(shipped);
  for (const auto& arc : spec.arcs) {
    const auto a = liberty::read_timing_arc(ours, ho, spec.name, arc.output, arc.related, tt_arg(arc));
    const auto b = liberty::read_timing_arc(shipped, hs, spec.name, arc.output, arc.related, tt_arg(arc));
    for (const auto& name : cell::delay_tables()) {
      const auto ia = a.tables.find(name), ib = b.tables.find(name);
      if (ia == a.tables.end() || ib == b.tables.end())
        throw std::runtime_error(spec.name + " " + arc.name() + ": " + name + " missing in " +
                                 (ia == a.tables.end() ? ours.file : shipped.file));
      const auto& t = ib->second;  // at the shipped table's own index points
      for (size_t i = 0; i < t.index_1.size(); ++i)
        for (size_t k = 0; k < t.index_2.size(); ++k) {
          Value v{spec.name, arc.name(), name, "fresh", t.index_1[i], t.index_2[k], t.values(i, k),
                  ia->second.lookup(t.index_1[i], t.index_2[k])};
          v.score = std::fabs(v.rel());
          v.ok = true;  // judged by the median of the table, not per value
          out.push_back(v);
        }
    }
  }
  return out;
}

}  // namespace mural::verify
