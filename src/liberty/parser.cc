// Generic Liberty parser: text (or gzip file) -> Group tree.
#include "liberty/liberty.hh"

#include <zlib.h>

#include <string_view>

namespace mural::liberty {

namespace {

enum class Tok { Word, String, LParen, RParen, LBrace, RBrace, Semi, Colon, Comma, End };

class Lexer {
public:
  Lexer(std::string_view text, const std::string& name) : s_(text), name_(name) {}

  Tok next() {
    if (held_) {
      held_ = false;
      return held_tok_;
    }
    newline_before = false;
    skip_space();
    tok_line = line_;
    if (p_ >= s_.size()) return Tok::End;
    char c = s_[p_];
    switch (c) {
      case '(': ++p_; return Tok::LParen;
      case ')': ++p_; return Tok::RParen;
      case '{': ++p_; return Tok::LBrace;
      case '}': ++p_; return Tok::RBrace;
      case ';': ++p_; return Tok::Semi;
      case ':': ++p_; return Tok::Colon;
      case ',': ++p_; return Tok::Comma;
      case '"': read_string(); return Tok::String;
      default: read_word(); return Tok::Word;
    }
  }

  [[noreturn]] void fail(const std::string& what, int line) const {
    throw Error(name_ + ":" + std::to_string(line) + ": " + what);
  }

  // Give back the token just read; the next call to next() returns it again.
  void unget(Tok t) {
    held_ = true;
    held_tok_ = t;
  }

  std::string text;  // current word or string (quotes stripped)
  int tok_line = 1;
  bool newline_before = false;  // a line break precedes the current token

private:
  void skip_space() {
    while (p_ < s_.size()) {
      char c = s_[p_];
      if (c == '\n') { ++line_; ++p_; newline_before = true; }
      else if (c == ' ' || c == '\t' || c == '\r' || c == '\f') ++p_;
      else if (c == '\\' && continuation()) {}
      else if (c == '/' && p_ + 1 < s_.size() && s_[p_ + 1] == '*') {
        int start = line_;
        size_t e = s_.find("*/", p_ + 2);
        if (e == std::string_view::npos) fail("unterminated /* comment", start);
        count_lines(p_, e);
        p_ = e + 2;
      } else if (c == '/' && p_ + 1 < s_.size() && s_[p_ + 1] == '/') {
        while (p_ < s_.size() && s_[p_] != '\n') ++p_;
      } else break;
    }
  }

  // Backslash followed by optional blanks and a newline: skip it all.
  bool continuation() {
    size_t q = p_ + 1;
    while (q < s_.size() && (s_[q] == ' ' || s_[q] == '\t' || s_[q] == '\r')) ++q;
    if (q < s_.size() && s_[q] != '\n') return false;
    p_ = q + 1;
    ++line_;
    return true;
  }

  void count_lines(size_t a, size_t b) {
    for (size_t i = a; i < b; ++i) line_ += s_[i] == '\n';
  }

  void read_string() {
    int start = line_;
    text.clear();
    ++p_;
    while (true) {
      if (p_ >= s_.size()) fail("unterminated string", start);
      char c = s_[p_];
      if (c == '"') { ++p_; return; }
      if (c == '\\' && continuation()) continue;
      if (c == '\n') ++line_;
      text += c;
      ++p_;
    }
  }

  void read_word() {
    size_t b = p_;
    while (p_ < s_.size()) {
      char c = s_[p_];
      if (c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '(' || c == ')' ||
          c == '{' || c == '}' || c == ';' || c == ':' || c == ',' || c == '"')
        break;
      if (c == '/' && p_ + 1 < s_.size() && (s_[p_ + 1] == '*' || s_[p_ + 1] == '/')) break;
      if (c == '\\' && b != p_) break;
      ++p_;
    }
    if (p_ == b) fail(std::string("unexpected character '") + s_[p_] + "'", line_);
    text.assign(s_.substr(b, p_ - b));
  }

  std::string_view s_;
  const std::string& name_;
  size_t p_ = 0;
  int line_ = 1;
  bool held_ = false;
  Tok held_tok_ = Tok::End;
};

class Parser {
public:
  Parser(std::string_view text, const std::string& name, bool stop_at_cell)
      : lex_(text, name), stop_at_cell_(stop_at_cell) {}

