# Miller compensation

from nepreg.schematic import Device

NAME = "nepreg_comp"
PORTS = ["out", "gate", "fa", "vss"]
DEVICES = [
    Device("CC", "cap_mim_m3_1", {"c0": "gate", "c1": "mid"}, W=30, L=17.5, MF=4,
           why="4.2 pF in four units, picked by make size; crossover near 1 MHz"),
    Device("RZ", "res_high_po_1p41", {"P": "mid", "M": "out", "B": "vss"}, L=2, mult=1,
           why="716 Ohm, near 1/gm of the pass device at light load"),
    Device("CF", "cap_mim_m3_1", {"c0": "fa", "c1": "out"}, W=24.75, L=24.75, MF=2,
           why="2.45 pF fast path into the folding node in two units, picked by make size"),
]
