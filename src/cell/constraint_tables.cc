#include "cell/constraint_tables.hh"

#include <sstream>

namespace mural::cell {

std::string constraint_report(const std::string& cell, const std::vector<ConstraintRow>& rows) {
  std::ostringstream tsv;
  tsv << "cell\tarc\ttiming_type\ttable\tconstrained_slew_ps\trelated_slew_ps\tnew_level_v\tvalue_ps\tkept\tclamped"
         "\tfloor_ps\tfail_ps\trelaxed_ps\trelaxed_delay_ps\tsimulations\tbracket_sims\trefine_sims\tstate"
         "\twarm\twarm_held\tshared_reference\n";
  for (const auto& r : rows) {
    const auto& x = r.search;
    tsv << cell << '\t' << r.arc << '\t' << r.timing_type << '\t' << r.table << '\t' << r.constrained * 1e12 << '\t'
        << r.related * 1e12 << '\t' << (r.new_level < 0 ? std::string("-") : std::to_string(r.new_level)) << '\t'
        << x.value * 1e12 << '\t' << r.kept << '\t' << x.clamped << '\t'
        << (r.floor < 0 ? std::string("-") : std::to_string(r.floor * 1e12)) << '\t' << x.fail * 1e12 << '\t'
        << x.relaxed * 1e12 << '\t' << x.relaxed_delay * 1e12 << '\t' << x.sims() << '\t' << x.bracket_sims
        << '\t' << x.refine_sims << '\t' << r.state << '\t' << x.warm << '\t' << x.held << '\t' << x.shared << '\n';
  }
  return tsv.str();
}

}  // namespace mural::cell
