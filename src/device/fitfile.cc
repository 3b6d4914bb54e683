#include "device/fitfile.hh"

#include <fstream>
#include <map>
#include <sstream>

#include "deck/template.hh"

namespace mural::device {
namespace {

std::vector<std::string> split_tab(const std::string& l) {
  std::vector<std::string> out;
  std::string cur;
  for (char ch : l) {
    if (ch == '\t') {
      out.push_back(cur);
      cur.clear();
    } else if (ch != '\r') {
      cur += ch;
    }
  }
  out.push_back(cur);
  return out;
}

const std::vector<std::string>& head() {
  static const std::vector<std::string> h = [] {
    std::vector<std::string> v{"device", "flavour",   "type",      "corner", "vdd",    "temp_c",   "vth_lin_v",
                               "vth_sat_v", "ss_mv_dec", "dibl_mv_v", "ion_a",  "ioff_a", "i_crit_a", "gidl"};
    for (int i = 0; i < Params::Count; ++i) v.push_back(Params::name(i));
    for (const char* s : {"train_points", "train_max_err", "evals", "starts", "converged_starts"}) v.push_back(s);
    return v;
  }();
  return h;
}

}  // namespace

std::string format_fits(const std::vector<DeviceFit>& fits) {
  std::ostringstream o;
  for (size_t i = 0; i < head().size(); ++i) o << (i ? "\t" : "") << head()[i];
  o << "\n";
  using deck::num;
  for (size_t k = 0; k < fits.size(); ++k) {
    const auto& f = fits[k];
    o << f.device << '\t' << f.flavour << '\t' << f.type << '\t' << f.corner << '\t' << num(f.vdd) << '\t'
      << num(f.temp_c) << '\t' << num(f.ex.vth_lin) << '\t' << num(f.ex.vth_sat) << '\t' << num(f.ex.ss_mv_dec) << '\t'
      << num(f.ex.dibl_mv_v) << '\t' << num(f.ex.ion) << '\t' << num(f.ex.ioff) << '\t' << num(f.ex.i_crit) << '\t'
      << (f.fit.params.gidl ? 1 : 0);
    for (int i = 0; i < Params::Count; ++i) o << '\t' << num(f.fit.params[i]);
    o << '\t' << f.train_points << '\t' << num(f.fit.train_max_err) << '\t' << f.fit.evals << '\t' << f.fit.starts
      << '\t' << f.fit.converged_starts << '\n';
  }
  return o.str();
}

std::vector<DeviceFit> read_fits(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  std::string line;
  std::getline(in, line);
  if (split_tab(line) != head()) throw std::runtime_error(path + ":1: not a fit TSV (header differs)");
  std::vector<DeviceFit> out;
  for (int n = 2; std::getline(in, line); ++n) {
    if (line.empty()) continue;
    const auto c = split_tab(line);
    if (c.size() != head().size()) throw std::runtime_error(path + ":" + std::to_string(n) + ": wrong column count");
    std::map<std::string, std::string> m;
    for (size_t i = 0; i < c.size(); ++i) m[head()[i]] = c[i];
    auto d = [&](const std::string& k) {
      try {
        size_t pos = 0;
        const double v = std::stod(m.at(k), &pos);
        if (pos != m.at(k).size()) throw std::invalid_argument(k);
        return v;
      } catch (const std::exception&) {
        throw std::runtime_error(path + ":" + std::to_string(n) + ": column " + k + " is not a number");
      }
    };
    DeviceFit f;
    f.device = m["device"], f.flavour = m["flavour"], f.type = m["type"], f.corner = m["corner"];
    f.vdd = d("vdd"), f.temp_c = d("temp_c");
    f.ex.vth_lin = d("vth_lin_v"), f.ex.vth_sat = d("vth_sat_v"), f.ex.ss_mv_dec = d("ss_mv_dec");
    f.ex.dibl_mv_v = d("dibl_mv_v"), f.ex.ion = d("ion_a"), f.ex.ioff = d("ioff_a"), f.ex.i_crit = d("i_crit_a");
    f.fit.params.gidl = d("gidl") != 0;
    for (int i = 0; i < Params::Count; ++i) f.fit.params[i] = d(Params::name(i));
    f.train_points = static_cast<int>(d("train_points"));
    f.fit.train_max_err = d("train_max_err");
    f.fit.evals = static_cast<int>(d("evals"));
    f.fit.starts = static_cast<int>(d("starts"));
    f.fit.converged_starts = static_cast<int>(d("converged_starts"));
    out.push_back(f);
  }
  return out;
}

}  // namespace mural::device
