#include "device/ionoff_op.hh"

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "deck/template.hh"
#include "spice/batch.hh"
#include "spice/cache.hh"  // fnv1a64 only

namespace fs = std::filesystem;

namespace mural::device {
namespace {

using deck::num;

constexpr long kCpuLimitS = 60;  // an .op of six single-fin devices takes well under a second

std::string slurp(const std::string& path) {
  std::ifstream f(path, std::ios::binary);
  std::stringstream ss;
  ss << f.rdbuf();
  return ss.str();
}

void spit(const std::string& path, const std::string& text) {
  std::ofstream f(path, std::ios::binary);
  f << text;
  if (!f) throw std::runtime_error("cannot write " + path);
}

std::string error_lines(const std::string& text) {
  std::istringstream in(text);
  std::string found;
  for (std::string l; std::getline(in, l);)
    if (l.find("Error") != std::string::npos || l.find("aborted") != std::string::npos ||
        l.find("singular") != std::string::npos || l.find("Fatal") != std::string::npos ||
        l.find("no convergence") != std::string::npos)
      found += (found.empty() ? "" : " | ") + l;
  return found;
}

}  // namespace

std::map<std::string, double> parse_op_currents(const std::string& text) {
  std::map<std::string, double> out;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) {
    std::istringstream ls(l);
    std::string name, val;
    if (!(ls >> name >> val)) continue;
    const auto br = name.rfind("#branch");
    if (br == std::string::npos || br + 7 != name.size()) continue;
    char* end = nullptr;
    const double v = std::strtod(val.c_str(), &end);
    if (*end != '\0' || !std::isfinite(v)) continue;
    std::string n = name.substr(0, br);
    for (auto& ch : n) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
    out[n] = v;
  }
  return out;
}

OpCurrents op_currents(const kit::Kit& kit, const CornerSpec& c, const std::string& dir) {
  static const char* const devices[] = {"nmos_rvt", "nmos_lvt", "nmos_slvt", "pmos_rvt", "pmos_lvt", "pmos_slvt"};
  const std::string spiceinit = "* written by mural ionoff\nset num_threads=1\nosdi " + kit.osdi() + "\n";
  OpCurrents res;
  for (const bool on : {true, false}) {
    const std::string state = on ? "on" : "off";
    deck::Vars v{{"corner", c.name},         {"state", state},       {"vdd", num(c.vdd)},
                 {"temp_c", num(c.temp.value())}, {"on", on ? "1" : "0"}, {"models", c.card}};
    v["l"] = num(device_l(c));  // the cells' L, as in the sweeps
    const std::string deck = deck::render_file("ionoff_op.sp", v);
    char key[17];
    std::snprintf(key, sizeof key, "%016llx",
                  static_cast<unsigned long long>(spice::fnv1a64("mural-ionoff-op-v1\n" + spiceinit + deck)));
    const std::string work = dir + "/work/" + key + "." + std::to_string(getpid());
    fs::remove_all(work);
    fs::create_directories(work);
    spit(work + "/deck.sp", deck);
    spit(work + "/.spiceinit", spiceinit);
    double cpu = 0;
    const auto run = spice::run_ngspice(work, {"-b", "deck.sp"}, "ngspice.out", "ngspice.err", kCpuLimitS);
    const int status = run.status;
    cpu = run.cpu_s;
    res.cpu_s += cpu;
    ++res.runs;
    const std::string out = slurp(work + "/ngspice.out"), err = slurp(work + "/ngspice.err");
    const auto cur = parse_op_currents(out);
    std::string why, who = "devices nmos/pmos rvt/lvt/slvt (flavours R, L, SL)";
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) why = "ngspice " + spice::batch_status_text(status, kCpuLimitS);
    const std::string errs = error_lines(out + "\n" + err);
    if (why.empty() && !errs.empty()) why = "ngspice reported: " + errs;
    for (const char* d : devices) {
      if (!why.empty()) break;
      auto it = cur.find(std::string("vdrain_") + d);
      if (it == cur.end()) {
        who = std::string("device ") + d + " flavour " + flavour_of(d);
        why = "no drain current in the .op printout";
      } else {
        (on ? res.on : res.off)[d] = std::fabs(it->second);
      }
    }
    if (!why.empty()) {
      const std::string kept = dir + "/failed/" + key;
      fs::remove_all(kept);
      fs::create_directories(dir + "/failed");
      fs::rename(work, kept);
      const std::string msg = "ionoff .op check, " + who + ", corner " + c.name + ", state " + state + " [deck " + key +
                              "]: " + why + "; deck kept at " + kept + "/deck.sp (cd there; ngspice -b deck.sp)";
      spit(kept + "/error.txt", msg + "\n");
      throw std::runtime_error(msg);
    }
    fs::remove_all(work);
  }
  std::error_code ec;
  fs::remove(dir + "/work", ec);  // only when empty
  fs::remove(dir, ec);
  return res;
}

}  // namespace mural::device
