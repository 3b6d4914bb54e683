// Sensitivity prediction of aged values (issue 8, item 8) and its gate, as pure functions.
//
// A value v (a CK->Q delay or transition, a setup or hold constraint) is run fresh (dVth 0)
// and at small gate-source shifts h and 2h on every pMOS; an aged value at dVth = dV is then
//   linear:     v(dV) = v0 + S dV,                       S = (v(h) - v0) / h
//   quadratic:  v(dV) = v0 + S1 dV + S2 dV^2 / 2,        S1 = (4 v(h) - v(2h) - 3 v0) / (2h),
//                                                        S2 = (v(2h) - 2 v(h) + v0) / h^2
// (the quadratic is the parabola through the three runs). The gate compares a prediction with
// a direct run at an ageing point the extraction never saw: |predicted - direct| <=
// max(5 % of |direct|, 2 ps) (verify::arc_allowance), the worst over every point of a table.
#pragma once
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace mural::verify {

struct SensRuns {
  double fresh = 0, at_h = 0, at_2h = 0;  // s
};
double sens_slope(const SensRuns& r, double h);      // S1 of the form in use (s/V)
double sens_curvature(const SensRuns& r, double h);  // S2 (s/V^2)
double predict_linear(const SensRuns& r, double h, double dv);
double predict_quadratic(const SensRuns& r, double h, double dv);

// One (cell, table, unseen scenario) of the gate.
struct SensSummary {
  int points = 0, outside = 0;
  double worst_score = -1;  // |error| / allowance of the worst point
  double worst_err = 0, worst_direct = 0;
  std::string worst_at;
};
void sens_add(SensSummary& s, double direct, double predicted, const std::string& at);
// Met: at least `required` points and every one within max(5 %, 2 ps) of its direct run.
bool sens_ok(const SensSummary& s, int required);

// One row of DIR/sens/<cell>_TT.tsv: a table's value at one point, fresh, at h and 2h, and
// the direct run at one unseen scenario. SI units.
struct SensRow {
  std::string cell, scenario, table, at;
  double dv = 0, h = 0;
  SensRuns runs;
  double direct = 0;
};
// Reads the TSV that mural sens writes; throws naming the file and the missing column.
std::vector<SensRow> read_sens(const std::string& path);
using Predictor = std::function<double(const SensRow&)>;
double predict(const SensRow& r);  // the form in use: quadratic
// Per "table scenario": the gate's summary of `predict` against the direct runs.
std::map<std::string, SensSummary> summarise_sens(const std::vector<SensRow>& rows, const Predictor& p = predict);
// Text histogram, one row per table: counts of |error| / allowance in tenths of the bound.
std::string score_histogram(const std::vector<SensRow>& rows, const Predictor& p = predict);

}  // namespace mural::verify
