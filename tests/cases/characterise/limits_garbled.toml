# Limits file whose first corner is cut off after its process
kind = "cells"

[[corner]]
name = "typ_1p20V_25C"
process = "tt
