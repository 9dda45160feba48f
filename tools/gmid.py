"""Look-ups in the gm/ID tables that tools/sweep_tables.py writes."""
import csv
import os

import numpy as np

TABLE_DIR = os.environ.get("NATRAIL_TABLES", "build/tables")

# bias units that every block mirrors, as (w, l) in um at 5 uA
UNIT_CURRENT = 5e-6
NFET_UNIT = (3.0, 2.0)
PFET_UNIT = (8.0, 2.0)

# threshold mismatch of one device in V um, from the kit's models
MISMATCH = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3, "pfet_01v8_lvt": 10.89e-3, "nfet_03v3_nvt": 6.0e-3 * 1.37}


class Device:
    def __init__(self, corner, device, length, vsb=0.0):
        path = os.path.join(TABLE_DIR, f"gmid_{corner}.csv")
        if not os.path.exists(path):
            raise FileNotFoundError(f"{path} is missing: run tools/sweep_tables.py first")
        columns = {}
        with open(path) as handle:
            for row in csv.DictReader(handle):
                if row["device"] == device and float(row["l_um"]) == length and float(row["vsb_v"]) == vsb:
                    for key, value in row.items():
                        if key != "device":
                            columns.setdefault(key, []).append(float(value))
        if not columns:
            raise KeyError(f"no table for {device} L={length} VSB={vsb} at {corner}")
        self.name, self.length = device, length
        self.table = {key: np.array(values) for key, values in columns.items()}

    def at_gm_id(self, gm_id):
        """Values at a gm/ID, taken on the strong-inversion side of its peak."""
        gm_ids = self.table["gm_id_per_v"]
        peak = int(np.argmax(gm_ids))
        falling = slice(peak, len(gm_ids))
        order = np.argsort(gm_ids[falling])
        values = {}
        for key, column in self.table.items():
            values[key] = float(np.interp(gm_id, gm_ids[falling][order], column[falling][order]))
        return values

    def width_for(self, current, gm_id):
        values = self.at_gm_id(gm_id)
        return current / values["id_per_um_a"], values

    def at_vgs(self, vgs):
        return {key: float(np.interp(vgs, self.table["vgs_v"], column)) for key, column in self.table.items()}
