# Limits file with specifications but no corner
kind = "cells"

[[spec]]
name = "dnu_single_strikes"
figure = "strike.single_upsets"
max = 0
unit = "cases"
