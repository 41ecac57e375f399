# Least-area proof of every row cell
#
# One site narrower, the generator packs the slices to the rule minimum and
# closes the ring at the narrower width. The kit's DRC must then fail on the
# rule named here; signoff runs that build as a fault of the cell.

[[cell]]
name = "clatchet_inv_x1"
sites = 4
narrower_fails = "pSD.d"
reason = "the packed inverter needs 1.53 um between its ring closures; three sites give 1.44 um"

[[cell]]
name = "clatchet_tap"
sites = 1
reason = "one site is the least width of any cell, so it has no narrower build"

[[cell]]
name = "clatchet_fill_x1"
sites = 1
reason = "one site is the least width of any cell, so it has no narrower build"

[[cell]]
name = "clatchet_fill_x4"
sites = 4
narrower_fails = "none"
reason = "a fill's width is its function; three sites of ring are a legal fill, so the fault is a listed miss"

[[cell]]
name = "clatchet_fill_x16"
sites = 16
narrower_fails = "none"
reason = "a fill's width is its function; fifteen sites of ring are a legal fill, so the fault is a listed miss"
