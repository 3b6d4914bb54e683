#include "device/playback.hh"

#include <cmath>
#include <fstream>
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

namespace {

std::string point_id(const PlayPoint& p, size_t k) { return p.device + "_" + std::to_string(k); }

}  // namespace

std::string playback_circuit(const CornerSpec& c, const std::vector<DeviceFit>& fits,
                             const std::vector<PlayPoint>& points, double phit) {
  using deck::num;
  std::ostringstream funcs, inst;
  for (auto& f : fits)
    funcs << ".func f_" << f.device << "(xg,xd) {" << bsource_expr(f.fit.params, "xg", "xd", phit) << "}\n";
  for (size_t k = 0; k < points.size(); ++k) {
    const auto& p = points[k];
    const bool pmos = type_of(p.device) == "p";
    const double s = pmos ? -1 : 1;
    const std::string id = point_id(p, k);
    const std::string g = "g_" + id, db = "db_" + id, dm = "dm_" + id;
    const double l = kit::card_param(c.card, p.device, "l", "playback card");
    inst << "VG_" << id << " " << g << " 0 DC " << num(s * p.vgs) << "\n"
         << "VDB_" << id << " " << db << " 0 DC " << num(s * p.vds) << "\n"
         << "NB_" << id << " " << db << " " << g << " 0 0 " << p.device << " l=" << num(l) << " nfin=1\n"
         << "VDM_" << id << " " << dm << " 0 DC " << num(s * p.vds) << "\n"
         << "BM_" << id << " " << (pmos ? "0 " + dm : dm + " 0") << " I=f_" << p.device << "("
         << (pmos ? "-v(" + g + "),-v(" + dm + ")" : "v(" + g + "),v(" + dm + ")") << ")\n"
         << ".save i(VDB_" << id << ") i(VDM_" << id << ")\n";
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
  const spice::Job job{playback_circuit(c, fits, points, phit), {"op"}};
  const auto r = spice::run_cached(job, tag, ctx.cache, ctx.fail_dir);
  for (size_t k = 0; k < points.size(); ++k) {
    const std::string id = point_id(points[k], k);
    auto lower = [](std::string s) {
      for (auto& ch : s) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
      return s;
    };
    points[k].id_bsim = std::fabs(r.at(lower("i(VDB_" + id + ")")).at(0));
    points[k].id_model = std::fabs(r.at(lower("i(VDM_" + id + ")")).at(0));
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
