# Plant a fault in a written Liberty file (for the must-fail cases of the reader tests).
#   awk -v cell=NAME -v group=REGEX [-v has=REGEX] [-v from=REGEX -v to=TEXT] -f lib_plant.awk LIB
# In cell NAME (from its "cell (NAME)" line to the next "cell (" line), every group whose
# opening line matches REGEX (e.g. "^ *latch *\\(", "^ *timing *\\(") and, when `has` is given,
# whose text matches `has` (e.g. "timing_type : hold_falling;") is dropped; with `from`/`to`
# it is kept with the first match of `from` in it replaced by `to` instead.
# Prints the planted file on stdout and "planted: N group(s)" on stderr; exits 1 if no group
# matched, so a plant that did not apply is never taken for a catch.
function flush(   t) {
  t = buf
  if (has == "" || t ~ has) {
    if (from == "") { n++; buf = ""; return }
    if (sub(from, to, t)) n++
  }
  printf "%s", t
  buf = ""
}
BEGIN { n = 0; depth = 0; ingrp = 0 }
{
  if ($0 ~ /^[ \t]*cell[ \t]*\(/) incell = (index($0, "(" cell ")") > 0 || index($0, "(\"" cell "\")") > 0)
  if (!ingrp && incell && $0 ~ group) { ingrp = 1; depth = 0; buf = "" }
  if (ingrp) {
    buf = buf $0 "\n"
    line = $0
    depth += gsub(/\{/, "{", line) - gsub(/\}/, "}", line)
    if (depth <= 0 && index($0, "}")) { ingrp = 0; flush() }
    next
  }
  print
}
END {
  if (ingrp) { print "lib_plant.awk: unclosed group in cell " cell > "/dev/stderr"; exit 1 }
  print "planted: " n " group(s) in cell " cell > "/dev/stderr"
  if (n == 0) exit 1
}
