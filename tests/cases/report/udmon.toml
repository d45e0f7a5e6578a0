include = "signoff/udmon.limits.toml"

[library]
cells = ["udm_inv_1", "udm_inv_4", "udm_nand2_1"]
layout = "build/gds/{cell}.gds"
schematic = "cells/*/{cell}.spice"

[[bench]]
name = "balance_udm_inv_4"
deck = "benches/balance_udm_inv_4.sp"

[[bench]]
name = "compare_udm_inv_1"
deck = "benches/compare_udm_inv_1.sp"

[[bench]]
name = "compare_udm_nand2_1"
deck = "benches/compare_udm_nand2_1.sp"
