# Least-area proof of every row cell
#
# One site narrower, the generator packs the slices to the rule minimum and
# closes the ring at the narrower width. The kit's DRC must then fail on the
# rule named here; signoff runs that build as a fault of the cell.

[[cell]]
name = "clatchet_inv_x1"
sites = 3
narrower_fails = "pSD.j"
reason = "the inverter needs 1.42 um between its ring closures; two sites give 0.96 um"

[[cell]]
name = "clatchet_inv_x4"
sites = 6
narrower_fails = "pSD.j"
reason = "four inverter units need 2.76 um with the ring closures; five sites give 2.40 um"

[[cell]]
name = "clatchet_buf_x2"
sites = 6
narrower_fails = "pSD.j"
reason = "inverters of one and two units at a 0.21 um joint need 2.73 um with the ring closures; five sites give 2.40 um"

[[cell]]
name = "clatchet_tiehi"
sites = 6
narrower_fails = "NW.c"
reason = "the diode switch and the inverter need 2.61 um with the ring closures; five sites give 2.40 um"

[[cell]]
name = "clatchet_tielo"
sites = 6
narrower_fails = "NW.c"
reason = "the diode switch and the inverter need 2.61 um with the ring closures; five sites give 2.40 um"

[[cell]]
name = "clatchet_celem_x1"
sites = 8
narrower_fails = "pSD.j"
reason = "the C-element, the keeper and the output inverter need 3.75 um with the ring closures; seven sites give 3.36 um"

[[cell]]
name = "clatchet_latn_x1"
sites = 14
narrower_fails = "pSD.j"
reason = "the switch, clock inverter, ring tie, clocked inverter and two inverters need 6.67 um with the ring closures; thirteen sites give 6.24 um"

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
narrower_fails = "Gat.d"
reason = "two capacitor fingers need 1.74 um between the ring closures; three sites give 1.44 um"

[[cell]]
name = "clatchet_fill_x16"
sites = 16
narrower_fails = "Gat.d"
reason = "banks of seven and six capacitor fingers fill both sides of the inner-strip contact; fifteen sites move the contact into the first bank"
