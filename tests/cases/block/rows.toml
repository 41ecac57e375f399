# Row cells with a block and an override
include = "signoff/clatchet.limits.toml"

[library]
cells = ["clatchet_inv_x1", "clatchet_tap", "clatchet_fill_x1", "clatchet_fill_x4"]
layout = "build/gds/{cell}.gds"
tap = "clatchet_tap"

# A block of its own, off the rows
[[cell]]
name = "clatchet_slice"
row = false

# A library cell taken off the rows
[[cell]]
name = "clatchet_fill_x4"
row = false

# One more row cell
[[cell]]
name = "clatchet_buf_x2"

# A library cell with its own values, still on the rows
[[cell]]
name = "clatchet_inv_x1"
row = true
schematic = "cells/clatchet_inv_x1.cdl"
