#!/usr/bin/env bash
# Installs what the build needs from Debian when it is missing, and checks the kit tools.
set -euo pipefail
need=()
dpkg -s libgtest-dev >/dev/null 2>&1 || need+=(libgtest-dev)
dpkg -s libeigen3-dev >/dev/null 2>&1 || need+=(libeigen3-dev)
dpkg -s zlib1g-dev >/dev/null 2>&1 || need+=(zlib1g-dev)
# matplotlib for scripts/figures.py, run by /usr/bin/python3 (Debian's, not a pyenv one).
dpkg -s python3-matplotlib >/dev/null 2>&1 || need+=(python3-matplotlib)
command -v cmake >/dev/null || need+=(cmake)
command -v g++ >/dev/null || need+=(g++)
# libngspice: the kit's build in /usr/local when present, else Debian's.
if [ ! -e /usr/local/lib/libngspice.so ] && ! dpkg -s libngspice0-dev >/dev/null 2>&1; then
  need+=(libngspice0-dev)
fi
if [ ${#need[@]} -gt 0 ]; then
  echo "setup: installing ${need[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq "${need[@]}" >/dev/null
fi
for tool in sta yosys; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH (kit tools missing)" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] || echo "setup: PDK_ROOT is not set; the chain will report nokit" >&2
[ -n "${FLOW_HOME:-}" ] || echo "setup: FLOW_HOME is not set; no shipped Liberty header to read (nokit)" >&2
exit 0
