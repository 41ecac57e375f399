# Net c touches the transmission gate only

cell = "wiring_one_end"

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
pins = { A = "a", B = "b", EN = "a", ENB = "c" }

[nets.a]
track = "m1.1"
from = "inverter"
to = "gate"

[nets.b]
track = "m1.9"
from = "inverter"
to = "gate"

[nets.c]
track = "m1.10"
from = "gate"
to = "gate"
