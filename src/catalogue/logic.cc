#include "catalogue/logic.hh"

#include <cctype>

namespace mural::catalogue {

struct Expr::Node {
  char op = 0;  // 'v' variable, 'c' constant, '!' not, '^' xor, '*' and, '+' or
  std::string var;
  bool value = false;
  std::shared_ptr<const Node> a, b;
};

namespace {

using NodeP = std::shared_ptr<const Expr::Node>;

class Parser {
 public:
  Parser(const std::string& s, std::vector<std::string>& vars) : s_(s), vars_(vars) {}
  NodeP parse() {
    NodeP n = parse_or();
    skip();
    if (p_ != s_.size()) fail("unexpected '" + std::string(1, s_[p_]) + "'");
    return n;
  }

 private:
  void skip() {
    while (p_ < s_.size() && std::isspace(static_cast<unsigned char>(s_[p_]))) ++p_;
  }
  [[noreturn]] void fail(const std::string& why) const {
    throw LogicError("Boolean expression \"" + s_ + "\" at character " + std::to_string(p_ + 1) + ": " + why);
  }
  static NodeP make(char op, NodeP a, NodeP b = nullptr) {
    auto n = std::make_shared<Expr::Node>();
    n->op = op, n->a = std::move(a), n->b = std::move(b);
    return n;
  }
  bool starts_operand() {
    skip();
    if (p_ >= s_.size()) return false;
    const char c = s_[p_];
    return c == '(' || c == '!' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  }
  NodeP parse_or() {
    NodeP n = parse_and();
    for (skip(); p_ < s_.size() && (s_[p_] == '+' || s_[p_] == '|'); skip()) {
      ++p_;
      n = make('+', n, parse_and());
    }
    return n;
  }
  NodeP parse_and() {
    NodeP n = parse_xor();
    for (;;) {
      skip();
      if (p_ < s_.size() && (s_[p_] == '*' || s_[p_] == '&')) {
        ++p_;
        n = make('*', n, parse_xor());
      } else if (starts_operand()) {  // a blank between two operands
        n = make('*', n, parse_xor());
      } else {
        return n;
      }
    }
  }
  NodeP parse_xor() {
    NodeP n = parse_not();
    for (skip(); p_ < s_.size() && s_[p_] == '^'; skip()) {
      ++p_;
      n = make('^', n, parse_not());
    }
    return n;
  }
  NodeP parse_not() {
    skip();
    if (p_ < s_.size() && s_[p_] == '!') {
      ++p_;
      return make('!', parse_not());
    }
    NodeP n = parse_primary();
    for (skip(); p_ < s_.size() && s_[p_] == '\''; skip()) {
      ++p_;
      n = make('!', n);
    }
    return n;
  }
  NodeP parse_primary() {
    skip();
    if (p_ >= s_.size()) fail("operand expected at the end");
    if (s_[p_] == '(') {
      ++p_;
      NodeP n = parse_or();
      skip();
      if (p_ >= s_.size() || s_[p_] != ')') fail("')' expected");
      ++p_;
      return n;
    }
    const size_t b = p_;
    while (p_ < s_.size() && (std::isalnum(static_cast<unsigned char>(s_[p_])) || s_[p_] == '_')) ++p_;
    if (p_ == b) fail("operand expected");
    const std::string w = s_.substr(b, p_ - b);
    auto n = std::make_shared<Expr::Node>();
    if (w == "0" || w == "1") {
      n->op = 'c', n->value = w == "1";
    } else {
      if (std::isdigit(static_cast<unsigned char>(w[0]))) fail("'" + w + "' is neither 0, 1 nor a name");
      n->op = 'v', n->var = w;
      bool seen = false;
      for (auto& v : vars_) seen = seen || v == w;
      if (!seen) vars_.push_back(w);
    }
    return n;
  }
  const std::string& s_;
  size_t p_ = 0;
  std::vector<std::string>& vars_;
};

bool eval_node(const Expr::Node& n, const std::map<std::string, bool>& v, const std::string& text) {
  switch (n.op) {
    case 'c': return n.value;
    case 'v': {
      const auto it = v.find(n.var);
      if (it == v.end()) throw LogicError("Boolean expression \"" + text + "\": no value for " + n.var);
      return it->second;
    }
    case '!': return !eval_node(*n.a, v, text);
    case '^': return eval_node(*n.a, v, text) != eval_node(*n.b, v, text);
    case '*': return eval_node(*n.a, v, text) && eval_node(*n.b, v, text);
    default: return eval_node(*n.a, v, text) || eval_node(*n.b, v, text);
  }
}

}  // namespace

Expr::Expr(const std::string& text) : text_(text) {
  Parser p(text_, vars_);
  root_ = p.parse();
}

bool Expr::eval(const std::map<std::string, bool>& v) const {
  if (!root_) throw LogicError("empty Boolean expression");
  return eval_node(*root_, v, text_);
}

std::string unateness(const Expr& f, const std::string& x, const std::vector<std::string>& others) {
  bool up = false, down = false;
  const size_t n = others.size();
  for (unsigned long m = 0; m < (1ul << n); ++m) {
    std::map<std::string, bool> v;
    for (size_t i = 0; i < n; ++i) v[others[i]] = (m >> i) & 1;
    v[x] = false;
    const bool f0 = f.eval(v);
    v[x] = true;
    const bool f1 = f.eval(v);
    up = up || (f1 && !f0);
    down = down || (f0 && !f1);
  }
  if (up && down) return "non_unate";
  if (up) return "positive_unate";
  if (down) return "negative_unate";
  return "";
}

}  // namespace mural::catalogue
