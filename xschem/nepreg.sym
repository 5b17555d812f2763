v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 0 -80 0 -50 {}
L 4 0 150 0 180 {}
L 4 -120 0 -90 0 {}
L 4 -120 30 -90 30 {}
L 4 -120 50 -90 50 {}
L 4 -120 70 -90 70 {}
L 4 -120 90 -90 90 {}
L 4 -120 110 -90 110 {}
L 4 -120 130 -90 130 {}
L 4 90 0 120 0 {}
L 4 -90 -50 90 -50 {}
L 4 90 -50 90 150 {}
L 4 90 150 -90 150 {}
L 4 -90 150 -90 -50 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vin dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=ref dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
B 5 -122.5 107.5 -117.5 112.5 {name=trim0 dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=trim1 dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=trim2 dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=trim3 dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=trim4 dir=in}
B 5 -122.5 127.5 -117.5 132.5 {name=trim_we dir=in}
T {@symname} 0 -14 0 0 0.3 0.3 {hcenter=true}
T {1.8 V regulator} 0 8 0 0 0.2 0.2 {hcenter=true}
T {@name} 95 -72 0 0 0.25 0.25 {}
T {vin} 0 -46 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 132 0 0 0.2 0.2 {hcenter=true}
T {ref} -85 -18 0 0 0.2 0.2 {}
T {out} 85 -18 0 1 0.2 0.2 {}
T {trim4} -85 22 0 0 0.15 0.15 {}
T {trim3} -85 42 0 0 0.15 0.15 {}
T {trim2} -85 62 0 0 0.15 0.15 {}
T {trim1} -85 82 0 0 0.15 0.15 {}
T {trim0} -85 102 0 0 0.15 0.15 {}
T {trim_we} -85 122 0 0 0.15 0.15 {}
