# A PMOS field run reaching two gates through stubs
#
# Net g joins the inverter's gate and gate A of the C-element on pfield.1.
# The stub from a C-element's gate to pfield.1 crosses no run, while the one
# from the inverter's narrower gate crosses pfield.2. Both slices with ties
# tie their PMOS sources to the inner ntap strip.

cell = "wiring_field"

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

[[size]]
role = "transmission gates"
kind = "transmission_gate"
W = "0.3u"
reason = "the narrowest finger whose drain takes a full contact pad; it has no ties"

[[element]]
name = "left"
kind = "inverter"
W = "0.3u"
pins = { A = "g", Y = "y" }

[[element]]
name = "cel"
kind = "c_element"
W = "0.44u"
pins = { A = "g", B = "h", Y = "z" }

[[element]]
name = "gate"
kind = "transmission_gate"
W = "0.3u"
pins = { A = "y", B = "z", EN = "z", ENB = "h" }

[nets.g]
track = "pfield.1"
from = "left"
to = "cel"

[nets.h]
track = "middle.0"
from = "cel"
to = "gate"

[nets.y]
track = "m1.2"
from = "left"
to = "gate"

[nets.z]
track = "m1.9"
from = "cel"
to = "gate"
