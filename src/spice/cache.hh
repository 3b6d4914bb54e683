// Results cached under a hash of the job: the rendered circuit (which carries its model
// card and subcircuits inline, so the hash covers every file a deck would include), the
// commands run on it, ngspice's version and the bytes of the OSDI library. A cache file
// carries a checksum; one that is truncated or unreadable is rejected and the job rerun.
#pragma once
#include <cstdint>
#include <string>

#include "spice/session.hh"

namespace mural::spice {

uint64_t fnv1a64(const std::string& text);
// 16 hex digits over the job and the session's identity (version, OSDI digest).
std::string job_key(const Job& job, const std::string& identity);
std::string deck_key(const std::string& deck);  // job_key of a plain deck in this session

// File layout (version 3): "MURALVEC3\n", the payload, then u64 fnv1a64 of the payload.
std::string encode(const Result& r);
// False for anything that is not a whole, checksummed file of this layout.
bool decode(const std::string& bytes, Result& out);

class Cache {
 public:
  explicit Cache(std::string dir);  // "" disables caching
  // True and the result when a whole file is there; a damaged file is removed and false.
  bool load(const std::string& key, Result& out) const;
  void store(const std::string& key, const Result& r) const;
  const std::string& dir() const { return dir_; }
  std::string path(const std::string& key) const { return dir_ + "/" + key + ".vec"; }

 private:
  std::string dir_;
};

// Keeps a job's standalone deck as <fail_dir>/<key>.sp and the message as <key>.err, with a
// .spiceinit that loads the OSDI library; returns the message with the deck's path appended.
std::string keep_failed(const Job& job, const std::string& fail_dir, const std::string& message);

// Runs a job through the session, or returns the cached vectors of an identical job.
// On failure the standalone deck (Job::deck) is kept as <fail_dir>/<key>.sp beside <key>.err.
Result run_cached(const Job& job, const std::string& tag, const Cache& cache, const std::string& fail_dir,
                  bool* hit = nullptr);
inline Result run_cached(const std::string& deck, const std::string& tag, const Cache& cache,
                         const std::string& fail_dir, bool* hit = nullptr) {
  return run_cached(Job{deck, {}}, tag, cache, fail_dir, hit);
}

}  // namespace mural::spice
