#!/bin/sh
# usage: kit_liberty.sh CORNER LIBERTY WORK
set -eu
here=$(cd "$(dirname "$0")" && pwd)
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export OMP_NUM_THREADS=1
mkdir -p "$3"
ngspice -b "$here/../../benches/sizing/inv_$1.sp" > "$3/inv_$1.log" 2>&1
python3 "$here/deck_vs_liberty.py" "$3/inv_$1.log" "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/$2" \
    sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_4