  Group parse_root() {
    Group top;
    statements(top, 0);
    if (top.groups.size() != 1 || !top.attrs.empty())
      lex_.fail("expected exactly one top-level group (library)", 1);
    return std::move(top.groups.front());
  }

private:
  // Reads statements up to the closing brace of g (or end of file at depth 0).
  // Returns false when parsing stopped early at the first cell.
  bool statements(Group& g, int depth) {
    while (true) {
      Tok t = lex_.next();
      if (t == Tok::End) {
        if (depth == 0) return true;
        lex_.fail("end of file inside group " + g.type + " opened at line " +
                      std::to_string(g.line), lex_.tok_line);
      }
      if (t == Tok::RBrace && depth > 0) return true;
      if (t != Tok::Word) lex_.fail("expected attribute or group name", lex_.tok_line);
      std::string name = lex_.text;
      int line = lex_.tok_line;
      t = lex_.next();
      if (t == Tok::Colon) {
        g.attrs.push_back(simple(name, line));
      } else if (t == Tok::LParen) {
        std::vector<std::string> args = arguments(name);
        t = lex_.next();
        if (t == Tok::LBrace) {
          if (stop_at_cell_ && depth == 1 && name == "cell") return false;
          Group& c = g.groups.emplace_back();
          c.type = std::move(name);
          c.args = std::move(args);
          c.line = line;
          if (!statements(c, depth + 1)) return false;
        } else {
          Attr a;
          a.name = std::move(name);
          a.values = std::move(args);
          a.complex = true;
          a.line = line;
          g.attrs.push_back(std::move(a));
          if (t != Tok::Semi) lex_.unget(t);  // ';' after a complex attribute is optional
        }
      } else {
        lex_.fail("expected ':' or '(' after '" + name + "'", lex_.tok_line);
      }
    }
  }

  // `name : value ;` -- as in OpenSTA, the ';' may be left out at the end of a line.
  Attr simple(const std::string& name, int line) {
    Attr a;
    a.name = name;
    a.line = line;
    bool any = false;
    while (true) {
      Tok t = lex_.next();
      if (t == Tok::Semi) break;
      if (any && lex_.newline_before) {
        lex_.unget(t);
        break;
      }
      if (t != Tok::Word && t != Tok::String)
        lex_.fail("missing ';' after attribute '" + name + "'", line);
      if (any) a.value += ' ';
      a.value += lex_.text;
      any = true;
    }
    if (!any) lex_.fail("attribute '" + name + "' has no value", line);
    return a;
  }

  std::vector<std::string> arguments(const std::string& name) {
    std::vector<std::string> args;
    bool open = false;  // an argument has been started since the last comma
    while (true) {
      Tok t = lex_.next();
      if (t == Tok::RParen) break;
      if (t == Tok::Comma) {
        if (!open) args.emplace_back();
        open = false;
      } else if (t == Tok::Word || t == Tok::String) {
        if (open) args.back() += ' ' + lex_.text;
        else args.push_back(lex_.text);
        open = true;
      } else {
        lex_.fail("unclosed '(' after '" + name + "'", lex_.tok_line);
      }
    }
    return args;
  }

  Lexer lex_;
  bool stop_at_cell_;
};

std::string read_all(const std::string& path) {
  gzFile f = gzopen(path.c_str(), "rb");  // reads plain files transparently too
  if (!f) throw Error(path + ": cannot open");
  std::string out;
  char buf[1 << 16];
  int n;
  while ((n = gzread(f, buf, sizeof buf)) > 0) out.append(buf, n);
  bool bad = n < 0;
  gzclose(f);
  if (bad) throw Error(path + ": read error (corrupt gzip?)");
  return out;
}

}  // namespace

static Group parse_impl(const std::string& text, const std::string& name,
                        bool stop_at_cell) {
  Group g = Parser(text, name, stop_at_cell).parse_root();
  g.file = name;
  return g;
}

Group parse_text(const std::string& text, const std::string& name) {
  return parse_impl(text, name, false);
}

Group parse_file(const std::string& path) { return parse_impl(read_all(path), path, false); }

// Used by read_header(path): the library group without its cells.
Group parse_header_only(const std::string& path) {
  return parse_impl(read_all(path), path, true);
}

const Group* Group::find(const std::string& t, const std::string& arg) const {
  for (const Group& g : groups)
    if (g.type == t && (arg.empty() || (!g.args.empty() && g.args[0] == arg))) return &g;
  return nullptr;
}

std::vector<const Group*> Group::find_all(const std::string& t) const {
  std::vector<const Group*> out;
  for (const Group& g : groups)
    if (g.type == t) out.push_back(&g);
  return out;
}

const Group& Group::child(const std::string& t, const std::string& arg,
                          const std::string& file) const {
  if (const Group* g = find(t, arg)) return *g;
  std::string self = type + (args.empty() ? "" : "(" + args[0] + ")");
  throw Error(file + ":" + std::to_string(line) + ": " + self + " has no " + t + "(" +
              arg + ")");
}

const Attr* Group::attr(const std::string& name) const {
  for (const Attr& a : attrs)
    if (a.name == name) return &a;
  return nullptr;
}

}  // namespace mural::liberty
