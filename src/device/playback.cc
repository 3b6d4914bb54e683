#include "device/playback.hh"

#include <cmath>
#include <fstream>
#include <map>
#include <random>
#include <sstream>

#include "deck/template.hh"
#include "spice/cache.hh"

namespace mural::device {

std::string region_of(double vgs, double vth_lin) {
  if (vgs < vth_lin - kRegionHalfWidth) return "sub";
  if (vgs <= vth_lin + kRegionHalfWidth) return "near";
  return "strong";
}

std::vector<PlayPoint> playback_points(const std::string& device, double vdd, int n, unsigned seed) {
  std::mt19937 rng(seed);
  auto uni = [&](double lo, double hi) { return lo + (hi - lo) * (rng() / 4294967296.0); };
  const double step = vdd / sweep_steps(vdd);
  auto on_grid = [&](double v) {
    const double k = std::round(v / step);
    return std::fabs(v - k * step) < 0.25e-3;
  };
  std::vector<PlayPoint> out;
  while (static_cast<int>(out.size()) < n) {
    PlayPoint p;
    p.device = device;
    p.vgs = uni(0.0, vdd);
    p.vds = uni(0.010, vdd);
    if (on_grid(p.vgs) && on_grid(p.vds)) continue;
    out.push_back(p);
  }
  return out;
}

std::string playback_circuit(const CornerSpec& c, const std::vector<DeviceFit>& fits,
                             const std::vector<PlayPoint>& points, double phit) {
  using deck::num;
  std::ostringstream funcs, inst;
  for (auto& f : fits) {
    funcs << ".func f_" << f.device << "(xg,xd) {" << bsource_expr(f.fit.params, "xg", "xd", phit) << "}\n";
    const bool pmos = type_of(f.device) == "p";
    const double s = pmos ? -1 : 1;
    std::ostringstream tg, td;
    int k = 0;
    for (auto& p : points)
      if (p.device == f.device) {
        tg << "," << k << "," << num(s * p.vgs);
        td << "," << k << "," << num(s * p.vds);
        ++k;
      }
    if (k < 2) throw std::invalid_argument("playback: fewer than 2 points for " + f.device);
    const std::string X = f.device;
    const double l = device_l(c);  // the cells' L, as in the sweeps the model was fitted to
    inst << "BG_" << X << " g_" << X << " 0 V=pwl(v(idx)" << tg.str() << ")\n"
         << "BD_" << X << " dd_" << X << " 0 V=pwl(v(idx)" << td.str() << ")\n"
         << "VDB_" << X << " dd_" << X << " db_" << X << " DC 0\n"
         << "NB_" << X << " db_" << X << " g_" << X << " 0 0 " << X << " l=" << num(l) << " nfin=1\n"
         << "VDM_" << X << " dd_" << X << " dm_" << X << " DC 0\n"
         << "BM_" << X << " " << (pmos ? "0 dm_" + X : "dm_" + X + " 0") << " I=f_" << X << "("
         << (pmos ? "-v(g_" + X + "),-v(dm_" + X + ")" : "v(g_" + X + "),v(dm_" + X + ")") << ")\n"
         << ".save i(VDB_" << X << ") i(VDM_" << X << ")\n";
  }
  return deck::render_file("playback.sp", {{"corner", c.name},
                                           {"points", std::to_string(points.size() / std::max<size_t>(1, fits.size()))},
                                           {"models", c.card},
                                           {"temp_c", num(c.temp.value())},
                                           {"funcs", funcs.str()},
                                           {"instances", inst.str()}});
}

void run_playback(const Context& ctx, const CornerSpec& c, const std::vector<DeviceFit>& fits,
                  std::vector<PlayPoint>& points, double phit, const std::string& tag) {
  // Points of one device must be contiguous in `points` only by device name; index them.
  std::map<std::string, int> n;
  for (auto& p : points) ++n[p.device];
  int most = 0;
  for (auto& [d, k] : n) most = std::max(most, k);
  for (auto& [d, k] : n)
    if (k != most) throw std::invalid_argument("playback: every device needs the same number of points");
  const spice::Job job{playback_circuit(c, fits, points, phit), {"dc vidx 0 " + std::to_string(most - 1) + " 1"}};
  const auto r = spice::run_cached(job, tag, ctx.cache, ctx.fail_dir);
  std::map<std::string, int> k;
  auto lower = [](std::string s) {
    for (auto& ch : s) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
    return s;
  };
  for (auto& p : points) {
    const int i = k[p.device]++;
    const auto& b = r.at(lower("i(VDB_" + p.device + ")"));
    const auto& m = r.at(lower("i(VDM_" + p.device + ")"));
    if (static_cast<int>(b.size()) != most || static_cast<int>(m.size()) != most)
      throw spice::SimError(tag + ": the DC sweep returned " + std::to_string(b.size()) + " of " +
                            std::to_string(most) + " points");
    p.id_bsim = std::fabs(b.at(i));
    p.id_model = std::fabs(m.at(i));
  }
}

std::string format_playback(const std::vector<PlayPoint>& pts, const std::string& corner) {
  using deck::num;
  std::ostringstream o;
  o << "device\tflavour\ttype\tcorner\tvgs\tvds\tid_bsim\tid_model\terr\tregion\n";
  for (auto& p : pts)
    o << p.device << '\t' << flavour_of(p.device) << '\t' << type_of(p.device) << '\t' << corner << '\t' << num(p.vgs)
      << '\t' << num(p.vds) << '\t' << num(p.id_bsim) << '\t' << num(p.id_model) << '\t' << num(p.err()) << '\t'
      << p.region << '\n';
  return o.str();
}

std::vector<PlayPoint> read_playback(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::string line;
  std::getline(in, line);
  if (line != "device\tflavour\ttype\tcorner\tvgs\tvds\tid_bsim\tid_model\terr\tregion")
    throw std::runtime_error(path + ":1: not a playback TSV");
  std::vector<PlayPoint> out;
  for (int n = 2; std::getline(in, line); ++n) {
    if (line.empty()) continue;
    std::istringstream s(line);
    PlayPoint p;
    std::string fl, ty, co, err;
    if (!(s >> p.device >> fl >> ty >> co >> p.vgs >> p.vds >> p.id_bsim >> p.id_model >> err >> p.region))
      throw std::runtime_error(path + ":" + std::to_string(n) + ": malformed row");
    out.push_back(p);
  }
  return out;
}

}  // namespace mural::device
