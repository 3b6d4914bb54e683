// Whole-file reading and writing, below every other layer: src/app and src/check both use it,
// and neither includes the other for it.
#pragma once
#include <string>
#include <vector>

namespace mural::util {

void write_file(const std::string& path, const std::string& text);  // atomic: temp file, then rename
std::string read_file(const std::string& path);                        // whole file; throws naming it
// Rows of a tab-separated file after its header line (empty lines skipped); throws naming it.
std::vector<std::vector<std::string>> read_tsv(const std::string& path);

}  // namespace mural::util
