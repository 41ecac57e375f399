# Limits file with a corner of a process that the kit does not have
kind = "cells"

[[corner]]
name = "nokit_corner"
process = "nokit"
vdd = 1.2
temp = 25
