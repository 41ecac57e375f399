# Limits file that writes its only corner as a table instead of an array of tables
kind = "cells"

[corner]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
