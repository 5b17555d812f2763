# Error amplifier

from nepreg.schematic import nfet, pfet

NAME = "nepreg_ea"
PORTS = ["vin", "vss", "ref", "fb", "gate", "fa", "pbias", "pcasc", "nbias", "ncasc"]


DEVICES = [
    # tail
    pfet("MT", "tail", "pbias", "vin", W=48, L=4, nf=6, mult=1,
         why="six core units, 12 uA"),

    # input pair, each side four units so every unit gets its own mismatch draw
    *[pfet(f"MA{unit}", "fa", "ref", "tail", body="tail", W=20, L=2, nf=2, mult=1,
           why="ref side unit, 160 um2 a side for 1.4 mV pair sigma, weak inversion")
      for unit in "1234"],
    *[pfet(f"MB{unit}", "fbf", "fb", "tail", body="tail", W=20, L=2, nf=2, mult=1,
           why="fb side unit, same as the ref side")
      for unit in "1234"],

    # folding sinks
    nfet("MSA", "fa", "nbias", "vss", W=10, L=8, nf=2, mult=1,
         why="five nbias units, 11 uA, strong inversion keeps its offset share low"),
    nfet("MSB", "fbf", "nbias", "vss", W=10, L=8, nf=2, mult=1,
         why="matches MSA"),

    # cascodes
    nfet("MCA", "gate", "ncasc", "fa", W=10, L=1, nf=2, mult=1,
         why="NMOS cascode, output side"),
    nfet("MCB", "md", "ncasc", "fbf", W=10, L=1, nf=2, mult=1,
         why="NMOS cascode, mirror side"),
    pfet("MQA", "gate", "pcasc", "ta", W=40, L=1, nf=2, mult=1,
         why="PMOS cascode, output side, wide for a low Vdsat near vin"),
    pfet("MQB", "md", "pcasc", "tb", W=40, L=1, nf=2, mult=1,
         why="PMOS cascode, mirror side"),

    # top mirror, diode on the fb side so gate rises with fb
    pfet("MLA", "ta", "md", "vin", W=80, L=4, nf=4, mult=1,
         why="320 um2 for matching, low Vdsat leaves room for MQA at fast_hot and light load"),
    pfet("MLB", "tb", "md", "vin", W=80, L=4, nf=4, mult=1,
         why="matches MLA"),
]
