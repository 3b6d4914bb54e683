#include "spice/cache.hh"

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <unistd.h>

namespace fs = std::filesystem;

namespace mural::spice {

uint64_t fnv1a64(const std::string& text) {
  uint64_t h = 1469598103934665603ull;
  for (unsigned char c : text) {
    h ^= c;
    h *= 1099511628211ull;
  }
  return h;
}

std::string deck_key(const std::string& deck) {
  char buf[17];
  // The prefix versions the stored vector layout and naming.
  std::snprintf(buf, sizeof buf, "%016llx", static_cast<unsigned long long>(fnv1a64("mural-vec-v2\n" + deck)));
  return buf;
}

Cache::Cache(std::string dir) : dir_(std::move(dir)) {
  if (!dir_.empty()) fs::create_directories(dir_);
}

// Layout: u32 count, then per vector: u32 name length, name, u64 n, n doubles.
bool Cache::load(const std::string& key, Result& out) const {
  if (dir_.empty()) return false;
  std::ifstream f(dir_ + "/" + key + ".vec", std::ios::binary);
  if (!f) return false;
  uint32_t count = 0;
  if (!f.read(reinterpret_cast<char*>(&count), sizeof count)) return false;
  Result r;
  for (uint32_t i = 0; i < count; ++i) {
    uint32_t len = 0;
    uint64_t n = 0;
    if (!f.read(reinterpret_cast<char*>(&len), sizeof len)) return false;
    std::string name(len, '\0');
    if (!f.read(name.data(), len)) return false;
    if (!f.read(reinterpret_cast<char*>(&n), sizeof n)) return false;
    std::vector<double> v(n);
    if (!f.read(reinterpret_cast<char*>(v.data()), static_cast<std::streamsize>(n * sizeof(double))))
      return false;
    r.vecs[name] = std::move(v);
  }
  out = std::move(r);
  return true;
}

void Cache::store(const std::string& key, const Result& r) const {
  if (dir_.empty()) return;
  const std::string tmp = dir_ + "/" + key + ".vec.tmp" + std::to_string(::getpid());
  {
    std::ofstream f(tmp, std::ios::binary);
    uint32_t count = static_cast<uint32_t>(r.vecs.size());
    f.write(reinterpret_cast<const char*>(&count), sizeof count);
    for (auto& [name, v] : r.vecs) {
      uint32_t len = static_cast<uint32_t>(name.size());
      uint64_t n = v.size();
      f.write(reinterpret_cast<const char*>(&len), sizeof len);
      f.write(name.data(), len);
      f.write(reinterpret_cast<const char*>(&n), sizeof n);
      f.write(reinterpret_cast<const char*>(v.data()), static_cast<std::streamsize>(n * sizeof(double)));
    }
  }
  fs::rename(tmp, dir_ + "/" + key + ".vec");  // atomic: parallel workers never see half a file
}

Result run_cached(const std::string& deck, const std::string& tag, const Cache& cache,
                  const std::string& fail_dir, bool* hit) {
  const std::string key = deck_key(deck);
  Result r;
  if (cache.load(key, r)) {
    if (hit) *hit = true;
    return r;
  }
  if (hit) *hit = false;
  try {
    r = Session::instance().run(deck, tag + " [deck " + key + "]");
  } catch (const SimError& e) {
    if (!fail_dir.empty()) {
      fs::create_directories(fail_dir);
      std::ofstream(fail_dir + "/" + key + ".sp") << deck;
      std::ofstream(fail_dir + "/" + key + ".err") << e.what();
    }
    throw SimError(std::string(e.what()) + "\nrendered deck kept at " + fail_dir + "/" + key + ".sp");
  }
  cache.store(key, r);
  return r;
}

}  // namespace mural::spice
