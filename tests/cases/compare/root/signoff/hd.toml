include = "signoff/hd.limits.toml"

[[corner]]
name = "tt_027C_1v80"
lib = ["build/lib/hd/tt_027C_1v80.lib"]

[[corner]]
name = "ss_n40C_1v44"
lib = ["build/lib/hd/ss_n40C_1v44.lib"]
