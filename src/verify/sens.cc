#include "verify/sens.hh"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "verify/gates.hh"

namespace mural::verify {

double sens_slope(const SensRuns& r, double h) { return (4 * r.at_h - r.at_2h - 3 * r.fresh) / (2 * h); }
double sens_curvature(const SensRuns& r, double h) { return (r.at_2h - 2 * r.at_h + r.fresh) / (h * h); }

double predict_linear(const SensRuns& r, double h, double dv) { return r.fresh + (r.at_h - r.fresh) / h * dv; }

double predict_quadratic(const SensRuns& r, double h, double dv) {
  return r.fresh + sens_slope(r, h) * dv + 0.5 * sens_curvature(r, h) * dv * dv;
}

void sens_add(SensSummary& s, double direct, double predicted, const std::string& at) {
  ++s.points;
  const bool ok = within_arc(direct, predicted);
  s.outside += !ok;
  const double score = arc_score(direct, predicted);
  if (score > s.worst_score) {
    s.worst_score = score;
    s.worst_err = predicted - direct;
    s.worst_direct = direct;
    s.worst_at = at;
  }
}

bool sens_ok(const SensSummary& s, int required) { return s.points >= required && s.outside == 0; }

std::vector<SensRow> read_sens(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw std::runtime_error("cannot read " + path);
  std::string l;
  std::getline(f, l);
  std::map<std::string, size_t> col;
  {
    std::istringstream in(l);
    size_t i = 0;
    for (std::string c; std::getline(in, c, '\t');) col[c] = i++;
  }
  for (const char* c : {"cell", "scenario", "dvth_mv", "h_mv", "table", "index_1", "index_2", "fresh_ps", "at_h_ps",
                        "at_2h_ps", "direct_ps"})
    if (!col.count(c)) throw std::runtime_error(path + ": no column " + c);
  std::vector<SensRow> rows;
  while (std::getline(f, l)) {
    std::vector<std::string> v;
    std::istringstream in(l);
    for (std::string c; std::getline(in, c, '\t');) v.push_back(c);
    if (v.empty()) continue;
    if (v.size() < col.size()) throw std::runtime_error(path + ": short row: " + l);
    auto num = [&](const char* c) { return std::stod(v.at(col.at(c))); };
    SensRow r;
    r.cell = v[col["cell"]];
    r.scenario = v[col["scenario"]];
    r.table = v[col["table"]];
    r.at = r.table.find("constraint") != std::string::npos
               ? "D " + v[col["index_1"]] + " ps / CLK " + v[col["index_2"]] + " ps"
               : v[col["index_1"]] + " ps / " + v[col["index_2"]] + " fF";
    r.dv = num("dvth_mv") * 1e-3;
    r.h = num("h_mv") * 1e-3;
    r.runs = {num("fresh_ps") * 1e-12, num("at_h_ps") * 1e-12, num("at_2h_ps") * 1e-12};
    r.direct = num("direct_ps") * 1e-12;
    rows.push_back(r);
  }
  return rows;
}

double predict(const SensRow& r) { return predict_quadratic(r.runs, r.h, r.dv); }

std::map<std::string, SensSummary> summarise_sens(const std::vector<SensRow>& rows, const Predictor& p) {
  std::map<std::string, SensSummary> out;
  for (auto& r : rows) sens_add(out[r.table + " " + r.scenario], r.direct, p(r), r.at);
  return out;
}

std::string score_histogram(const std::vector<SensRow>& rows, const Predictor& p) {
  constexpr int kBins = 11;  // tenths of the bound, the last >= 1 (outside)
  std::map<std::string, std::vector<int>> h;
  std::vector<std::string> order;
  for (auto& r : rows) {
    auto& b = h[r.table];
    if (b.empty()) b.assign(kBins, 0), order.push_back(r.table);
    b[std::min(kBins - 1, static_cast<int>(arc_score(r.direct, p(r)) * 10))]++;
  }
  std::ostringstream o;
  o << "| table |";
  for (int i = 0; i < kBins; ++i) o << (i < kBins - 1 ? " <" + std::to_string(i + 1) + "/10" : " >=1") << " |";
  o << "\n|---|";
  for (int i = 0; i < kBins; ++i) o << "---|";
  o << "\n";
  for (auto& t : order) {
    o << "| " << t << " |";
    for (int n : h[t]) o << " " << (n ? std::to_string(n) : ".") << " |";
    o << "\n";
  }
  return o.str();
}

}  // namespace mural::verify
