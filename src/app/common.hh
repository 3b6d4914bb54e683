// Shared pieces of the mural commands: options, the run environment, the device facts
// the ageing model needs, and the per-arc set-up read from the shipped Liberty.
#pragma once
#include <string>
#include <vector>

#include "ageing/scenario.hh"
#include "app/commands.hh"
#include "cell/library.hh"
#include "kit/kit.hh"
#include "liberty/liberty.hh"
#include "spice/cache.hh"

namespace mural::app {

inline constexpr const char* kCorner = "TT";
inline constexpr const char* kPmos = "pmos_rvt";
inline constexpr unsigned kSeed = 20261216;

std::string need(const Options& o, const std::string& k);
std::string get(const Options& o, const std::string& k, const std::string& dflt);

struct Env {
  std::string run;
  kit::Kit kit;
  spice::Cache cache;
  explicit Env(const Options& o);
  void start_spice();
};

void write_file(const std::string& path, const std::string& text);
const ageing::Scenario& scenario(const std::string& name);

struct DeviceFacts {
  double vth = 0, cox = 0, ea = 0, table_v_err = 0;
};
DeviceFacts device_facts(Env& env, const cell::Corner& c, std::ostream* report);
double dvth_for(const DeviceFacts& f, const cell::Corner& c, const ageing::Scenario& s);
cell::Corner tt_corner();
kit::Edits ageing_edits(const kit::CellNetlist& net, double dvth);

struct ArcRun {
  cell::CellSpec spec;
  cell::Grid grid;
  liberty::Group shipped;
  liberty::Header header;
  std::string shipped_path;
  cell::Grid index;  // the shipped table's whole index (7x7), as read from the shipped file
  std::string timing_type() const;  // "" for combinational, as read_timing_arc wants
};
ArcRun prepare(const std::string& cell_name);
std::string lib_path(const std::string& run, const std::string& cell, const std::string& scen);
// Points of the shipped index: all of them (n < 0) or a seeded sample of n, without repeats.
std::vector<cell::Point> index_points(const cell::Grid& index, int n, unsigned seed);
std::vector<cell::Measured> direct_runs(const cell::Context& ctx, const cell::CellSpec& s,
                                        const kit::CellNetlist& net, const std::vector<cell::Point>& pts);

std::string merge_libraries(const std::vector<std::string>& parts, const std::string& name);
int cmd_path(const Options& o);
int cmd_faults(const Options& o);
int cmd_verify(const Options& o);
int cmd_accuracy(const Options& o);
int cmd_bench(const Options& o);

}  // namespace mural::app
