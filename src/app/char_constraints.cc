// mural char, constraint part: setup_rising, hold_rising and min_pulse_width of every
// rising-edge arc of the cell (from its spec), on the shipped tables' own indices, read at
// run time; the tables go into the cell's Liberty, one row per search into
// <run>/char/<cell>_<corner>_<scenario>.constraint.tsv.
#include <ctime>
#include <iostream>
#include <sstream>

#include "app/common.hh"
#include "cell/constraint_tables.hh"

namespace mural::app {

cell::ConstraintIndex shipped_constraint_index(const ArcRun& a, const cell::ArcSpec& arc) {
  const auto sh = liberty::read_header(a.shipped);
  const std::string& c = a.spec.name;
  cell::ConstraintIndex ix;
  // Setup and hold: one index for the four tables (as the kit's constraint_template_7x7).
  const auto t0 = liberty::read_timing_table(a.shipped, sh, c, arc.data, arc.related, "setup_rising", "rise_constraint");
  ix.constrained = t0.index_1;
  ix.related = t0.index_2;
  for (const std::string type : {"setup_rising", "hold_rising"})
    for (const std::string table : {"rise_constraint", "fall_constraint"}) {
      const auto t = liberty::read_timing_table(a.shipped, sh, c, arc.data, arc.related, type, table);
      if (t.index_1 != ix.constrained || t.index_2 != ix.related)
        throw std::runtime_error(a.shipped_path + ": " + c + " " + type + " " + table +
                                 " is not on the index of setup_rising rise_constraint");
    }
  // min_pulse_width: the kit has one group per D level (when "D", when "!D"); one index.
  for (const auto& g : liberty::read_timing_arcs(a.shipped, sh, c, arc.related, arc.related, "min_pulse_width"))
    for (const std::string table : {"rise_constraint", "fall_constraint"}) {
      const auto it = g.tables.find(table);
      if (it == g.tables.end())
        throw std::runtime_error(a.shipped_path + ": " + c + " min_pulse_width (when " + g.when + ") has no " + table);
      if (ix.mpw.empty()) ix.mpw = it->second.index_1;
      if (it->second.index_1 != ix.mpw || !it->second.index_2.empty())
        throw std::runtime_error(a.shipped_path + ": " + c + " min_pulse_width tables do not share one 1-D index");
    }
  if (ix.constrained.size() < 2 || ix.related.size() < 2 || ix.mpw.size() < 2)
    throw std::runtime_error(a.shipped_path + ": " + c + ": constraint index too short to characterise on");
  return ix;
}

void char_constraints(const ArcRun& a, const cell::Context& ctx, const kit::CellNetlist& net,
                      const std::string& tsv_path, cell::Characterised& ch) {
  std::ostringstream tsv;
  tsv << "cell\tarc\ttiming_type\ttable\tconstrained_slew_ps\trelated_slew_ps\tnew_level_v\tvalue_ps\tkept\tclamped"
         "\tfloor_ps\tfail_ps\trelaxed_ps\trelaxed_delay_ps\tsimulations\tbracket_sims\trefine_sims\n";
  auto& ses = spice::Session::instance();
  int searches = 0, sims = 0, refine = 0;
  for (size_t k = 0; k < a.spec.arcs.size(); ++k) {
    const cell::ArcSpec& arc = a.spec.arcs[k];
    if (arc.kind != cell::Kind::ClockEdge) continue;
    const int runs0 = ses.runs();
    const double cpu0 = ses.run_cpu_s() + ses.parse_cpu_s();
    const std::clock_t clk0 = std::clock();
    // Output load: the smallest load of the shipped clock-to-output index.
    const double load = a.grids.at(k).loads.front();
    const auto ct = cell::characterise_constraints(ctx, arc, net, shipped_constraint_index(a, arc), load);
    auto& dp = ch.pin_timing[arc.data];
    dp.insert(dp.end(), ct.data_pin.begin(), ct.data_pin.end());
    ch.pin_timing[arc.related].push_back(ct.clock_pin);
    int n = 0, s = 0, rf = 0, clamped = 0;
    for (const auto& r : ct.rows) {
      const auto& x = r.search;
      tsv << a.spec.name << '\t' << arc.data << " vs " << arc.related << '\t' << r.timing_type << '\t' << r.table
          << '\t' << r.constrained * 1e12 << '\t' << r.related * 1e12 << '\t'
          << (r.new_level < 0 ? std::string("-") : std::to_string(r.new_level)) << '\t' << x.value * 1e12 << '\t'
          << r.kept << '\t' << x.clamped << '\t' << (r.floor < 0 ? std::string("-") : std::to_string(r.floor * 1e12))
          << '\t' << x.fail * 1e12 << '\t' << x.probed.front() * 1e12 << '\t' << x.relaxed_delay * 1e12 << '\t'
          << x.sims() << '\t' << x.bracket_sims << '\t' << x.refine_sims << '\n';
      ++n, s += x.sims(), rf += x.refine_sims, clamped += x.clamped;
    }
    searches += n, sims += s, refine += rf;
    std::cout << a.spec.name << " " << arc.data << " vs " << arc.related << ": setup_rising, hold_rising ("
              << ct.data_pin.front().tables.begin()->second.values.size() << " points per table), min_pulse_width ("
              << ct.clock_pin.tables.begin()->second.values.size() << " points per table, both data levels): " << n
              << " searches, " << s << " simulations, mean " << double(s) / n << " per point (" << double(rf) / n
              << " after bracketing), " << clamped << " min_pulse_width searches at their floor; "
              << ses.runs() - runs0 << " ngspice runs, " << ses.run_cpu_s() + ses.parse_cpu_s() - cpu0
              << " CPU-s in ngspice, " << double(std::clock() - clk0) / CLOCKS_PER_SEC << " process CPU-s\n";
  }
  if (searches) write_file(tsv_path, tsv.str());
}

}  // namespace mural::app
