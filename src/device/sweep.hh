// Device sweeps of Milestone 1: Id-Vgs and Id-Vds of the six ASAP7 devices (nmos/pmos x
// rvt/lvt/slvt, one fin) at the three shipped corners, from the project's own ngspice runs.
//
// One circuit per corner (decks/device_corner.sp): all six devices, each with its own drain
// and gate sources and a DC source in series with its gate, the corner's card inline and
// .temp at the corner's Celsius. Every curve is one spice::Job on that same circuit text whose
// commands (decks/device_sweep.ctl) set every source with `alter` and run one `dc`, so a
// worker parses the circuit (and the card) once; a different card is a different circuit.
//
// Magnitudes throughout: vgs, vds and id are |Vgs|, |Vds| in volts and |Id| per fin in
// amperes (pMOS are biased with negative voltages; the sign is handled here).
#pragma once
#include <map>
#include <string>
#include <vector>

#include "device/device.hh"
#include "device/kind.hh"
#include "kit/kit.hh"
#include "kit/temperature.hh"

namespace mural::device {

// A corner as the sweeps run it: nominal voltage and temperature of the shipped Liberty header
// of that corner, and the model card text put inline in the circuit.
struct CornerSpec {
  std::string name;  // TT, FF, SS
  double vdd = 0;    // volts
  kit::Celsius temp{0.0};
  std::string card;  // model card text (kit.model_card(name), or an edited copy)
  double l = 0;      // metres: the L every device is instantiated with, the cells' L
};
// c.l checked (> 0): what every Milestone 1 deck instantiates its devices with. Throws naming the corner.
double device_l(const CornerSpec& c);
// nom_voltage and nom_temperature read from the shipped SEQ header of the corner, the kit's card,
// and l = kit.device_length().l (the one L of the kit's cell netlist; not the card's default l).
CornerSpec corner_spec(const kit::Kit& kit, const std::string& corner);

// The six devices in the order they are written: nmos rvt, lvt, slvt, then pmos.
const std::vector<std::string>& all_devices();
// "R", "L", "SL" from the model name (rvt, lvt, slvt); throws for another model.
std::string flavour_of(const std::string& device);
// "n" or "p".
std::string type_of(const std::string& device);
// The device of a type ("n", "p") and a kit flavour ("R", "L", "SL"): ("p", "R") -> pmos_rvt.
// Throws naming both for a pair none of the six devices has.
std::string device_of(const std::string& type, const std::string& flavour);
// Comma list of device names ("all" or "" = all six), each checked against all_devices().
std::vector<std::string> parse_devices(const std::string& list);


// One curve: Id-Vgs at a fixed |Vds| (idvg_lin: 50 mV, idvg_sat: Vdd) or Id-Vds at a fixed
// |Vgs| (idvd). vgs, vds, id point by point as ngspice solved them.
struct Curve {
  Kind kind = Kind::IdvgLin;
  double fixed = 0;  // the |Vds| (Id-Vgs) or |Vgs| (Id-Vds) asked for, volts
  std::vector<double> vgs, vds, id;
};

struct DeviceSweeps {
  std::string device, corner;
  double vdd = 0;
  kit::Celsius temp{0.0};
  std::vector<Curve> curves;  // idvg_lin, idvg_sat, then idvd at k*Vdd/4, k = 0..4
  // The curve of that kind whose fixed voltage is within 1 uV of `fixed`; throws when absent.
  const Curve& curve(Kind kind, double fixed) const;
};

constexpr double kVdsLin = 0.05;      // |Vds| of the linear Id-Vgs, volts
constexpr double kStepTarget = 5e-3;  // sweep step: Vdd / round(Vdd / 5 mV)
constexpr int kVgsSteps = 4;          // Id-Vds at |Vgs| = k * Vdd / 4, k = 0..4
constexpr int kNfin = 1;
// Points of a 0..Vdd sweep: round(Vdd / 5 mV) steps, so the last point is Vdd exactly.
int sweep_steps(double vdd);

// Gate-series shift per device (volts, the DC value of VSH_X: V(gi) - V(g)); absent = 0.
using Shifts = std::map<std::string, double>;

// The corner's circuit (decks/device_corner.sp) with the card of `c`, every device at l = c.l.
std::string corner_circuit(const CornerSpec& c);

struct SweepStats {
  int jobs = 0, hits = 0, misses = 0;
};

// Every curve (2 Id-Vgs + 5 Id-Vds) of each device at one corner, through spice::run_cached.
std::vector<DeviceSweeps> sweep_corner(const Context& ctx, const CornerSpec& c, const std::vector<std::string>& devices,
                                       const Shifts& vshift = {}, SweepStats* stats = nullptr);
// One Id-Vgs curve, |Vgs| 0..Vdd at |Vds| = vds_abs, with a gate shift on that device.
Curve idvg(const Context& ctx, const CornerSpec& c, const std::string& device, double vds_abs, double vshift = 0,
           SweepStats* stats = nullptr);
// One Id-Vds curve, |Vds| 0..Vdd at |Vgs| = vgs_abs.
Curve idvd(const Context& ctx, const CornerSpec& c, const std::string& device, double vgs_abs, double vshift = 0,
           SweepStats* stats = nullptr);

// TSV, one row per point: device flavour type corner vdd temp_c kind vgs vds id (header line first).
extern const char* const kSweepHeader;
std::string format_sweeps(const std::vector<DeviceSweeps>& all);
// Reads what format_sweeps wrote back into the same structs (curves in file order); throws
// naming the line for a wrong header, a short row or a number that does not parse.
std::vector<DeviceSweeps> parse_sweeps(const std::string& text, const std::string& name = "sweep TSV");
std::vector<DeviceSweeps> read_sweeps(const std::string& path);

}  // namespace mural::device
