#!/usr/bin/env python3
"""Build a planted copy of Mural: a patch applied to a copy of the source tree, compiled by a
copy of the build tree so that only the files the patch touches recompile.

  planted_build.py PATCH OUTDIR [TARGET...]      (default target: mural)

Source: the repository holding this script (../.. of it). Build tree: $MURAL_BUILD, or
<source>/build. Writes only under OUTDIR:
  OUTDIR/src    the source tree without build/, run/, .git (nor the build tree or OUTDIR
                wherever they are), PATCH applied with `patch -p1 --batch --forward --fuzz=0`
                (a patch that does not apply exactly, offsets aside, fails naming the patch)
  OUTDIR/build  the build tree's CMake files and outputs (its top-level files, CMakeFiles/ and
                any sub-build holding a cmake_install.cmake; not the run folders tests leave
                there), every absolute source or build path in its text files rewritten to
                the copy's, every file's time stamp kept, so `cmake --build OUTDIR/build --target
                T -j $JOBS` (JOBS default 2) recompiles only what the patch touched.
Prints the path of each built target on stdout (what it did on stderr). Any failure exits non-zero with a message.

Objects that do not recompile keep the compile definition MURAL_SOURCE_DIR of the original
source tree (the decks, the catalogue and tests/cases are read from there at run time), so a
patch may not touch cells/, decks/ or tests/cases/: it is refused.
"""
import os
import re
import shutil
import subprocess
import sys
import time

NOT_SOURCE = {"build", "run", ".git"}
RUNTIME_DATA = ("cells/", "decks/", "tests/cases/")


def fail(msg):
    sys.stderr.write("planted_build: " + msg + "\n")
    sys.exit(1)


def say(msg):
    sys.stderr.write(msg + "\n")


def inside(path, root):
    """path is root or below it."""
    return path == root or path.startswith(root.rstrip("/") + "/")


def patched_files(patch_text):
    out = []
    for line in patch_text.splitlines():
        if line.startswith("+++ "):
            name = line[4:].split("\t")[0].strip()
            if name != "/dev/null":
                out.append(name.split("/", 1)[1] if "/" in name else name)
    return out


def copy_source(source, dest, skip):
    def ignore(d, names):
        d = os.path.realpath(d)
        out = set()
        for n in names:
            p = os.path.join(d, n)
            if (d == source and n in NOT_SOURCE) or any(inside(p, s) for s in skip):
                out.add(n)
        return out

    shutil.copytree(source, dest, symlinks=True, ignore=ignore)


def build_parts(build):
    """The parts of the build tree cmake owns: top-level files, CMakeFiles, sub-builds."""
    parts = []
    for n in sorted(os.listdir(build)):
        p = os.path.join(build, n)
        if os.path.isfile(p) or os.path.islink(p):
            parts.append(n)
        elif os.path.isdir(p) and (n == "CMakeFiles" or os.path.exists(os.path.join(p, "cmake_install.cmake"))):
            parts.append(n)
    return parts


def rewrite_paths(root, pattern, mapping):
    """Rewrites the absolute paths in every text file under root, keeping its time stamps."""
    n = 0
    for d, _, files in os.walk(root):
        for f in files:
            p = os.path.join(d, f)
            if os.path.islink(p):
                continue
            with open(p, "rb") as fh:
                data = fh.read()
            if b"\0" in data or not pattern.search(data):
                continue
            st = os.stat(p)
            with open(p, "wb") as fh:
                fh.write(pattern.sub(lambda m: mapping[m.group(1)], data))
            os.utime(p, ns=(st.st_atime_ns, st.st_mtime_ns))
            n += 1
    return n


