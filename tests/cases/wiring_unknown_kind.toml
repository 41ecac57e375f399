# Two elements, one of an unknown kind

cell = "wiring_unknown_kind"

[[size]]
role = "inverters"
kind = "inverter"
W = "0.3u"
reason = "the narrowest finger whose drain takes a full contact pad"

[[size]]
role = "transmission gates"
kind = "nand2"
W = "0.3u"
reason = "the narrowest finger whose drain takes a full contact pad"

[[element]]
name = "inverter"
kind = "inverter"
W = "0.3u"
pins = { A = "a", Y = "b" }

[[element]]
name = "gate"
kind = "nand2"
W = "0.3u"
pins = { A = "a", B = "b", EN = "a", ENB = "b" }

[nets.a]
track = "m1.1"
from = "inverter"
to = "gate"

[nets.b]
track = "m1.9"
from = "inverter"
to = "gate"
