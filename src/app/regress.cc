// mural regress --before RUN_A --after RUN_B [--report FILE]: every Liberty file that both
// runs wrote (char/<cell>_<corner>_<scenario>.lib) compared value by value: every timing table
// of every pin at every index point, and every pin's capacitance, against the numerics bound
// of issue 5, max(0.1 ps, 0.2 %) of the before value (capacitance: 0.2 %). Prints the worst per
// table and overall; exit 1 when a value is outside or a file of before is missing in after.
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>

#include "app/common.hh"

namespace fs = std::filesystem;

namespace mural::app {
namespace {

struct Worst {
  int n = 0, outside = 0;
  double score = 0, before = 0, after = 0;  // score: |diff| / bound
};

void add(Worst& w, double before, double after, double bound) {
  const double s = std::fabs(after - before) / bound;
  ++w.n;
  w.outside += !(s <= 1);
  if (!(s <= w.score)) w.score = s, w.before = before, w.after = after;
}

// key -> worst, over the timing groups and pins of one file.
void compare_file(const std::string& a, const std::string& b, std::map<std::string, Worst>& out) {
  const auto la = liberty::parse_file(a), lb = liberty::parse_file(b);
  const auto ha = liberty::read_header(la), hb = liberty::read_header(lb);
  const std::string f = fs::path(a).filename().string();
  for (const liberty::Group* ca : la.find_all("cell")) {
    const liberty::Group& cb = lb.child("cell", ca->args.at(0), b);
    for (const liberty::Group* pa : ca->find_all("pin")) {
      const liberty::Group& pb = cb.child("pin", pa->args.at(0), b);
      for (const std::string attr : {"rise_capacitance", "fall_capacitance"})
        if (const liberty::Attr* x = pa->attr(attr)) {
          const liberty::Attr* y = pb.attr(attr);
          if (!y) throw std::runtime_error(b + ": pin " + pa->args[0] + " has no " + attr);
          const double va = std::stod(x->value) * ha.cap_scale, vb = std::stod(y->value) * hb.cap_scale;
          add(out[f + " " + pa->args[0] + " " + attr], va, vb, cell::kNumericsRel * std::fabs(va));
        }
      for (const liberty::Group* ta : pa->find_all("timing")) {
        const std::string rel = ta->attr("related_pin") ? ta->attr("related_pin")->value : "";
        const std::string type = ta->attr("timing_type") ? ta->attr("timing_type")->value : "";
        const std::string when = ta->attr("when") ? ta->attr("when")->value : "";
        for (const auto& g : ta->groups) {
          const auto t1 = liberty::read_timing_table(la, ha, ca->args[0], pa->args[0], rel, type, g.type);
          const auto t2 = liberty::read_timing_table(lb, hb, ca->args[0], pa->args[0], rel, type, g.type);
          if (t1.values.rows() != t2.values.rows() || t1.values.cols() != t2.values.cols() || t1.index_1 != t2.index_1)
            throw std::runtime_error(f + " " + pa->args[0] + " " + type + " " + g.type + ": not on the same index");
          auto& w = out[f + " " + pa->args[0] + " " + rel + " " + (type.empty() ? "combinational" : type) +
                        (when.empty() ? "" : " when " + when) + " " + g.type];
          for (long i = 0; i < t1.values.size(); ++i) {
            const double va = t1.values.data()[i], vb = t2.values.data()[i];
            add(w, va, vb, std::max(cell::kNumericsAbs, cell::kNumericsRel * std::fabs(va)));
          }
        }
      }
    }
  }
}

}  // namespace

int cmd_regress(const Options& o) {
  const std::string before = need(o, "before"), after = need(o, "after");
  std::map<std::string, Worst> all;
  std::vector<std::string> missing;
  int files = 0;
  for (auto& e : fs::directory_iterator(before + "/char")) {
    if (e.path().extension() != ".lib") continue;
    const std::string b = after + "/char/" + e.path().filename().string();
    if (!fs::exists(b)) {
      missing.push_back(b);
      continue;
    }
    compare_file(e.path().string(), b, all);
    ++files;
  }
  std::ostringstream rep;
  rep << "| table | values | outside | worst / bound | before | after |\n|---|---|---|---|---|---|\n";
  Worst total;
  std::string worst_key;
  for (auto& [k, w] : all) {
    rep << "| " << k << " | " << w.n << " | " << w.outside << " | " << w.score << " | " << w.before << " | " << w.after << " |\n";
    total.n += w.n, total.outside += w.outside;
    if (w.score >= total.score) total.score = w.score, worst_key = k, total.before = w.before, total.after = w.after;
  }
  rep << "\n" << files << " files, " << all.size() << " tables, " << total.n << " values; " << total.outside
      << " outside max(0.1 ps, 0.2 %); worst " << total.score * 100 << " % of the bound at " << worst_key << " ("
      << total.before << " -> " << total.after << ")\n";
  for (auto& m : missing) rep << "MISSING in after: " << m << "\n";
  if (o.count("report")) write_file(o.at("report"), rep.str());
  std::cout << rep.str();
  return total.outside || !missing.empty() || !files ? 1 : 0;
}

}  // namespace mural::app
