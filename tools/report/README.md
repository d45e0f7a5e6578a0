# Report tools

These tools read what `signoff run signoff/udmon.toml` leaves in build/signoff/udmon (report.json and the run.log of each bench at each corner) and build nothing themselves. Every path is relative to the project root, which `--root` sets (default the current folder).

```
python3 tools/report/area_check.py
python3 tools/report/cells_doc.py --out build/doc/cells.rst
python3 tools/report/cells_doc.py --check doc/cells.rst
```

## Area check

signoff's spec check takes a cell's area from the bounding box of every layer, and the n-well passes the cell edge by 0.19 um, so every area row reads too large. area_check.py judges each `[[spec]]` row whose figure is CELL.area_um2 on the placement area instead, which the lvs check reports as the figure CELL.area_um2 in report.json. A value equal to the row's max is met. A row of a cell that is not in `[library] cells` is printed as not judged and does not fail. The exit status is 1 when a row is missed, when a library cell has no numeric figure, when a row has no max, and when the configuration, its include or the report cannot be read.

## Cells beside the kit

cells_doc.py writes the reStructuredText page that doc/cells.rst holds. It has one section for each library cell with a compare_CELL bench, with the run and the sha256 of the cell's layout, schematic and deck, the area against the sum of the LEF sizes of the deck's xkit instances in the kit's LEF (`$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`, or `--lef`), and a table of both cells' figures at tt and ss for every input. The inputs are taken from the names rise_P_ps in the logs and are listed in alphabetical order.

A missing log, a figure absent at a corner, a line that starts with a name and "=" but holds no number, a missing layout hash or area figure and a kit cell that is not in the LEF each stop the tool with the cell, the corner and the figure in the message, and no page is written. `--check` compares the generated page with the committed one and prints a short unified diff when they differ, so a change of the run's figures is seen before the committed page goes stale.

## Log lines

A bench figure is a line `NAME = NUMBER`, optionally followed by the `targ=`, `trig=`, `from=` and `to=` values that .meas prints. ngspice's own lines such as `Doing analysis at TEMP = 25.000000` and `Total elapsed time (seconds) = 0.829` do not begin with a single name and "=", so they are not read. The memory report at the end of every run (`Stack = 0 bytes.`) does, and is skipped by its unit. A name printed twice in one log is an error.
