v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -80 0 -50 {}
L 4 0 50 0 80 {}
L 4 -120 -20 -90 -20 {}
L 4 -120 20 -90 20 {}
L 4 90 0 120 0 {}
L 4 -90 -50 90 -50 {}
L 4 90 -50 90 50 {}
L 4 90 50 -90 50 {}
L 4 -90 50 -90 -50 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vin dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=gate dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=fa dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} 0 -14 0 0 0.3 0.3 {hcenter=true}
T {Cc, Rz, Cf, Cff} 0 8 0 0 0.2 0.2 {hcenter=true}
T {@name} 95 -72 0 0 0.25 0.25 {}
T {vin} 0 -46 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 32 0 0 0.2 0.2 {hcenter=true}
T {gate} -85 -32 0 0 0.2 0.2 {}
T {fa} -85 8 0 0 0.2 0.2 {}
T {out} 85 -18 0 1 0.2 0.2 {}
