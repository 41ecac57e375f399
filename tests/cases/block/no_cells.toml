# Library without a cells list
include = "signoff/clatchet.limits.toml"

[library]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.cdl"
tap = "clatchet_tap"

[[cell]]
name = "clatchet_inv_x1"
