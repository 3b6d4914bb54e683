#include "spice/session.hh"

#include <ngspice/sharedspice.h>

#include <algorithm>
#include <cctype>
#include <clocale>
#include <cstdlib>
#include <cstring>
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
  log_.clear();
  error_seen_ = false;
  command("osdi " + path);
  if (error_seen_) throw SimError("cannot load OSDI " + path + ":\n" + tail(log_, 2000));
  osdi_ = path;
}

Result Session::run(const std::string& deck, const std::string& tag) {
  if (exited_) throw SimError(tag + ": ngspice session has exited");
  if (osdi_.empty()) throw SimError(tag + ": OSDI not loaded before the deck");
  log_.clear();
  error_seen_ = false;
  names_.clear();
  columns_.clear();

  std::vector<std::string> lines;
  std::istringstream in(deck);
  for (std::string l; std::getline(in, l);) lines.push_back(l);
  if (lines.empty() || lower(lines.back()) != ".end") lines.push_back(".end");
  std::vector<char*> circ;
  for (auto& l : lines) circ.push_back(l.data());
  circ.push_back(nullptr);
  {
    CLocale c;
    ngSpice_Circ(circ.data());
  }
  bool parse_error = error_seen_;
  if (!parse_error) command("run");
  ++runs_;
  command("destroy all");
  command("remcirc");

  const bool aborted = log_.find("aborted") != std::string::npos ||
                       log_.find("Timestep too small") != std::string::npos ||
                       log_.find("simulation(s) aborted") != std::string::npos;
  if (parse_error || error_seen_ || aborted || columns_.empty() || columns_[0].size() < 2)
    throw SimError(tag + ": ngspice run failed\n" + tail(log_, 3000));

  Result r;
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
