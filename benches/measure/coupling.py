"""Capacitance from VDD to the ramp-side nodes"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from benches.measure import duty, periods  # noqa: E402

NODES = ("ramp", "ip", "iv")
# PH is low in the PTAT half and high in the VBE half
PHASES = {"ptat": 0, "vbe": 1}
TARGET_FF = 20.0


def read_currents(path):
    """Frequency and the complex current of each holding source for 1 V on VDD, from one wrdata row"""
    table = duty.read_table(path, "frequency with a real and imaginary column for each node",
                            columns=1 + 2 * len(NODES), rows=1)
    if table.shape[0] != 1 or not np.all(np.isfinite(table)):
        raise duty.MeasureError(f"{path}: expected one finite row at one frequency, got {table.shape[0]} rows")
    row = table[0]
    return row[0], {node: complex(row[1 + 2 * k], row[2 + 2 * k]) for k, node in enumerate(NODES)}


def capacitances_ff(folder):
    """Capacitance from VDD to each node in each phase, in fF"""
    found = {}
    for phase, level in PHASES.items():
        frequency, currents = read_currents(Path(folder) / f"coupling_ph{level}.txt")
        for node, current in currents.items():
            found[node, phase] = periods.capacitance(frequency, current.imag) * 1e15
    return frequency, found


def main(argv=None):
    args = duty.arguments(__doc__, argv)
    print(f"reading the holding sources' currents in {args.folder}")
    frequency, found = capacitances_ff(args.folder)
    print(f"coupling_hz = {frequency:.4g}")
    for node in NODES:
        for phase in PHASES:
            print(f"c_{node}_vdd_{phase}_ff = {found[node, phase]:.3f}")
        worst = max((found[node, phase] for phase in PHASES), key=abs)
        print(f"c_{node}_vdd_ff = {worst:.3f}")
    over = [node for node in NODES if any(abs(found[node, phase]) > TARGET_FF for phase in PHASES)]
    print(f"above the {TARGET_FF:g} fF target: {', '.join(over) if over else 'none'}")
    return 0


if __name__ == "__main__":
    duty.command(main)
