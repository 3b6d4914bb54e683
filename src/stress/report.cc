#include "stress/report.hh"

#include <fstream>
#include <sstream>
#include <stdexcept>

namespace mural::stress {
const Row& Report::row(const std::string& device) const {
  for (auto& r : rows)
    if (r.device == device) return r;
  throw std::runtime_error(path + ": no row for pMOS " + device);
}
Report read_report(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("no stress report " + path + " (mural stress)");
  Report r;
  r.path = path;
  std::vector<std::string> cols;
  for (std::string line; std::getline(in, line);) {
    if (line.empty()) continue;
    if (line[0] == '#') {
      auto eq = line.find('=');
      if (eq != std::string::npos) r.header[line.substr(2, eq - 2)] = line.substr(eq + 1);
      continue;
    }
    std::vector<std::string> f;
    std::istringstream ls(line);
    for (std::string x; std::getline(ls, x, '\t');) f.push_back(x);
    if (cols.empty()) { cols = f; continue; }
    Row row;
    for (size_t i = 0; i < cols.size() && i < f.size(); ++i) {
      if (cols[i] == "device") row.device = f[i];
      if (cols[i] == "stressed_fraction") row.fraction = std::stod(f[i]);
      if (cols[i] == "class") row.cls = f[i];
      if (cols[i] == "gate_net") row.gate_net = f[i];
    }
    r.rows.push_back(row);
  }
  return r;
}
}  // namespace mural::stress
