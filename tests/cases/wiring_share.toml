# Two nets sharing m1.2 at a transmission gate, at M1.b
#
# Net l arrives from the left and ends at EN, and net r leaves to the right
# from ENB. The EN and ENB straps are 0.18 um apart, so the two wire ends
# keep exactly M1.b. Net s on m1.9 touches A and B and runs on to the sink.

cell = "wiring_share"

[[size]]
role = "inverters"
kind = "inverter"
W = "0.3u"
reason = "the narrowest finger whose drain takes a full contact pad"

[[size]]
role = "transmission gates"
kind = "transmission_gate"
W = "0.3u"
reason = "the narrowest finger whose drain takes a full contact pad"

[[element]]
name = "source"
kind = "inverter"
W = "0.3u"
pins = { A = "s", Y = "l" }

[[element]]
name = "gate"
kind = "transmission_gate"
W = "0.3u"
pins = { A = "s", B = "s", EN = "l", ENB = "r" }

[[element]]
name = "sink"
kind = "inverter"
W = "0.3u"
pins = { A = "r", Y = "s" }

[nets.l]
track = "m1.2"
from = "source"
to = "gate"

[nets.r]
track = "m1.2"
from = "gate"
to = "sink"

[nets.s]
track = "m1.9"
from = "source"
to = "sink"
