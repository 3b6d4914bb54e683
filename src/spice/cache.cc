#include "spice/cache.hh"

#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <unistd.h>

namespace fs = std::filesystem;

namespace mural::spice {
namespace {

constexpr char kMagic[] = "MURALVEC3\n";
constexpr size_t kMagicLen = sizeof kMagic - 1;

template <class T>
void put(std::string& s, const T& v) {
  s.append(reinterpret_cast<const char*>(&v), sizeof v);
}

// Reads sizeof(T) bytes at pos; false past the end.
template <class T>
bool get(const std::string& s, size_t& pos, T& v) {
  if (pos + sizeof v > s.size()) return false;
  std::memcpy(&v, s.data() + pos, sizeof v);
  pos += sizeof v;
  return true;
}

}  // namespace

uint64_t fnv1a64(const std::string& text) {
  uint64_t h = 1469598103934665603ull;
  for (unsigned char c : text) {
    h ^= c;
    h *= 1099511628211ull;
  }
  return h;
}

std::string job_key(const Job& job, const std::string& identity) {
  std::string all = "mural-vec-v3\n" + identity + "\n" + job.circuit + "\n.control\n";
  for (auto& c : job.commands) all += c + "\n";
  char buf[17];
  std::snprintf(buf, sizeof buf, "%016llx", static_cast<unsigned long long>(fnv1a64(all)));
  return buf;
}

std::string deck_key(const std::string& deck) { return job_key(Job{deck, {}}, Session::instance().identity()); }

// Payload: u8 stopped, u32 count, then per vector: u32 name length, name, u64 n, n doubles.
std::string encode(const Result& r) {
  std::string p;
  put<uint8_t>(p, r.stopped ? 1 : 0);
  put<uint32_t>(p, static_cast<uint32_t>(r.vecs.size()));
  for (auto& [name, v] : r.vecs) {
    put<uint32_t>(p, static_cast<uint32_t>(name.size()));
    p += name;
    put<uint64_t>(p, v.size());
    p.append(reinterpret_cast<const char*>(v.data()), v.size() * sizeof(double));
  }
  std::string out(kMagic, kMagicLen);
  out += p;
  put<uint64_t>(out, fnv1a64(p));
  return out;
}

bool decode(const std::string& bytes, Result& out) {
  if (bytes.size() < kMagicLen + sizeof(uint64_t) || bytes.compare(0, kMagicLen, kMagic) != 0) return false;
  const std::string payload = bytes.substr(kMagicLen, bytes.size() - kMagicLen - sizeof(uint64_t));
  size_t tail = bytes.size() - sizeof(uint64_t);
  uint64_t sum = 0;
  if (!get(bytes, tail, sum) || sum != fnv1a64(payload)) return false;
  size_t pos = 0;
  uint8_t stopped = 0;
  uint32_t count = 0;
  if (!get(payload, pos, stopped) || !get(payload, pos, count)) return false;
  Result r;
  r.stopped = stopped != 0;
  for (uint32_t i = 0; i < count; ++i) {
    uint32_t len = 0;
    uint64_t n = 0;
    if (!get(payload, pos, len) || pos + len > payload.size()) return false;
    std::string name = payload.substr(pos, len);
    pos += len;
    if (!get(payload, pos, n) || n > (payload.size() - pos) / sizeof(double)) return false;
    std::vector<double> v(n);
    std::memcpy(v.data(), payload.data() + pos, n * sizeof(double));
    pos += n * sizeof(double);
    r.vecs[name] = std::move(v);
  }
  if (pos != payload.size()) return false;
  out = std::move(r);
  return true;
}

Cache::Cache(std::string dir) : dir_(std::move(dir)) {
  if (!dir_.empty()) fs::create_directories(dir_);
}

bool Cache::load(const std::string& key, Result& out) const {
  if (dir_.empty()) return false;
  std::ifstream f(path(key), std::ios::binary);
  if (!f) return false;
  std::stringstream ss;
  ss << f.rdbuf();
  if (decode(ss.str(), out)) return true;
  std::cerr << "cache: " << path(key) << " is damaged (truncated or unreadable); rejected, the job reruns\n";
  std::error_code ec;
  fs::remove(path(key), ec);
  return false;
}

void Cache::store(const std::string& key, const Result& r) const {
  if (dir_.empty()) return;
  const std::string tmp = path(key) + ".tmp" + std::to_string(::getpid());
  {
    std::ofstream f(tmp, std::ios::binary);
    const std::string bytes = encode(r);
    f.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    if (!f) throw std::runtime_error("cache: cannot write " + tmp);
  }
  fs::rename(tmp, path(key));  // atomic: parallel workers never see half a file
}

std::string keep_failed(const Job& job, const std::string& fail_dir, const std::string& message) {
  if (fail_dir.empty()) return message;
  const std::string key = job_key(job, Session::instance().identity());
  fs::create_directories(fail_dir);
  std::ofstream(fail_dir + "/" + key + ".sp") << job.deck();
  std::ofstream(fail_dir + "/" + key + ".err") << message;
  // so that `cd fail_dir && ngspice -b <key>.sp` reruns it as the session ran it
  std::ofstream(fail_dir + "/.spiceinit") << "set num_threads=1\nosdi " << Session::instance().osdi() << "\n";
  return message + "\nrendered deck kept at " + fail_dir + "/" + key + ".sp (ngspice -b there reruns it)";
}

Result run_cached(const Job& job, const std::string& tag, const Cache& cache, const std::string& fail_dir, bool* hit) {
  Session& s = Session::instance();
  const std::string key = job_key(job, s.identity());
  Result r;
  if (cache.load(key, r)) {
    if (hit) *hit = true;
    return r;
  }
  if (hit) *hit = false;
  try {
    r = s.run(job, tag + " [deck " + key + "]");
  } catch (const SimError& e) {
    throw SimError(keep_failed(job, fail_dir, e.what()));
  }
  cache.store(key, r);
  return r;
}

}  // namespace mural::spice
