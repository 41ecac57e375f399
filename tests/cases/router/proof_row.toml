# Test-only row of the DNU latch's own slices for the cell router (design review R19). The nets that
# cross a strap tie are priced off Metal1 and the middle runs, so each leaves its drain through a field
# via, passes the tie on a field run and reaches its gate through the endcap; n2 is priced onto the
# lower middle run and EN onto the upper one, so every kind of via is drawn.
cell = "clatchet_router_proof"
ports = ["A", "B", "EN", "ENB", "Y", "VDD", "VSS"]

[[slice]]
kind = "c_element"
params = { W = "0.44u", nmos_tie = "inner", pmos_tie = "inner" }
pins = { A = "A", B = "B", Y = "n1" }

[[slice]]
kind = "ring_tie"
params = { strap = ["nmos"] }

[[slice]]
kind = "inverter"
params = { W = "0.3u", nmos_tie = "inner", pmos_tie = "inner" }
pins = { A = "n1", Y = "n2" }

[[slice]]
kind = "inverter"
params = { W = "0.3u", nmos_tie = "inner", pmos_tie = "inner" }
pins = { A = "n2", Y = "n4" }

[[slice]]
kind = "transmission_gate"
params = { W = "0.3u" }
pins = { A = "n4", B = "n3", EN = "EN", ENB = "ENB" }

[[slice]]
kind = "ring_tie"
params = { strap = ["pmos"] }

[[slice]]
kind = "c_element"
params = { W = "0.44u", nmos_tie = "inner", pmos_tie = "inner" }
pins = { A = "n3", B = "EN", Y = "Y" }

[weights]
n1 = { Metal1 = 30.0, middle = 30.0 }
n2 = { Metal1 = 30.0, nfield = 30.0, pfield = 30.0, "middle.1" = 30.0 }
n3 = { Metal1 = 30.0, middle = 30.0 }
EN = { Metal1 = 30.0, nfield = 30.0, pfield = 30.0, "middle.0" = 30.0 }
