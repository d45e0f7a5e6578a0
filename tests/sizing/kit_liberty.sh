#!/bin/sh
# usage: kit_liberty.sh CORNER LIBERTY WORK
set -eu
here=$(cd "$(dirname "$0")" && pwd)
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export OMP_NUM_THREADS=1
mkdir -p "$3"
work=$(cd "$3" && pwd)

# ngspice reads .spiceinit from the folder it runs in; it would start two threads of its own
printf 'set num_threads=1\n' > "$work/.spiceinit"
(cd "$work" && ngspice -b "$here/../../benches/sizing/inv_$1.sp" > "$work/inv_$1.log" 2>&1)
python3 "$here/deck_vs_liberty.py" "$work/inv_$1.log" "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/$2" \
    sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_4
