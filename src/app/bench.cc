// make bench: CPU-seconds per characterisation point, three ways, on the same points:
//   (a) the spine's decks (decks/spine/, as main had them before issue 5), one `ngspice -b`
//       process per point: 1 ps forced step, warm-up edge, fixed settle windows;
//   (b) the new jobs, each written as a standalone deck (Job::deck), one `ngspice -b` each;
//   (c) mural itself: one process, one libngspice session, circuits parsed once, `alter`.
// CPU is user + system time of the child processes (wait4), so (a), (b) and (c) are
// measured alike; (c) also reports the process's fixed cost (startup with no point).
//   mural bench --run DIR --cell C [--points N|all] [--seed S] [--repeat R] [--out FILE]
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "app/common.hh"
#include "deck/template.hh"

namespace fs = std::filesystem;

namespace mural::app {
namespace {

using deck::num;
using measure::Edge;

double cpu_of(const rusage& u) {
  return u.ru_utime.tv_sec + u.ru_utime.tv_usec * 1e-6 + u.ru_stime.tv_sec + u.ru_stime.tv_usec * 1e-6;
}

// Runs argv in dir, output to log; returns the child's CPU-seconds. Throws on a non-zero exit.
double run_child(const std::vector<std::string>& argv, const std::string& dir, const std::string& log) {
  const pid_t pid = fork();
  if (pid < 0) throw std::runtime_error("bench: fork failed");
  if (pid == 0) {
    if (chdir(dir.c_str()) != 0) _exit(126);
    if (!freopen(log.c_str(), "w", stdout) || !freopen(log.c_str(), "a", stderr)) _exit(126);
    std::vector<char*> a;
    for (auto& s : argv) a.push_back(const_cast<char*>(s.c_str()));
    a.push_back(nullptr);
    execvp(a[0], a.data());
    _exit(127);
  }
  int status = 0;
  rusage u{};
  if (wait4(pid, &status, 0, &u) < 0) throw std::runtime_error("bench: wait4 failed");
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
    throw std::runtime_error("bench: " + argv[0] + " failed in " + dir + " (log " + log + ")");
  return cpu_of(u);
}

// ---- (a) the spine's decks, rendered as main rendered them before issue 5 -------------

struct Pwl {
  std::ostringstream s;
  double level = 0;
  void start(double v) { s << "0 " << num(v); level = v; }
  void ramp(double t, double len, double v) {
    s << " " << num(t) << " " << num(level) << " " << num(t + len) << " " << num(v);
    level = v;
  }
};

std::string spine_deck(const cell::Context& ctx, const cell::ArcSpec& a, const kit::CellNetlist& net,
                       const cell::Point& p) {
  const cell::Corner& c = ctx.corner;
  const double vdd = c.vdd;
  auto ramp = [&](Edge e, double slew) { return slew * c.derate / (c.slew_hi[cell::idx(e)] - c.slew_lo[cell::idx(e)]); };
  const double settle = 400e-12 + 20.0 * p.load / 1e-15 * 1e-12;
  std::string ports;
  for (auto& x : net.ports) ports += (ports.empty() ? "" : " ") + x;
  deck::Vars v{{"cell", a.cell},          {"related", a.related},       {"output", a.output},
               {"corner", c.name},        {"slew_ps", num(p.slew * 1e12)}, {"slew_lo", num(c.slew_lo[0])},
               {"slew_hi", num(c.slew_hi[0])}, {"load_ff", num(p.load * 1e15)}, {"models", ctx.kit.model_card(c.name)},
               {"subckt", net.text()},    {"temp_c", num(c.temp.value())},     {"vdd", num(vdd)},
               {"ports", ports},          {"load", num(p.load)},         {"tstep", "1e-12"}};
  if (a.kind == cell::Kind::Combinational) {
    const double t_r = settle, r_len = ramp(Edge::Rise, p.slew);
    const double t_f = t_r + r_len + settle, f_len = ramp(Edge::Fall, p.slew);
    Pwl in;
    in.start(0);
    in.ramp(t_r, r_len, vdd);
    in.ramp(t_f, f_len, 0);
    v["related_pwl"] = in.s.str();
    v["ties"] = "";
    v["tstop"] = num(t_f + f_len + settle);
    return deck::render_file("spine/comb_arc.sp", v);
  }
  const double ck_r = ramp(Edge::Rise, p.slew), ck_f = ramp(Edge::Fall, p.slew);
  const double half = std::max(ck_r, ck_f) + settle, period = 2 * half;
  const double d_len = ramp(Edge::Rise, 20e-12);
  Pwl ck, d;
  ck.start(0);
  d.start(0);
  double edges[3];
  for (int k = 0; k < 3; ++k) {
    edges[k] = 50e-12 + k * period;
    ck.ramp(edges[k], ck_r, vdd);
    ck.ramp(edges[k] + half, ck_f, 0);
  }
  const double d_rise = edges[1] - 0.5 * half, d_fall = edges[2] - 0.5 * half;
  d.ramp(d_rise, d_len, vdd);
  d.ramp(d_fall, d_len, 0);
  v["timing_type"] = a.timing_type;
  v["data"] = a.data;
  v["related_pwl"] = ck.s.str();
  v["data_pwl"] = d.s.str();
  v["tstop"] = num(edges[2] + period);
  return deck::render_file("spine/ff_arc.sp", v);
}

// One `ngspice -b` per deck. The spine's decks have no .control block and no .print, so
// batch mode runs their analysis only when asked for a raw file (-r; .save keeps it small).
double run_decks(const std::vector<std::string>& decks, const std::string& dir, bool raw) {
  double cpu = 0;
  for (auto& d : decks) {
    std::vector<std::string> argv{"ngspice", "-b"};
    if (raw) argv.insert(argv.end(), {"-r", d + ".raw"});
    argv.push_back(fs::path(d).filename().string());
    cpu += run_child(argv, dir, d + ".out");
    fs::remove(d + ".raw");
  }
  return cpu;
}

void write(const std::string& path, const std::string& text) { write_file(path, text); }

// (c) in a child process of its own: the points through one session; prints the session's
// CPU and counts, then (--record) writes the jobs as standalone decks for (b).
int bench_session(Env& env, const Options& o, const ArcRun& a, const cell::Corner& c, const kit::CellNetlist& net,
                  const std::vector<cell::Point>& pts, const std::string& np, const std::string& dir) {
  const spice::Cache no_cache("");  // every run is a real run
  env.start_spice();
  std::vector<spice::Job> jobs;
  cell::Context ctx{env.kit, no_cache, dir + "/failed", c, "fresh", {}, &jobs};
  if (!pts.empty() && np != "0") cell::simulate_all(ctx, a.spec.arcs.at(0), net, pts, false);
  rusage u{};
  getrusage(RUSAGE_SELF, &u);
  const auto& ss = spice::Session::instance();
  std::cout << "session cpu_s " << cpu_of(u) << " jobs " << jobs.size() << " parses " << ss.parses()
            << " parse_cpu_s " << ss.parse_cpu_s() << " run_cpu_s " << ss.run_cpu_s() << "\n";
  if (o.count("record")) {  // the same jobs as standalone decks, for (b); after the CPU reading
    fs::create_directories(o.at("record"));
    for (size_t i = 0; i < jobs.size(); ++i)
      write(o.at("record") + "/job" + std::to_string(i) + ".sp", jobs[i].deck());
  }
  return 0;
}

// (a): the spine's deck of every point, written under dir/a; returns their paths.
std::vector<std::string> write_spine_decks(const Env& env, const ArcRun& a, const cell::Corner& c,
                                           const kit::CellNetlist& net, const std::vector<cell::Point>& pts,
                                           const std::string& dir) {
  const spice::Cache no_cache("");
  cell::Context ctx{env.kit, no_cache, dir + "/failed", c, "fresh"};
  std::vector<std::string> a_decks;
  for (size_t i = 0; i < pts.size(); ++i) {
    a_decks.push_back(dir + "/a/point" + std::to_string(i) + ".sp");
    write(a_decks.back(), spine_deck(ctx, a.spec.arcs.at(0), net, pts[i]));
  }
  return a_decks;
}

std::string self_exe() {
  char self[4096];
  const ssize_t len = readlink("/proc/self/exe", self, sizeof self - 1);
  if (len <= 0) throw std::runtime_error("bench: cannot find the mural binary");
  self[len] = '\0';
  return self;
}

// (b) and (c), each the least of `repeat` interleaved measurements; (c)'s fixed cost too.
struct BenchBC {
  double cpu_fixed = 1e30, cpu_c = 1e30, cpu_b = 1e30;
  size_t b_decks = 0;
};

// (b) and (c) differ by a few per cent, less than this machine's run-to-run noise in CPU
// time (1.7x between two runs of one job list, seen here): each is measured `repeat` times, interleaved,
// and the least is kept. (a) is 10x apart and costly, so it runs once.
BenchBC measure_bc(const std::vector<std::string>& child, const std::string& np, const std::string& dir, int repeat) {
  auto with = [&](std::vector<std::string> v, std::vector<std::string> more) {
    v.insert(v.end(), more.begin(), more.end());
    return v;
  };
  BenchBC r;
  std::vector<std::string> b_decks;
  for (int k = 0; k < repeat; ++k) {
    r.cpu_fixed = std::min(r.cpu_fixed, run_child(with(child, {"--points", "0"}), dir + "/c", dir + "/c/fixed.out"));
    fs::remove_all(dir + "/b/jobs");
    r.cpu_c = std::min(r.cpu_c, run_child(with(child, {"--points", np, "--record", dir + "/b/jobs"}), dir + "/c",
                                          dir + "/c/run.out"));
    b_decks.clear();
    for (auto& e : fs::directory_iterator(dir + "/b/jobs"))
      if (e.path().extension() == ".sp") b_decks.push_back(e.path().string());
    fs::copy_file(dir + "/b/.spiceinit", dir + "/b/jobs/.spiceinit");
    r.cpu_b = std::min(r.cpu_b, run_decks(b_decks, dir + "/b/jobs", false));
  }
  r.b_decks = b_decks.size();
  return r;
}

// The session's own account (its printed line): circuits parsed, CPU in parsing, jobs run.
struct SessionAccount {
  double parses = 0, parse_cpu = 0, jobs = 0;
};
SessionAccount read_session_account(const std::string& file) {
  std::ifstream rin(file);
  std::string word;
  SessionAccount s;
  while (rin >> word) {
    if (word == "parses") rin >> s.parses;
    if (word == "parse_cpu_s") rin >> s.parse_cpu;
    if (word == "jobs") rin >> s.jobs;
  }
  return s;
}

const char* const kBenchHeader =
    "| cell | points | repeats of (b), (c) | (a) spine, ngspice -b, CPU-s/point | (b) new decks, ngspice -b, CPU-s/point | "
    "(c) mural session, CPU-s/point | (c) fixed cost per process, CPU-s | (a)/(c) | (b)/(c) | "
    "(c) circuits parsed / jobs | CPU-s per parse | parsing once saves, CPU-s/point |\n"
    "|---|---|---|---|---|---|---|---|---|---|---|---|\n";

std::string bench_row(const std::string& cell_name, size_t points, int repeat, double cpu_a, size_t a_decks,
                      const BenchBC& bc, const SessionAccount& s) {
  const double n = static_cast<double>(points);
  const double per_parse = s.parses > 0 ? s.parse_cpu / s.parses : 0;
  std::ostringstream t;
  t.precision(3);
  t << "| " << cell_name << " | " << points << " | " << repeat << " | " << cpu_a / n << " (" << a_decks << " decks) | "
    << bc.cpu_b / n << " (" << bc.b_decks << " decks) | " << bc.cpu_c / n << " | " << bc.cpu_fixed << " | "
    << cpu_a / bc.cpu_c << " | " << bc.cpu_b / bc.cpu_c << " | " << s.parses << " / " << s.jobs << " | " << per_parse
    << " | " << (s.jobs - s.parses) * per_parse / n << " |\n";
  return t.str();
}

}  // namespace

int cmd_bench(const Options& o) {
  Env env(o);
  const std::string cell_name = need(o, "cell"), mode = get(o, "mode", "all");
  const std::string np = get(o, "points", "12");
  const std::string seed = get(o, "seed", std::to_string(kSeed));
  const ArcRun a = prepare(cell_name);
  const cell::Corner c = cell::corner_from(a.header, a.corner);
  const auto pts = index_points(a.index, np == "all" ? -1 : std::stoi(np), static_cast<unsigned>(std::stoul(seed)));
  const auto net = env.kit.cell(cell_name);
  const std::string dir = fs::absolute(env.run + "/bench/" + cell_name).string();
  if (mode == "session") return bench_session(env, o, a, c, net, pts, np, dir);

  fs::remove_all(dir);
  for (auto sub : {"a", "b", "c"}) fs::create_directories(dir + "/" + sub);
  for (auto sub : {"a", "b"})
    write(dir + "/" + sub + "/.spiceinit", "set num_threads=1\nosdi " + env.kit.osdi() + "\n");
  const std::vector<std::string> a_decks = write_spine_decks(env, a, c, net, pts, dir);
  const double cpu_a = run_decks(a_decks, dir + "/a", true);

  const std::vector<std::string> child{self_exe(), "bench",  "--mode",   "session", "--run", env.run, "--kit",
                                       env.kit.root(), "--cell", cell_name, "--seed", seed};
  const int repeat = std::stoi(get(o, "repeat", "3"));
  const BenchBC bc = measure_bc(child, np, dir, repeat);
  const std::string row =
      bench_row(cell_name, pts.size(), repeat, cpu_a, a_decks.size(), bc, read_session_account(dir + "/c/run.out"));
  std::cout << kBenchHeader << row;
  if (o.count("out")) {
    const bool fresh = !fs::exists(o.at("out")) || fs::file_size(o.at("out")) == 0;
    write_file(o.at("out"), (fresh ? std::string() : read_file(o.at("out"))) + (fresh ? kBenchHeader : "") + row);
  }
  return 0;
}

}  // namespace mural::app
