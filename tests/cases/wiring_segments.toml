# Net n changes from Metal1 to a PMOS field run at a C-element's gate
#
# Net n leaves the inverter's drain on m1.2 and ends there at gate A of
# element first, whose PMOS gate takes it on along pfield.1 to gate B of
# element last.

cell = "wiring_segments"

[[size]]
role = "inverters"
kind = "inverter"
W = "0.3u"
pmos_tie = "inner"
reason = "the narrowest finger whose drain takes a full contact pad, with a free PMOS field"

[[size]]
role = "C-elements"
kind = "c_element"
W = "0.44u"
pmos_tie = "inner"
reason = "as the latch's C-elements, with a free PMOS field"

[[element]]
name = "driver"
kind = "inverter"
W = "0.3u"
pins = { A = "a", Y = "n" }

[[element]]
name = "first"
kind = "c_element"
W = "0.44u"
pins = { A = "n", B = "a", Y = "m" }

[[element]]
name = "last"
kind = "c_element"
W = "0.44u"
pins = { A = "m", B = "n", Y = "a" }

[nets.n]
segments = [
  { track = "m1.2", from = "driver", to = "first" },
  { track = "pfield.1", from = "first", to = "last" },
]
from = "driver"
to = "last"

[nets.a]
track = "m1.9"
from = "driver"
to = "last"

[nets.m]
track = "middle.0"
from = "first"
to = "last"
