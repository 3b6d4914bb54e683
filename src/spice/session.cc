#include "spice/session.hh"

#include "spice/cache.hh"

#include <ngspice/sharedspice.h>

#include <algorithm>
#include <cctype>
#include <clocale>
#include <cstdlib>
#include <cstring>
#include <ctime>
#include <fstream>
#include <sstream>

namespace mural::spice {
namespace {

// ngspice parses numbers with the C library; keep LC_NUMERIC at "C" around every call.
class CLocale {
 public:
  CLocale() {
    const char* old = std::setlocale(LC_NUMERIC, nullptr);
    saved_ = old ? old : "C";
    std::setlocale(LC_NUMERIC, "C");
  }
  ~CLocale() { std::setlocale(LC_NUMERIC, saved_.c_str()); }

 private:
  std::string saved_;
};

std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
  return s;
}

double cpu_now() {
  timespec t{};
  clock_gettime(CLOCK_PROCESS_CPUTIME_ID, &t);
  return t.tv_sec + t.tv_nsec * 1e-9;
}

std::string tail(const std::string& log, size_t n) {
  return log.size() <= n ? log : "..." + log.substr(log.size() - n);
}

}  // namespace

const std::vector<double>& Result::at(const std::string& name) const {
  auto it = vecs.find(lower(name));
  if (it == vecs.end()) {
    std::string have;
    for (auto& [k, v] : vecs) have += " " + k;
    throw SimError("vector '" + name + "' not in result; have:" + have);
  }
  return it->second;
}

std::string Job::deck() const {
  std::istringstream in(circuit);
  std::string d;
  for (std::string l; std::getline(in, l);)
    if (lower(l) != ".end") d += l + "\n";
  d += ".control\n";
  if (commands.empty()) d += "run\n";
  for (auto& c : commands) d += c + "\n";
  return d + ".endc\n.end\n";
}

Session& Session::instance() {
  static Session s;
  return s;
}

Session::Session() {
  // One thread per ngspice run: the OSDI loader may use OpenMP.
  setenv("OMP_NUM_THREADS", "1", 1);
  CLocale c;
  ngSpice_Init(&Session::on_char, &Session::on_stat, &Session::on_exit, &Session::on_data,
               &Session::on_init_data, &Session::on_bg, this);
  command("set num_threads=1");
  log_.clear();
  command("version -s");
  const auto at = log_.find("ngspice-");
  version_ = at == std::string::npos ? "ngspice-unknown" : log_.substr(at, log_.find_first_of(" \n", at) - at);
  identity_ = version_;
}

void Session::command(const std::string& cmd) {
  CLocale c;
  std::vector<char> buf(cmd.begin(), cmd.end());
  buf.push_back('\0');
  ngSpice_Command(buf.data());
}

void Session::load_osdi(const std::string& path) {
  if (osdi_ == path) return;
  if (!osdi_.empty()) throw SimError("one OSDI library per session; have " + osdi_ + ", asked " + path);
  std::ifstream f(path, std::ios::binary);
  if (!f) throw SimError("cannot read OSDI " + path);
  std::stringstream bytes;
  bytes << f.rdbuf();
  log_.clear();
  error_seen_ = false;
  command("osdi " + path);
  ++osdi_loads_;
  if (error_seen_) throw SimError("cannot load OSDI " + path + ":\n" + tail(log_, 2000));
  osdi_ = path;
  char digest[17];
  std::snprintf(digest, sizeof digest, "%016llx", static_cast<unsigned long long>(fnv1a64(bytes.str())));
  identity_ = version_ + " osdi " + digest;
}

void Session::unload_circuit() {
  if (loaded_.empty()) return;
  command("remcirc");
  loaded_.clear();
}

