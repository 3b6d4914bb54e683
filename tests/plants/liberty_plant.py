#!/usr/bin/env python3
"""Plants a fault of tests/plants/plants.list in a COPY of a Liberty file the chain wrote.

    liberty_plant.py NAME IN OUT

Reads IN (never written), writes the planted text to OUT. Each edit must apply exactly as it says
(the groups or words it edits found, once where once is meant); otherwise it exits 1 naming the
plant and what is missing, and writes nothing, so a plant that did not apply is never taken for a
catch. The edits:
  rise-fall-swapped         cell_rise/cell_fall and rise_transition/fall_transition swapped
  timing-sense-positive     every "timing_sense : negative_unate" made positive_unate
  time-unit-1ns             time_unit "1ns" for values in ps
  cap-unit-1pf              capacitive_load_unit (1,pf) for values in fF
  setup-rise-fall-swapped   rise_constraint and fall_constraint swapped inside the one setup group
  latch-setup-hold-swapped  the timing_type of the one setup and the one hold group exchanged
  scan-se-si-swapped        the names of pin groups SE and SI exchanged (timing groups, capacitances)
  latch-enable-inverted     the latch group's enable "E" written "!E"
"""
import re
import sys


class NotApplied(Exception):
    pass


def replace_every(text, a, b):
    if a not in text:
        raise NotApplied("'%s' not found" % a)
    return text.replace(a, b)


def swap_words(text, a, b):
    for w in (a, b):
        if w not in text:
            raise NotApplied("'%s' not found" % w)
    return re.sub(re.escape(a) + "|" + re.escape(b), lambda m: b if m.group(0) == a else a, text)


def one(text, pattern, what):
    found = list(re.finditer(pattern, text))
    if len(found) != 1:
        raise NotApplied("%d %s, not one" % (len(found), what))
    return found[0]


def exchange_once(text, a, b, what):
    for x in (a, b):
        n = text.count(x)
        if n != 1:
            raise NotApplied("%d %s '%s', not one" % (n, what, x))
    return swap_words(text, a, b)


def group_around(text, at):
    """(open, end) of the innermost { ... } holding position `at`, end past its '}'."""
    depth, open_ = 0, at
    while open_ > 0:
        open_ -= 1
        if text[open_] == "}":
            depth += 1
        elif text[open_] == "{":
            if depth == 0:
                break
            depth -= 1
    else:
        raise NotApplied("no group around position %d" % at)
    depth, end = 0, open_
    while end < len(text):
        if text[end] == "{":
            depth += 1
        elif text[end] == "}":
            depth -= 1
            if depth == 0:
                return open_, end + 1
        end += 1
    raise NotApplied("unclosed group")


def setup_rise_fall_swapped(text):
    m = one(text, r"timing_type : setup_(rising|falling);", "setup timing groups")
    open_, end = group_around(text, m.start())
    head = text[:open_].rstrip()
    if not head.endswith("timing ()"):
        raise NotApplied("the setup timing_type is not inside a timing () group")
    g = swap_words(text[open_:end], "rise_constraint", "fall_constraint")
    return text[:open_] + g + text[end:]


def latch_setup_hold_swapped(text):
    m = one(text, r"timing_type : setup_(rising|falling);", "setup timing groups")
    edge = m.group(1)
    return exchange_once(text, "timing_type : setup_%s;" % edge, "timing_type : hold_%s;" % edge, "timing groups")


def latch_enable_inverted(text):
    m = one(text, r'enable : "([^"]*)";', "latch enables")
    en = m.group(1)
    inv = "!" + en if re.fullmatch(r"\w+", en) else "!(" + en + ")"
    return text[:m.start()] + 'enable : "%s";' % inv + text[m.end():]


EDITS = {
    "rise-fall-swapped": lambda t: swap_words(swap_words(t, "cell_rise", "cell_fall"), "rise_transition", "fall_transition"),
    "timing-sense-positive": lambda t: replace_every(t, "timing_sense : negative_unate", "timing_sense : positive_unate"),
    "time-unit-1ns": lambda t: replace_every(t, 'time_unit : "1ps"', 'time_unit : "1ns"'),
    "cap-unit-1pf": lambda t: replace_every(t, "capacitive_load_unit (1,ff)", "capacitive_load_unit (1,pf)"),
    "setup-rise-fall-swapped": setup_rise_fall_swapped,
    "latch-setup-hold-swapped": latch_setup_hold_swapped,
    "scan-se-si-swapped": lambda t: exchange_once(t, "pin (SE)", "pin (SI)", "pin groups"),
    "latch-enable-inverted": latch_enable_inverted,
}


def plant(name, text):
    if name not in EDITS:
        raise NotApplied("no Liberty edit (edits: %s)" % ", ".join(sorted(EDITS)))
    out = EDITS[name](text)
    if out == text:
        raise NotApplied("the edit changed nothing")
    return out


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    name, src, dst = argv[1:]
    with open(src) as f:
        text = f.read()
    try:
        out = plant(name, text)
    except NotApplied as e:
        sys.exit("liberty_plant.py: plant %s did not apply to %s: %s" % (name, src, e))
    with open(dst, "w") as f:
        f.write(out)
    print("planted %s: %s -> %s" % (name, src, dst))


if __name__ == "__main__":
    main(sys.argv)
