include = "signoff/hdll_automotive.limits.toml"

[[corner]]
name = "tt_027C_1v80"
lib = ["build/lib/hdll/tt_027C_1v80.lib"]

[[corner]]
name = "tt_125C_1v80"
lib = ["build/lib/hdll/tt_125C_1v80.lib"]

[[corner]]
name = "ff_n40C_1v95"
lib = ["build/lib/hdll/ff_n40C_1v95.lib"]
