// The commands of the independent reference (src/check): mural check, mural check-constraint
// and figure c-constraint of mural verify. They read options, build the cell as the reference
// runs it at a corner and scenario, and write <run>/check/<cell>_<corner>_<scenario>*.tsv; the
// decks, the runner, the judging and the sampling are src/check's, which includes nothing of
// src/app.
#pragma once
#include <functional>
#include <string>

#include "ageing/scenario.hh"
#include "catalogue/catalogue.hh"
#include "app/commands.hh"
#include "check/check.hh"

namespace mural::app {

struct Env;
struct ArcRun;

// mural check --run DIR [--kit K] --cell C --corner K --scenario S --points N [--seed X]
//   [--enable-from FILE --out OUT]: only the arcs that tie the latch's enable, run with it where
//   the latch group of the Liberty FILE says the latch is open (the reference of that file's
//   claim), written to OUT
int cmd_check(const Options& o);
// mural check-constraint --run DIR [--kit K] --cell C --corner K --scenario S --points N
//   [--seed X] [--lib FILE] [--timing-types T1,T2,...] [--pins P1,P2,...] [--out FILE]: the values
//   of FILE (default the Liberty char wrote) checked at V +- 1 ps
int cmd_check_constraint(const Options& o);
// Figure c-constraint of mural verify: every (cell, pin, timing_type, table) of the builds with
// constraint arcs (flops and latches) among `builds` (every corner and scenario).
void verify_constraint_builds(const std::string& run, int required, const std::vector<catalogue::Build>& builds,
                              const std::function<void(const std::string&, bool, const std::string&)>& judge);

// The reference commands' common options: --points (1..100000) and --seed (the project's seed
// when absent), whole decimal numbers.
struct PointsSeed {
  int points = 0;
  unsigned seed = 0;
};
PointsSeed points_and_seed(const Options& o);
// The corner of --corner: a corner row of the catalogue at which the cell is characterised
// (its mural_corners); throws naming the cell and the corner otherwise.
std::string reference_corner(const Options& o, const std::string& cell);
// The cell as the reference runs it at a corner (`a` prepared at that corner) and scenario:
// the levels of that corner's shipped header, its model card, and the kit netlist with the
// scenario's NBTI shift on every pMOS gate (the characterisation's dVth, none when fresh);
// `dv` receives that shift.
check::Target reference_target(Env& env, const ArcRun& a, const std::string& corner, const ageing::Scenario& s,
                               double& dv);

}  // namespace mural::app