void Session::load_circuit(const std::string& circuit, const std::string& tag) {
  if (circuit == loaded_) return;
  unload_circuit();
  std::vector<std::string> lines;
  std::istringstream in(circuit);
  for (std::string l; std::getline(in, l);) lines.push_back(l);
  if (lines.empty() || lower(lines.back()) != ".end") lines.push_back(".end");
  std::vector<char*> circ;
  for (auto& l : lines) circ.push_back(l.data());
  circ.push_back(nullptr);
  const double t0 = cpu_now();
  {
    CLocale c;
    ngSpice_Circ(circ.data());
  }
  parse_cpu_s_ += cpu_now() - t0;
  ++parses_;
  if (error_seen_) {
    command("remcirc");
    throw SimError(tag + ": ngspice could not parse the circuit\n" + tail(log_, 3000));
  }
  loaded_ = circuit;
}

Result Session::run(const Job& job, const std::string& tag) {
  if (exited_) throw SimError(tag + ": ngspice session has exited");
  if (osdi_.empty()) throw SimError(tag + ": OSDI not loaded before the deck");
  log_.clear();
  error_seen_ = false;
  names_.clear();
  columns_.clear();
  load_circuit(job.circuit, tag);
  const double t0 = cpu_now();
  if (job.commands.empty()) command("run");
  for (auto& c : job.commands)
    if (!error_seen_ && !exited_) command(c);
  run_cpu_s_ += cpu_now() - t0;
  ++runs_;
  command("destroy all");
  command("delete all");  // stop breakpoints of this job

  const bool aborted = log_.find("aborted") != std::string::npos ||
                       log_.find("Timestep too small") != std::string::npos ||
                       log_.find("simulation(s) aborted") != std::string::npos;
  // An operating point (`op` alone) gives one row; every other analysis at least two.
  const bool op = job.commands.size() == 1 && job.commands[0] == "op";
  if (error_seen_ || aborted || columns_.empty() || columns_[0].size() < (op ? 1u : 2u)) {
    unload_circuit();  // parse the circuit afresh for the next job
    throw SimError(tag + ": ngspice run failed\n" + tail(log_, 3000));
  }
  Result r;
  r.stopped = log_.find("condition met: stop") != std::string::npos;
  for (size_t i = 0; i < names_.size(); ++i) r.vecs[names_[i]] = std::move(columns_[i]);
  return r;
}

int Session::on_char(char* text, int, void* self) {
  auto* s = static_cast<Session*>(self);
  std::string t = text ? text : "";
  s->log_ += t + "\n";
  // stderr lines carry the failures; ngspice's own warnings about unknown model
  // parameters (version, nseg ...) are benign and reported as "Warning".
  if (t.rfind("stderr Error", 0) == 0 || t.find("stderr Error:") != std::string::npos)
    s->error_seen_ = true;
  return 0;
}

int Session::on_stat(char*, int, void*) { return 0; }

int Session::on_exit(int status, bool, bool, int, void* self) {
  auto* s = static_cast<Session*>(self);
  s->exited_ = true;
  s->error_seen_ = true;
  s->log_ += "ngspice requested exit, status " + std::to_string(status) + "\n";
  return 0;
}

int Session::on_init_data(vecinfoall* info, int, void* self) {
  auto* s = static_cast<Session*>(self);
  s->names_.clear();
  s->columns_.clear();
  // The data callback names node voltages "n" and source currents "v1#branch"; store them
  // as the deck's .save spells them: v(n), i(v1). Scale vectors keep their names.
  for (int i = 0; i < info->veccount; ++i) {
    std::string n = lower(info->vecs[i]->vecname);
    const auto br = n.find("#branch");
    if (br != std::string::npos)
      n = "i(" + n.substr(0, br) + ")";
    else if (n != "time" && n != "v-sweep" && n != "frequency" && n.rfind("v(", 0) != 0 && n.rfind("i(", 0) != 0)
      n = "v(" + n + ")";
    s->names_.push_back(n);
  }
  s->columns_.resize(s->names_.size());
  return 0;
}

int Session::on_data(vecvaluesall* data, int, int, void* self) {
  auto* s = static_cast<Session*>(self);
  const int n = std::min<int>(data->veccount, static_cast<int>(s->columns_.size()));
  for (int i = 0; i < n; ++i) s->columns_[i].push_back(data->vecsa[i]->creal);
  return 0;
}

int Session::on_bg(bool, int, void*) { return 0; }

}  // namespace mural::spice
