include = "signoff/hd_extracted.limits.toml"

[[corner]]
name = "tt_027C_1v80"
lib = ["build/lib/hd_extracted/tt_027C_1v80.lib"]

[[corner]]
name = "tt_125C_1v80"
lib = ["build/lib/hd_extracted/tt_125C_1v80.lib"]
