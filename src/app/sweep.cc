// mural sweep  --run DIR [--kit K] --corner C [--devices LIST]   one worker per corner
// mural ionoff --run DIR [--kit K]                               Ion/Ioff/SwE and their checks
#include <sys/resource.h>

#include <chrono>
#include <filesystem>
#include <iostream>
#include <sstream>

#include "app/common.hh"
#include "device/ionoff.hh"
#include "device/ionoff_op.hh"
#include "device/sweep.hh"

namespace fs = std::filesystem;

namespace mural::app {
namespace {

double process_cpu_s() {
  rusage ru{};
  getrusage(RUSAGE_SELF, &ru);
  return ru.ru_utime.tv_sec + ru.ru_utime.tv_usec * 1e-6 + ru.ru_stime.tv_sec + ru.ru_stime.tv_usec * 1e-6;
}

std::string sweep_path(const std::string& run, const std::string& corner) {
  return run + "/device/sweep_" + corner + ".tsv";
}

}  // namespace

namespace {

// Id-Vgs/Id-Vds points over every curve of every device.
size_t sweep_rows(const std::vector<device::DeviceSweeps>& all) {
  size_t rows = 0;
  for (auto& d : all)
    for (auto& cv : d.curves) rows += cv.vgs.size();
  return rows;
}

// What one sweep worker did and cost: the corner, the devices and their jobs, the cache and
// the ngspice session's counts, CPU (of the process since cpu0) and wall time, the TSV's rows
// and, after --rerun, whether the sweeps came out identical (`same`).
std::string sweep_report(const std::string& corner, const device::CornerSpec& c, const std::vector<std::string>& devices,
                         const device::SweepStats& st, size_t rows, const std::string& tsv, double cpu0, double wall,
                         bool rerun, const std::string& same) {
  const auto& s = spice::Session::instance();
  std::ostringstream rep;
  std::string list;
  for (auto& d : devices) list += (list.empty() ? "" : ",") + d;
  rep << "mural sweep, corner " << corner << ": Vdd " << c.vdd << " V, " << c.temp.value()
      << " C (nom_voltage, nom_temperature of " << cell::shipped_liberty("SEQ", corner) << ")\n"
      << "devices          " << list << " (nfin " << device::kNfin << ", step " << c.vdd / device::sweep_steps(c.vdd) * 1e3
      << " mV, " << device::sweep_steps(c.vdd) + 1 << " points per curve)\n"
      << "jobs             " << st.jobs << " (" << devices.size() << " devices x (2 Id-Vgs + " << device::kVgsSteps + 1
      << " Id-Vds))\n"
      << "cache hits       " << st.hits << "\n"
      << "cache misses     " << st.misses << "\n"
      << "ngspice parses   " << s.parses() << "\n"
      << "ngspice runs     " << s.runs() << "\n"
      << "OSDI loads       " << s.osdi_loads() << "\n"
      << "CPU s (process)  " << process_cpu_s() - cpu0 << " (parsing " << s.parse_cpu_s() << ", jobs " << s.run_cpu_s()
      << ")\n"
      << "wall s           " << wall << "\n"
      << "rows             " << rows << " in " << tsv << "\n";
  if (rerun) rep << "rerun            identical to the first run: " << same << "\n";
  return rep.str();
}

}  // namespace

// One worker: the corner's circuit parsed once, every curve of the devices asked for as a job
// on it, results through the cache; the TSV and a small report of what it cost.
int cmd_sweep(const Options& o) {
  const auto wall0 = std::chrono::steady_clock::now();
  const double cpu0 = process_cpu_s();
  Env env(o);
  env.start_spice();
  const std::string corner = need(o, "corner");
  const auto devices = device::parse_devices(get(o, "devices", "all"));
  const device::CornerSpec c = device::corner_spec(env.kit, corner);
  device::Context ctx{env.kit, env.cache, env.run + "/device/failed"};
  device::SweepStats st;
  const auto all = device::sweep_corner(ctx, c, devices, {}, &st);
  const std::string tsv = sweep_path(env.run, corner);
  // --rerun: the same sweeps again, to measure the cache; the TSV is compared, not rewritten.
  const bool rerun = get(o, "rerun", "") == "1";
  std::string same;
  if (rerun)
    same = read_file(tsv) == device::format_sweeps(all) ? "yes" : "NO";
  else
    write_file(tsv, device::format_sweeps(all));
  const size_t rows = sweep_rows(all);
  const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall0).count();
  const std::string rep = sweep_report(corner, c, devices, st, rows, tsv, cpu0, wall, rerun, same);
  write_file(env.run + "/device/sweep_" + corner + (rerun ? ".rerun.txt" : ".txt"), rep);
  std::cout << rep;
  return 0;
}

