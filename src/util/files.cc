#include "util/files.hh"

#include <filesystem>
#include <fstream>
#include <unistd.h>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace mural::util {

void write_file(const std::string& path, const std::string& text) {
  fs::create_directories(fs::path(path).parent_path());
  const std::string tmp = path + ".tmp" + std::to_string(::getpid());
  {
    std::ofstream f(tmp);
    if (!f) throw std::runtime_error("cannot write " + path);
    f << text;
    f.close();
    // A full disk or a failed device leaves a short file: never rename it into place.
    if (!f) {
      std::error_code ec;
      fs::remove(tmp, ec);
      throw std::runtime_error("cannot write " + path + " (" + std::to_string(text.size()) + " bytes): disk full?");
    }
  }
  fs::rename(tmp, path);  // nothing half-written is left under the final name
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
