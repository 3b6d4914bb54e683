// Liberty Boolean expressions (function, next_state, clocked_on, enable, clear, preset, when):
// parsed once, evaluated over named variables. Operators as Liberty writes them: ! and a
// trailing ' (not), ^ (xor), * & and a blank between operands (and), + | (or), parentheses,
// constants 0 and 1. Precedence, highest first: not, xor, and, or.
#pragma once
#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace mural::catalogue {

struct LogicError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

class Expr {
 public:
  Expr() = default;
  // Throws LogicError naming the text and the position when it is not an expression.
  explicit Expr(const std::string& text);
  // Throws LogicError when a variable of the expression has no value.
  bool eval(const std::map<std::string, bool>& v) const;
  const std::vector<std::string>& variables() const { return vars_; }  // in order of first use
  const std::string& text() const { return text_; }
  bool empty() const { return !root_; }
  struct Node;

 private:
  std::string text_;
  std::shared_ptr<const Node> root_;
  std::vector<std::string> vars_;
};

// Unateness of f in x over every assignment of the other variables (`others`):
// "positive_unate", "negative_unate", "non_unate", or "" when f never depends on x.
std::string unateness(const Expr& f, const std::string& x, const std::vector<std::string>& others);

}  // namespace mural::catalogue
