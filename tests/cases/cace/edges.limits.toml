# One corner, and a row just under its minimum
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "under_min"
figure = "edges.under_min"
unit = "mV"
min = 40
