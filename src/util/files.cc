#include "util/files.hh"

#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <unistd.h>

namespace fs = std::filesystem;

namespace mural::util {

void write_file(const std::string& path, const std::string& text) {
  fs::create_directories(fs::path(path).parent_path());
  // A temporary name beside the target (same file system, so the rename is atomic), unique to
  // this process: the target is either the old file or the whole new one, never a part.
  const std::string tmp = path + ".tmp." + std::to_string(::getpid());
  {
    std::ofstream f(tmp, std::ios::binary);
    if (f) f << text;
    f.close();
    if (!f) {
      std::error_code ec;
      fs::remove(tmp, ec);
      throw std::runtime_error("cannot write " + path + " (writing " + tmp + " failed; the old file is unchanged)");
    }
  }
  std::error_code ec;
  fs::rename(tmp, path, ec);
  if (ec) {
    fs::remove(tmp, ec);
    throw std::runtime_error("cannot write " + path + ": rename from " + tmp + " failed");
  }
}

std::string read_file(const std::string& path) {
  std::ifstream f(path, std::ios::binary);
  if (!f) throw std::runtime_error("cannot read " + path);
  std::stringstream ss;
  ss << f.rdbuf();
  return ss.str();
}

std::vector<std::vector<std::string>> read_tsv(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw std::runtime_error("cannot read " + path);
  std::vector<std::vector<std::string>> rows;
  std::string l;
  std::getline(f, l);
  while (std::getline(f, l)) {
    std::vector<std::string> r;
    std::istringstream in(l);
    for (std::string c; std::getline(in, c, '\t');) r.push_back(c);
    if (!r.empty()) rows.push_back(r);
  }
  return rows;
}

}  // namespace mural::util
