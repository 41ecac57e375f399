# Two elements of unequal load
#
# Both carry nets a and b. Net a on m1.1 blocks m1.2 in each, so the
# inverter uses three of its seven passes and the transmission gate three of
# its twelve: the inverter is the busier.

cell = "wiring_pair"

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
track = "m1.1"
from = "inverter"
to = "gate"

[nets.b]
track = "m1.9"
from = "inverter"
to = "gate"
