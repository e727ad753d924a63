#!/usr/bin/env bash
# Installs what the project uses from Debian's packages, checks that the
# EDA tools of this machine's image are on PATH, and runs the coupling
# check (scripts/coupling_check.tcl: Magic's extraction of the finger
# fixtures against the field solve). Exits non-zero when anything is
# missing or the coupling check fails: a check that cannot run never passes.
set -u
need_apt=()
command -v tclsh >/dev/null 2>&1 || need_apt+=(tcl)
command -v patch >/dev/null 2>&1 || need_apt+=(patch)
command -v make >/dev/null 2>&1 || need_apt+=(make)
command -v python3 >/dev/null 2>&1 || need_apt+=(python3)
# the field solver (scripts/field2d.py) runs on Debian's Python with NumPy and SciPy
[ -x /usr/bin/python3 ] || need_apt+=(python3)
/usr/bin/python3 -c 'import numpy' >/dev/null 2>&1 || need_apt+=(python3-numpy)
/usr/bin/python3 -c 'import scipy.sparse.linalg' >/dev/null 2>&1 || need_apt+=(python3-scipy)
echo 'package require tcltest 2' | tclsh >/dev/null 2>&1 || need_apt+=(tcl)
if [ ${#need_apt[@]} -gt 0 ]; then
    echo "setup: installing ${need_apt[*]} from Debian's packages"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q >/dev/null && apt-get install -y -q "${need_apt[@]}" >/dev/null || {
        echo "setup: apt-get install ${need_apt[*]} failed"; exit 1; }
fi
missing=0
for t in tclsh magic netgen klayout ngspice iverilog vvp openroad sta yosys patch make; do
    if ! command -v "$t" >/dev/null 2>&1; then echo "setup: $t is not on PATH"; missing=1; fi
done
: "${PDK_ROOT:=/opt/pdk}"
: "${FLOW_HOME:=/opt/orfs/flow}"
[ -d "$PDK_ROOT/sky130A" ] || { echo "setup: no sky130A under PDK_ROOT=$PDK_ROOT"; missing=1; }
[ -d "$FLOW_HOME/platforms/sky130hs" ] || { echo "setup: no sky130hs platform under FLOW_HOME=$FLOW_HOME"; missing=1; }
py=${PYTHON_EXE:-/opt/eda/bin/python3}
"$py" -c 'import klayout.db' 2>/dev/null || { echo "setup: $py has no klayout module"; missing=1; }
/usr/bin/python3 -c 'import numpy, scipy.sparse.linalg' 2>/dev/null || { echo "setup: /usr/bin/python3 has no NumPy or SciPy"; missing=1; }
[ $missing -eq 0 ] || exit $missing
# the coupling check: this machine's Magic against the field solve of the
# finger fixtures; a Magic whose extraction fails it fails setup
export PDK_ROOT FLOW_HOME
if ! tclsh "$(dirname "$0")/coupling_check.tcl"; then
    echo "setup: the coupling check failed (above): every crosstalk figure rests on Magic's coupling"
    exit 1
fi
exit 0
