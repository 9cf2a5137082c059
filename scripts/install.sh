#!/usr/bin/env bash
# Installs what the build and tests use from Debian, and checks for the tools that come with the machine.
set -euo pipefail

# DEBIAN PACKAGES
need=()
command -v make >/dev/null || need+=(make)
command -v tclsh >/dev/null || need+=(tcl)
echo 'package require json; package require tcltest' | tclsh >/dev/null 2>&1 || need+=(tcllib)
command -v patch >/dev/null || need+=(patch)
command -v rsync >/dev/null || need+=(rsync)
# plots
command -v gnuplot >/dev/null || need+=(gnuplot-nox)
if [ ${#need[@]} -gt 0 ]; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -q
  apt-get install -y -q "${need[@]}"
fi

# MACHINE TOOLS
# ngspice, OpenVAF, xschem, Magic, Netgen, KLayout and the sign-off command ship with the machine image, and
# the kit lies under PDK_ROOT.
for tool in ngspice openvaf xschem magic netgen klayout signoff; do
  command -v "$tool" >/dev/null || { echo "install: $tool is not on PATH" >&2; exit 1; }
done
"${PYTHON_EXE:-python3}" -c 'import klayout.db' 2>/dev/null || { echo "install: ${PYTHON_EXE:-python3} has no klayout module" >&2; exit 1; }
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" ]; then
  echo "install: the ihp-sg13g2 kit is not under PDK_ROOT" >&2
  exit 1
fi

# xschem keeps a folder under HOME, which may be empty here.
mkdir -p "${HOME:?HOME is not set}/.xschem"
