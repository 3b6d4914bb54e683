// Results cached under a hash of the rendered deck. Decks carry their model cards and
// subcircuits inline, so the hash covers every file a deck would include.
#pragma once
#include <cstdint>
#include <string>

#include "spice/session.hh"

namespace mural::spice {

uint64_t fnv1a64(const std::string& text);
std::string deck_key(const std::string& deck);  // 16 hex digits

class Cache {
 public:
  explicit Cache(std::string dir);  // "" disables caching
  bool load(const std::string& key, Result& out) const;
  void store(const std::string& key, const Result& r) const;
  const std::string& dir() const { return dir_; }

 private:
  std::string dir_;
};

// Runs a deck through the session, or returns the cached vectors of an identical deck.
// On failure the rendered deck is kept as <fail_dir>/<tag-id>.sp beside <tag-id>.err.
Result run_cached(const std::string& deck, const std::string& tag, const Cache& cache,
                  const std::string& fail_dir, bool* hit = nullptr);

}  // namespace mural::spice
