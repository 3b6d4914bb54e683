// The registry of arc kinds (cell/kinds/kind.hh): one line per kind.
#include <stdexcept>

#include "cell/kinds/kind.hh"

namespace mural::cell {

const KindBuilder& builder(Kind k) {
  static const std::map<Kind, std::unique_ptr<KindBuilder>> all = [] {
    std::map<Kind, std::unique_ptr<KindBuilder>> m;
    for (auto* make : {&make_combinational, &make_clock_edge, &make_setup_hold, &make_min_pulse_width, &make_latch_setup_hold}) {
      auto b = (*make)();
      const Kind kind = b->kind();
      if (!m.emplace(kind, std::move(b)).second)
        throw std::logic_error(std::string("two builders registered for arc kind ") + kind_name(kind));
    }
    return m;
  }();
  const auto it = all.find(k);
  if (it == all.end()) throw std::logic_error(std::string("no builder registered for arc kind ") + kind_name(k));
  return *it->second;
}

std::string kind_tag(const ArcSpec& a, const std::string& corner) {
  const std::string arc = a.kind == Kind::SetupHold || a.kind == Kind::LatchSetupHold ? a.data + " vs " + a.related
                          : a.kind == Kind::MinPulseWidth ? a.related
                                                          : a.related + "->" + a.output;
  return "cell " + a.cell + " arc " + arc + " (" + a.timing_type + ") corner " + corner;
}

liberty::Table shipped_clock_to_output(const Shipped& sh, const ArcSpec& a) {
  const std::string type = std::string(edge_word(a.active)) + "_edge";
  try {
    return liberty::read_timing_table(sh.lib, sh.header, a.cell, a.output, a.related, type, "cell_rise");
  } catch (const std::exception& e) {
    throw std::runtime_error(kind_tag(a, sh.corner) + ": no shipped " + type + " " + a.related + "->" + a.output +
                             " table in " + sh.path + " for the probes' load: " + e.what());
  }
}

}  // namespace mural::cell
