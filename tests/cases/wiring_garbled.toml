# A plan cut off in the middle of a table

cell = "wiring_garbled"

[[element]]
name = "inverter
kind = "inverter"
