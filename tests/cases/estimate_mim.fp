# MIM capacitor with its top plate routed
group cap 1 1 C1
group res 1 2 R1

route top metal4 2.0 cap
route bottom metal3 2.0 cap res
