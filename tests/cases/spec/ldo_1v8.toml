include = "tests/cases/spec/ldo_1v8.limits.toml"

[library]
cells = ["ldo_pass", "ldo"]

[[cell]]
name = "ldo_pass"
layout = ""
schematic = "build/retarget/ldo_pass.spice"
ports = "vin gate vout vss"

[[cell]]
name = "ldo"
layout = ""
schematic = "build/retarget/ldo.spice"
ports = "vin vss vout vsense vref ibias"

[[bench]]
name = "loop"
deck = "benches/loop.sp"
post = "bin/kilda nodeset-guard"

[[bench]]
name = "dc"
deck = "benches/dc.sp"
post = "bin/kilda nodeset-guard"

[spice]
include = ["build/retarget/ldo_params.spice"]
