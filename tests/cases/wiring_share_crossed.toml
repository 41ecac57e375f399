# Two nets sharing m1.2 at a transmission gate, with EN and ENB between them
#
# Net l ends at A and net r leaves from B. Net x on middle.0 reaches EN
# through the middle, so nothing crosses m1.2 between A and B. Net x on m1.1
# would cross m1.2 there on its way to EN.

cell = "wiring_share_crossed"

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
pins = { A = "u", Y = "l" }

[[element]]
name = "gate"
kind = "transmission_gate"
W = "0.3u"
pins = { A = "l", B = "r", EN = "x", ENB = "u" }

[[element]]
name = "sink"
kind = "inverter"
W = "0.3u"
pins = { A = "r", Y = "v" }

[[element]]
name = "end"
kind = "inverter"
W = "0.3u"
pins = { A = "x", Y = "v" }

[nets.l]
track = "m1.2"
from = "source"
to = "gate"

[nets.r]
track = "m1.2"
from = "gate"
to = "sink"

[nets.u]
track = "m1.9"
from = "source"
to = "gate"

[nets.v]
track = "m1.9"
from = "sink"
to = "end"

[nets.x]
track = "middle.0"
from = "gate"
to = "end"
