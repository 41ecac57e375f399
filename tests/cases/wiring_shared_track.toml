# Nets a and b both on m1.2

cell = "wiring_shared_track"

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
name = "inverter"
kind = "inverter"
W = "0.3u"
pins = { A = "a", Y = "b" }

[[element]]
name = "gate"
kind = "transmission_gate"
W = "0.3u"
pins = { A = "a", B = "b", EN = "a", ENB = "b" }

[nets.a]
track = "m1.2"
from = "inverter"
to = "gate"

[nets.b]
track = "m1.2"
from = "inverter"
to = "gate"
