# corner with a process the kit does not have
[[corner]]
name = "odd"
process = "nokit"
vdd = 1.8
temp = 25
