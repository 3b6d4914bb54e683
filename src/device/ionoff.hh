// Ion, Ioff and switching efficiency per device, flavour and corner (per fin), taken from the
// sweeps, with the checks of Milestone 1: agreement with an independent `.op` run within 1 %,
// and the orderings SLVT > LVT > RVT (Ion and Ioff, per type and corner) and FF > TT > SS (Ion,
// per type and flavour). Everything here is pure: the runs are in sweep.cc and ionoff_op.cc.
#pragma once
#include <cmath>
#include <string>
#include <vector>

#include "device/sweep.hh"

namespace mural::device {

struct IonIoff {
  std::string device, corner;
  double vdd = 0;
  kit::Celsius temp{0.0};
  double ion = NAN, ioff = NAN;        // |Id| per fin, A: |Vgs| = |Vds| = Vdd, and Vgs = 0, |Vds| = Vdd
  double ion_op = NAN, ioff_op = NAN;  // the same from the independent .op decks (NaN: not run)
  double swe() const { return ion / ioff; }
};

// From the idvg_sat curve (|Vds| = Vdd): its points at |Vgs| = Vdd and |Vgs| = 0 (within 1 uV).
// Throws naming device and corner when the curve or either point is absent.
IonIoff ion_ioff(const DeviceSweeps& ds);

// The 1 % gate: |sweep / op - 1| <= kOpTol. NaN (a value absent) never passes.
constexpr double kOpTol = 0.01;
double rel_err(double sweep, double op);
bool within_gate(double sweep, double op);

enum class Verdict { Pass, Fail, Missing };
const char* verdict_name(Verdict v);  // pass, FAIL, missing

// One ordering: values expected strictly decreasing along `chain` (label, value); a NaN or
// absent value makes it Missing, not Pass.
struct Ordering {
  std::string what;                                  // "Ion n TT: SL > L > R"
  std::vector<std::pair<std::string, double>> chain;  // in the expected order, largest first
  Verdict verdict = Verdict::Missing;
  std::string detail;  // the values, with ">" or "<=" between them
};
Verdict strictly_decreasing(const std::vector<std::pair<std::string, double>>& chain);
// Ion and Ioff SL > L > R per type and corner; Ion FF > TT > SS per type and flavour. Every
// ordering is returned, Missing when a device or corner it needs is not in `all`.
std::vector<Ordering> check_orderings(const std::vector<IonIoff>& all);

// The corner rows of the catalogue (cells/catalogue.lib), in file order, and ordered from the
// highest nominal supply to the lowest (read from each corner's shipped header): the order
// Ion must follow (FF > TT > SS).
std::vector<std::string> corners();
std::vector<std::string> corners_fast_to_slow();
// "device corner" of every one of the six devices at TT, FF and SS that `all` lacks.
std::vector<std::string> missing(const std::vector<IonIoff>& all);

extern const char* const kIonoffHeader;
std::string format_ionoff_tsv(const std::vector<IonIoff>& all);
// Readable table, the orderings and what is missing.
std::string format_ionoff_md(const std::vector<IonIoff>& all, const std::vector<Ordering>& orders,
                             const std::vector<std::string>& missing);

}  // namespace mural::device
