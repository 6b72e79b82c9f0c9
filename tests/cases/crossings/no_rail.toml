include = "signoff/kisrail.toml"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 3.6
temp = -20
params = {vddd = 1.08}
