# Bias generator

from nepreg.schematic import Device, nfet, pfet

NAME = "nepreg_bias"
PORTS = ["vin", "vss", "out", "gate", "pbias", "pcasc", "nbias", "ncasc"]


DEVICES = [
    # beta multiplier core
    nfet("MN1", "nb", "nb", "vss", W=20, L=1, nf=1, mult=1,
         why="core diode, weak inversion at 2 uA (0.1 uA/um)"),
    *[nfet(f"MN2{unit}", "pbias", "nb", "rs", W=20, L=1, nf=1, mult=1,
           why="one of four units, K = 4 puts n Vt ln 4 across RS")
      for unit in "abcd"],
    Device("RS", "res_high_po_1p41", {"P": "rs", "M": "vss", "B": "vss"}, L=120, mult=1,
           why="28 kOhm sets the unit current n Vt ln 4 / RS near 2 uA"),
    pfet("MP3", "nb", "pbias", "vin", W=8, L=4, nf=1, mult=1,
         why="core mirror, L = 4 for output resistance"),
    pfet("MP4", "pbias", "pbias", "vin", W=8, L=4, nf=1, mult=1,
         why="core mirror diode, gives pbias"),

    # start-up
    nfet("MSU", "pbias", "su", "vss", W=1, L=1, nf=1, mult=1,
         why="draws current from pbias while su is high"),
    pfet("MSP1", "su", "vss", "sp1", W=0.42, L=20, nf=1, mult=1,
         why="weak pull-up of su, three in series for about 0.5 uA"),
    pfet("MSP2", "sp1", "vss", "sp2", W=0.42, L=20, nf=1, mult=1,
         why="weak pull-up of su"),
    pfet("MSP3", "sp2", "vss", "vin", W=0.42, L=20, nf=1, mult=1,
         why="weak pull-up of su"),
    nfet("MSN", "su", "nb", "vss", W=20, L=1, nf=1, mult=1,
         why="copy of MN1, 2 uA pulls su low once the core runs"),

    # pass gate pull-up, released a delay after the core current runs; en starts at 0 V and
    # only an NMOS copy of the core current can charge it, so a fast ramp can't release it
    nfet("MSM", "sd", "nb", "vss", W=20, L=1, nf=1, mult=1,
         why="copy of MN1, senses the core current"),
    pfet("MSD", "sd", "sd", "vin", W=8, L=4, nf=1, mult=1,
         why="diode, turns the sensed current to a PMOS gate"),
    pfet("MSE", "en", "sd", "vin", W=8, L=4, nf=1, mult=1,
         why="copy of MSD, charges en at the core current"),
    Device("CEN", "cap_mim_m3_1", {"c0": "en", "c1": "vss"}, W=32, L=32, MF=1,
           why="2 pF, releases the pull-up 2 to 3 us after the bias runs"),
    nfet("MIN", "en", "su", "vss", W=1, L=1, nf=1, mult=1,
         why="empties en while su is high, so the pull-up returns if the bias dies"),
    pfet("MPU", "gate", "en", "vin", W=4, L=0.5, nf=1, mult=1,
         why="holds the pass gate at vin until en rises"),

    # sink bias
    pfet("MP5", "nbias", "pbias", "vin", W=8, L=4, nf=1, mult=1,
         why="copy of the core current"),
    nfet("MN5", "nbias", "nbias", "vss", W=2, L=8, nf=1, mult=1,
         why="strong inversion diode, unit of the folding sinks and floor sink"),

    # cascode bias
    pfet("MP6", "ncasc", "pbias", "vin", W=8, L=4, nf=1, mult=1,
         why="copy of the core current"),
    nfet("MN6", "ncasc", "ncasc", "vss", W=1, L=20, nf=1, mult=1,
         why="weak diode, Vgs one sink saturation above the NMOS cascodes"),
    nfet("MN7", "pcasc", "nbias", "vss", W=2, L=8, nf=1, mult=1,
         why="copy of MN5"),
    pfet("MP7", "pcasc", "pcasc", "vin", W=2.5, L=4, nf=1, mult=1,
         why="diode, leaves at least Vdsat plus 50 mV across the top mirror"),

    # output floor
    nfet("MNF", "out", "nbias", "vss", W=20, L=8, nf=1, mult=1,
         why="ten times MN5, 20 uA floor keeps the pass device near 80 uA"),
]
