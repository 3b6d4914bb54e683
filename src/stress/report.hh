// PLACEHOLDER until the stress module lands: reader of DIR/stress/<cell>_<corner>.tsv.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace mural::stress {
struct Row {
  std::string device, model, gate_net, cls;
  double toggles_per_cycle = 0, fraction = 0;
};
struct Report {
  std::string path;
  std::map<std::string, std::string> header;
  std::vector<Row> rows;
  const Row& row(const std::string& device) const;
};
Report read_report(const std::string& path);
}  // namespace mural::stress