def main(argv):
    if len(argv) < 3:
        fail("usage: planted_build.py PATCH OUTDIR [TARGET...]")
    patch = os.path.realpath(argv[1])
    outdir = os.path.realpath(argv[2])
    targets = argv[3:] or ["mural"]
    jobs = os.environ.get("JOBS", "2")
    here = os.path.dirname(os.path.realpath(__file__))
    source = os.path.realpath(os.path.join(here, "..", ".."))
    build = os.path.realpath(os.environ.get("MURAL_BUILD") or os.path.join(source, "build"))

    if not os.path.isfile(patch):
        fail("no patch file " + patch)
    if not os.path.isfile(os.path.join(build, "CMakeCache.txt")):
        fail("no configured build tree at " + build + " (no CMakeCache.txt): run `make build` first")
    for what, p in (("source tree", source), ("build tree", build)):
        if inside(p, outdir):
            fail("OUTDIR " + outdir + " holds the " + what + " " + p + "; it must be a folder of its own")
    if inside(outdir, source) and not inside(outdir, build):
        fail("OUTDIR " + outdir + " is inside the source tree " + source + " (outside its build tree)")
    with open(patch, encoding="utf-8") as fh:
        touched = patched_files(fh.read())
    if not touched:
        fail("patch " + patch + " names no file to change")
    for t in touched:
        if t.startswith(RUNTIME_DATA):
            fail("patch " + patch + " touches " + t + ", read at run time from the original source tree "
                 "(MURAL_SOURCE_DIR of the objects that do not recompile); plant such a fault on a copy of the data")

    t0 = time.monotonic()
    src_out, build_out = os.path.join(outdir, "src"), os.path.join(outdir, "build")
    for p in (src_out, build_out):
        if os.path.lexists(p):
            shutil.rmtree(p)
    os.makedirs(outdir, exist_ok=True)
    copy_source(source, src_out, [build, outdir])

    res = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                          "--reject-file=-", "-i", patch], cwd=src_out, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    sys.stderr.write(res.stdout)
    if res.returncode != 0 or re.search(r"FAILED|with fuzz|Reversed|ignored|saving rejects|\.rej\b", res.stdout):
        fail("patch " + patch + " does not apply cleanly to the source of " + source + " (patch exit " +
             str(res.returncode) + ")")

    os.makedirs(build_out)
    for n in build_parts(build):
        s, d = os.path.join(build, n), os.path.join(build_out, n)
        if os.path.isdir(s) and not os.path.islink(s):
            shutil.copytree(s, d, symlinks=True)
        else:
            shutil.copy2(s, d, follow_symlinks=False)
    # One pass, longest path first, so a build tree inside the source is mapped as a whole.
    mapping = {build.encode(): build_out.encode(), source.encode(): src_out.encode()}
    alts = b"|".join(re.escape(k) for k in sorted(mapping, key=len, reverse=True))
    pattern = re.compile(b"(" + alts + b")(?![A-Za-z0-9_.+-])")
    n = rewrite_paths(build_out, pattern, mapping)
    t_build_copy = time.monotonic()
    say("planted_build: copied the source (" + ", ".join(touched) + " patched) and the build tree in " +
          "%.1f s, %d file(s) of the build tree rewritten" % (t_build_copy - t0, n))

    cmd = ["cmake", "--build", build_out, "-j", jobs]
    for t in targets:
        cmd += ["--target", t]
    res = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    sys.stderr.write(res.stdout)
    if res.returncode != 0:
        fail("the planted copy of patch " + patch + " does not build (cmake --build " + build_out + " exit " +
             str(res.returncode) + ")")
    compiled = re.findall(r"Building CXX object (\S+)", res.stdout)
    say("planted_build: rebuilt in %.1f s, %d object(s) compiled: %s" %
          (time.monotonic() - t_build_copy, len(compiled), " ".join(compiled) or "none"))
    if not compiled:
        fail("the planted copy of patch " + patch + " compiled nothing: the patch changed no compiled file")
    for t in targets:
        p = os.path.join(build_out, t)
        if not os.access(p, os.X_OK):
            fail("target " + t + " of the planted copy is not at " + p)
        print(p)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
