// Shared pieces of the mural commands: options, the run environment, the device facts
// the ageing model needs, and the per-arc set-up read from the shipped Liberty.
#pragma once
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "ageing/scenario.hh"
#include "catalogue/catalogue.hh"
#include "app/commands.hh"
#include "cell/constraint_tables.hh"
#include "cell/library.hh"
#include "kit/kit.hh"
#include "liberty/liberty.hh"
#include "spice/cache.hh"
#include "util/files.hh"

namespace mural::app {

inline constexpr unsigned kSeed = 20261216;

std::string need(const Options& o, const std::string& k);
std::string get(const Options& o, const std::string& k, const std::string& dflt);
// --key as a whole decimal number in [lo, hi]: "8", not "8x", "-1" or "0x10"; throws naming the option.
unsigned long whole_number(const std::string& key, const std::string& s, unsigned long lo, unsigned long hi);

struct Env {
  std::string run;
  kit::Kit kit;
  spice::Cache cache;
  explicit Env(const Options& o);
  void start_spice();
};

// Every row of the catalogue against the kit, checked by Env before a command writes anything:
// each cell a subckt of the kit's netlist whose ports other than VDD and VSS are the row's pins,
// both ways; each corner's model card a file of the kit. Throws naming the catalogue file, line
// and row.
void check_rows_against_kit(const catalogue::Catalogue& cat, const kit::Kit& kit);
// The cell's logic report of `mural logic` (DIR/logic/<cell>_<corner>.tsv and .md): present, every
// judged window ok, the shipped logic equal, and made from this catalogue row (its logic_signature).
// Throws naming the report and the command that makes it; `cmd` is the command that refuses.
void require_logic(const std::string& run, const catalogue::Cell& row, const std::string& corner,
                   const std::string& cmd);
std::string logic_report(const std::string& run, const std::string& cell, const std::string& corner);  // .tsv
// The line of a logic report's .md that carries the row it was made from.
inline const char* kLogicRowLine = "Catalogue row (logic): ";

// Whole files (src/util/files.hh, the layer below app and check).
using util::read_file;
using util::read_tsv;
using util::write_file;
const ageing::Scenario& scenario(const std::string& name);

struct DeviceFacts {
  double vth = 0, cox = 0, ea = 0, table_v_err = 0;
};
// The threshold (vth_lin, 1 fin, at the cells' L) and Cox of the kit's flavour's pMOS at corner c,
// and the NBTI model's Ea fitted to Table V. Report: the threshold rule, L and the calibration.
DeviceFacts device_facts(Env& env, const cell::Corner& c, std::ostream* report);
// The pMOS that NBTI ages in the kit's cells: of the kit's flavour (R -> pmos_rvt, L -> pmos_lvt,
// SL -> pmos_slvt).
std::string aged_pmos(const kit::Kit& kit);
// |Vth| (V) of one fin of `model` at corner c by the constant-current rule (src/device/device.hh) on
// Id-Vgs at |Vds| = 50 mV with `vshift` in series with the gate, at the cells' L (decks/idvg.sp).
// Throws naming the model and corner.
double vth_lin(Env& env, const cell::Corner& c, const std::string& model, double vshift);
// vth_lin of every pMOS flavour at every corner row of the catalogue: TSV (corner model l_nm
// vth_lin_mv), and the rule and the table on `report`.
std::string pmos_vth_table(Env& env, std::ostream* report);
double dvth_for(const DeviceFacts& f, const cell::Corner& c, const ageing::Scenario& s);
// The home corner: the catalogue's first corner row, where the ageing scenarios, the pipeline
// STA, the path and period searches, the sensitivities and the planted faults run.
std::string home_corner();
cell::Corner tt_corner();  // cell::corner(home_corner())
// The scenarios the pipeline path and period are simulated at: the home corner's first (fresh)
// and its worst row (the oldest age of the condition with the largest alpha: WC 10 years).
std::vector<std::string> path_scenarios();
// The cells whose home-corner fresh library is a control of mural faults (the library as the
// chain wrote it, which the reference must find clean): every cell with that build in the
// sample (ci: the catalogue's CI sample).
std::vector<std::string> control_cells(bool ci);

// The NBTI shift of one cell at a corner and scenario (issue 14): each pMOS by its own stress
// ratio, alpha of the condition x the fraction of its workload transient during which it is
// stressed (mural stress, DIR/stress/<cell>_<corner>.tsv; ageing::stress_ratio).
struct CellAgeing {
  std::string cell, corner, scenario;
  double full = 0;                         // dVth (V) of a pMOS stressed all the active time: the scenario's scalar
  std::map<std::string, double> fraction;  // pMOS -> stressed fraction, from the stress report
  std::map<std::string, double> shift;     // pMOS -> its dVth (V): eq. (1) at alpha x fraction
  double max_shift() const;
};
std::string stress_path(const std::string& run, const std::string& cell, const std::string& corner);
// Every pMOS of the netlist's stressed fraction; throws naming the file when it is missing, or
// lacks a pMOS of the netlist.
std::map<std::string, double> stress_fractions(const std::string& run, const kit::CellNetlist& net,
                                               const std::string& corner);
// Fresh: no shift (no stress report needed). Each pMOS is aged at the condition's alpha times
// its own stressed fraction (tests/plants/uniform-alpha.patch plants every pMOS at alpha).
CellAgeing cell_ageing(const std::string& run, const DeviceFacts& f, const kit::CellNetlist& net, const cell::Corner& c,
                       const ageing::Scenario& s);
// The same cell's shifts for another scalar: every pMOS at full x fraction^n (the sensitivity
// extraction's small shifts; equal to cell_ageing's at the scenario's own scalar).
CellAgeing scaled_ageing(const CellAgeing& a, double full, const std::string& name);
kit::Edits ageing_edits(const CellAgeing& a);
// One line for Liberty comments and reports: "dVth per pMOS (mV): M1=.. M2=..".
std::string shift_text(const CellAgeing& a);

// One cell as the chain characterises it: its spec, the shipped library of its family (for
// each arc's table index and the comparison d), and the header the written files carry.
struct ArcRun {
  std::string corner;  // a corner row of the catalogue
  cell::CellSpec spec;
  liberty::Group shipped;
  liberty::Header header;
  std::string shipped_path;
  std::vector<cell::Grid> grids;  // per arc of spec: the shipped table's whole index (7x7)
  cell::Grid index;               // grids[0]
};
ArcRun prepare(const std::string& cell_name, const std::string& corner);
ArcRun prepare(const std::string& cell_name);  // at the home corner
// timing_type as liberty::read_timing_arc wants it: "" for a combinational arc.
std::string timing_type_arg(const cell::ArcSpec& a);
std::string lib_path(const std::string& run, const std::string& cell, const std::string& corner, const std::string& scen);
std::string lib_path(const std::string& run, const std::string& cell, const std::string& scen);  // home corner
// Points of the shipped index: all of them (n < 0) or a seeded sample of n, without repeats.
std::vector<cell::Point> index_points(const cell::Grid& index, int n, unsigned seed);
// dVth of a scenario and the `comment` a Liberty file of it carries ("... dvth_mv=<x> ...").
std::string lib_comment(const std::string& cell, const std::string& corner, const std::string& scenario, double dvth,
                        double dvth_max = 0);

std::string merge_libraries(const std::vector<std::string>& parts, const std::string& name);
int cmd_list(const Options& o);
int cmd_ageing(const Options& o);  // src/app/ageing_report.cc
int cmd_path(const Options& o);
int cmd_spef(const Options& o);
int cmd_faults(const Options& o);
int cmd_judge(const Options& o);  // src/app/faults.cc
int cmd_verify(const Options& o);
int cmd_report(const Options& o);  // src/app/verify.cc: verify, exit 0 once the report is written
int cmd_verify_build(const Options& o);  // src/app/verify.cc
int cmd_regress(const Options& o);       // src/app/regress.cc
int cmd_accuracy(const Options& o);
int cmd_bench(const Options& o);
int cmd_fit(const Options& o);
// Milestone 1 figures of mural verify: what the run must hold, and how a figure is judged.
struct M1Expect {
  std::vector<std::string> devices, corners;  // the fit and playback sample
  int points = 0;                             // unseen playback points per device
};
using JudgeFn = std::function<void(const std::string& id, bool ok, const std::string& line)>;
void verify_m1(const std::string& run, const M1Expect& ex, const JudgeFn& judge);
// Constraint tables of mural verify (src/app/verify_constraint.cc): ids "tables" and "d".
void verify_constraints(const std::string& run, const std::vector<catalogue::Build>& builds, const JudgeFn& judge);
int cmd_playback(const Options& o);
int cmd_shift(const Options& o);
int cmd_sweep(const Options& o);   // src/app/sweep.cc
int cmd_ionoff(const Options& o);
int cmd_constraint(const Options& o);  // src/app/constraint.cc
// src/app/sens.cc: aged values predicted from sensitivities against direct runs at the unseen
// ageing points; verify_sens judges DIR/sens/<flop>_TT.tsv (figure sens) and returns the
// report's histogram text.
int cmd_sens(const Options& o);
// src/app/logic.cc: the cell's logic from its netlist by simulation, DIR/logic/<cell>_<corner>.{tsv,md,sp}.
int cmd_logic(const Options& o);
// src/app/stress.cc: each pMOS's stressed fraction from a seeded workload, DIR/stress/<cell>_<corner>.{tsv,md,sp}.
int cmd_stress(const Options& o);
std::string sens_path(const std::string& run, const std::string& cell);
std::string verify_sens(const std::string& run, int required, bool ci, const JudgeFn& judge);
// mural char's constraint report (src/app/char_constraints.cc): the per-arc log of
// cell::characterise, and one row per search of the constraint kinds in tsv_path (not written
// for a cell without constraints).
void char_constraints(const std::string& cell_name, const cell::Characterised& ch, const std::string& tsv_path);

}  // namespace mural::app
