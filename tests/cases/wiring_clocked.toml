# An inverter and a clocked inverter, every net reachable
#
# Net a reaches CK from below on m1.2 and net b reaches CKB from above on
# m1.9. The CK and CKB pads share one gate column and stay on their own side
# of the middle.

cell = "wiring_clocked"

[[size]]
role = "inverters"
kind = "inverter"
W = "0.3u"
reason = "the narrowest finger whose drain takes a full contact pad"

[[size]]
role = "clocked inverters"
kind = "clocked_inverter"
W = "0.3u"
reason = "the narrowest finger whose drain takes a full contact pad"

[[element]]
name = "inverter"
kind = "inverter"
W = "0.3u"
pins = { A = "a", Y = "b" }

[[element]]
name = "clocked"
kind = "clocked_inverter"
W = "0.3u"
pins = { A = "a", CK = "a", CKB = "b", Y = "b" }

[nets.a]
track = "m1.2"
from = "inverter"
to = "clocked"

[nets.b]
track = "m1.9"
from = "inverter"
to = "clocked"
