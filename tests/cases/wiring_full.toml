# Wiring plan at the capacity of element x
#
# Element x carries three passing nets, two touched nets and the two tracks
# that their reaches block (m1.2 by M on m1.1, middle.1 by P on middle.0),
# so it uses all seven of its passes. Every other element keeps a spare.

cell = "wiring_full"

[[size]]
role = "inverters"
kind = "inverter"
W = "0.3u"
reason = "the narrowest finger whose drain takes a full contact pad"

[[element]]
name = "left1"
kind = "inverter"
W = "0.3u"
pins = { A = "N11", Y = "M" }

[[element]]
name = "left2"
kind = "inverter"
W = "0.3u"
pins = { A = "N10", Y = "P" }

[[element]]
name = "left3"
kind = "inverter"
W = "0.3u"
pins = { A = "N9", Y = "P" }

[[element]]
name = "tie1"
kind = "ring_tie"

[[element]]
name = "zleft"
kind = "inverter"
W = "0.3u"
pins = { A = "Z", Y = "Z" }

[[element]]
name = "zright"
kind = "inverter"
W = "0.3u"
pins = { A = "Z", Y = "Z" }

[[element]]
name = "x"
kind = "inverter"
W = "0.3u"
pins = { A = "M", Y = "P" }

[[element]]
name = "tie2"
kind = "ring_tie"

[[element]]
name = "right1"
kind = "inverter"
W = "0.3u"
pins = { A = "N9", Y = "W" }

[[element]]
name = "right2"
kind = "inverter"
W = "0.3u"
pins = { A = "N10", Y = "W" }

[[element]]
name = "right3"
kind = "inverter"
W = "0.3u"
pins = { A = "N11", Y = "W" }

[nets.M]
track = "m1.1"
from = "left1"
to = "x"

[nets.N9]
track = "m1.9"
from = "left3"
to = "right1"

[nets.N10]
track = "m1.10"
from = "left2"
to = "right2"

[nets.N11]
track = "m1.11"
from = "left1"
to = "right3"

[nets.P]
track = "middle.0"
from = "left2"
to = "x"

[nets.W]
track = "m1.2"
from = "right1"
to = "right3"

[nets.Z]
track = "m1.2"
from = "zleft"
to = "zright"