namespace {

// Throws when a sweep of `path` is of another corner or was swept at other conditions than
// the corner's shipped header (a stale TSV).
void check_sweeps(const std::string& path, const std::string& corner, const device::CornerSpec& c,
                  const std::vector<device::DeviceSweeps>& sweeps) {
  for (auto& ds : sweeps) {
    if (ds.corner != corner)
      throw std::runtime_error(path + " holds corner " + ds.corner + " (device " + ds.device + "), not " + corner);
    if (std::fabs(ds.vdd - c.vdd) > 1e-9 || std::fabs(ds.temp.value() - c.temp.value()) > 1e-9)
      throw std::runtime_error(path + ": " + ds.device + " was swept at " + std::to_string(ds.vdd) + " V, " +
                               std::to_string(ds.temp.value()) + " C; the shipped header of " + corner + " says " +
                               std::to_string(c.vdd) + " V, " + std::to_string(c.temp.value()) + " C (stale TSV?)");
  }
}

// Ion/Ioff/SwE of every device of every corner whose sweeps are present, with the .op decks'
// currents beside them; the sweep files that are absent; what the .op decks cost.
struct IonoffRows {
  std::vector<device::IonIoff> rows;
  std::vector<std::string> absent_files;
  double op_cpu = 0;
  int op_runs = 0;
};

IonoffRows ionoff_rows(const Env& env) {
  IonoffRows out;
  for (const std::string& corner : device::corners()) {
    const std::string path = sweep_path(env.run, corner);
    if (!fs::exists(path)) {
      out.absent_files.push_back(path);
      continue;
    }
    const auto sweeps = device::read_sweeps(path);
    if (sweeps.empty()) continue;
    const device::CornerSpec c = device::corner_spec(env.kit, corner);
    check_sweeps(path, corner, c, sweeps);
    const auto op = device::op_currents(env.kit, c, env.run + "/device/ionoff_op");
    out.op_cpu += op.cpu_s;
    out.op_runs += op.runs;
    for (auto& ds : sweeps) {
      auto r = device::ion_ioff(ds);
      r.ion_op = op.on.at(ds.device);
      r.ioff_op = op.off.at(ds.device);
      out.rows.push_back(r);
    }
  }
  return out;
}

// The 1 % gate of sweep against .op over every Ion and Ioff, and the orderings' verdicts.
struct IonoffTally {
  int gate_fail = 0, order_fail = 0, order_missing = 0;
  double worst = 0;  // worst |sweep/op - 1|
};

IonoffTally tally_ionoff(const std::vector<device::IonIoff>& rows, const std::vector<device::Ordering>& orders) {
  IonoffTally t;
  for (auto& r : rows) {
    for (auto [s, op] : {std::pair{r.ion, r.ion_op}, std::pair{r.ioff, r.ioff_op}}) {
      if (!device::within_gate(s, op)) ++t.gate_fail;
      t.worst = std::max(t.worst, device::rel_err(s, op));
    }
  }
  for (auto& ord : orders) {
    t.order_fail += ord.verdict == device::Verdict::Fail;
    t.order_missing += ord.verdict == device::Verdict::Missing;
  }
  return t;
}

}  // namespace

// Reads the sweep TSVs present, extracts Ion/Ioff/SwE, runs the independent .op decks of
// each corner present, and judges the 1 % gate and the orderings. Exit status 1 when a value
// is outside the gate, an ordering fails, or a device or corner is missing from the sweeps.
int cmd_ionoff(const Options& o) {
  Env env(o);
  const IonoffRows in = ionoff_rows(env);
  const auto& rows = in.rows;
  const auto orders = device::check_orderings(rows);
  const auto miss = device::missing(rows);
  write_file(env.run + "/device/ionoff.tsv", device::format_ionoff_tsv(rows));
  std::string md = device::format_ionoff_md(rows, orders, miss);
  for (auto& f : in.absent_files) md += "- (no file " + f + ")\n";
  write_file(env.run + "/device/ionoff.md", md);
  std::cout << md;

  const IonoffTally t = tally_ionoff(rows, orders);
  std::cout << "\n.op check: " << in.op_runs << " ngspice -b runs, " << in.op_cpu << " CPU-s; worst |sweep/op - 1| = "
            << t.worst * 100 << " %, " << t.gate_fail << " of " << 2 * rows.size() << " values outside "
            << device::kOpTol * 100 << " %\norderings: " << orders.size() - t.order_fail - t.order_missing << " pass, "
            << t.order_fail << " fail, " << t.order_missing << " missing; " << miss.size()
            << " device/corner pairs missing from the sweeps\nwrote " << env.run << "/device/ionoff.tsv and ionoff.md\n";
  return t.gate_fail || t.order_fail || t.order_missing || !miss.empty() ? 1 : 0;
}

}  // namespace mural::app
