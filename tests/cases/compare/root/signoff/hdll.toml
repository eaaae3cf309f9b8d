include = "signoff/hdll.limits.toml"

[[corner]]
name = "tt_027C_1v80"
lib = ["build/lib/hdll/tt_027C_1v80.lib"]

[[corner]]
name = "ss_n40C_1v44"
lib = ["build/lib/hdll/ss_n40C_1v44.lib"]
