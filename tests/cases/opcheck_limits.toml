# One corner at one supply, to keep the operating-point check tests short
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "icp"
figure = "pump.icp_ua"
min = 45
max = 55
at = {vdd = [1.2]}
