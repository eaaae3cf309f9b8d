# Writes the fixture project under root/: four signoff configurations, their report.json
# and reference CSVs, with delay medians chosen so that each corner's figure is known.
# Run from this folder: python3 make_root.py
import json
import os
import statistics

ROOT = "root"
CONFIGURATIONS = {
    "hd": [("tt_027C_1v80", True), ("ss_n40C_1v44", True)],
    "hd_automotive": [("tt_027C_1v80", True), ("tt_125C_1v80", False), ("ff_n40C_1v95", True)],
    "hdll": [("tt_027C_1v80", True), ("ss_n40C_1v44", True)],
    "hdll_automotive": [("tt_027C_1v80", True), ("tt_125C_1v80", False), ("ff_n40C_1v95", False)],
}
# (own, kit) delay rows; medians of the signed errors in the comments
DELAYS = {
    ("hd", "tt_027C_1v80"): [(96, 100), (98, 100), (100, 100)],  # -2
    ("hdll", "tt_027C_1v80"): [(94, 100), (95, 100), (96, 100)],  # -5
    ("hd", "ss_n40C_1v44"): [(75, 100), (80, 100), (90, 100)],  # -20
    ("hdll", "ss_n40C_1v44"): [(85, 100), (90, 100), (95, 100)],  # -10
    ("hd", "ff_n40C_1v95"): [(104, 100), (112, 100), (120, 100)],  # +12
}
SLEWS = [(150, 100), (50, 100)]  # +50 and -50, far from every delay median
CELLS = ["inv_1", "nand2_2", "a21oi_1"]


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


for configuration, corners in CONFIGURATIONS.items():
    lib = configuration.split("_")[0]
    toml = f'include = "signoff/{configuration}.limits.toml"\n'
    figures = {}
    notes = []
    for corner, compared in corners:
        toml += f'\n[[corner]]\nname = "{corner}"\nlib = ["build/lib/{lib}/{corner}.lib"]\n'
        if not compared:
            notes.append(f"corner {corner} was not compared: the kit ships none of its cells at this corner")
            continue
        lines = ["cell,arc,timing_type,table,index,own_ps,kit_ps"]
        errors = []
        for i, (own, kit) in enumerate(DELAYS[(lib, corner)]):
            table = "cell_rise" if i % 2 == 0 else "cell_fall"
            lines.append(f"sky130_fd_sc_{lib}__{CELLS[i]},A-Y,combinational,{table},0 {i},{own},{kit}")
            errors.append(abs((own - kit) * 100 / abs(kit)))
        for i, (own, kit) in enumerate(SLEWS):
            table = "rise_transition" if i == 0 else "fall_transition"
            lines.append(f"sky130_fd_sc_{lib}__inv_1,A-Y,combinational,{table},1 {i},{own},{kit}")
            errors.append(abs((own - kit) * 100 / abs(kit)))
        write(f"{ROOT}/out/{configuration}/models/reference.{corner}.csv", "\n".join(lines) + "\n")
        figures[f"kit_median_error_{corner}_plain_pct"] = {"value": statistics.median(errors), "recorded": False, "scale": None}
    write(f"{ROOT}/signoff/{configuration}.toml", toml)
    report = {"version": 1, "name": "fixture", "verdict": "pass", "checks": {"reference": {"status": "pass", "figures": figures, "notes": notes}}}
    write(f"{ROOT}/out/{configuration}/report.json", json.dumps(report, indent=1) + "\n")
