v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=ib_ota1 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=ib_ota2 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=ib_ota3 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ib_ota4 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=ib_ramp dir=out}
T {@symname} -40 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -100 0 1 0.2 0.2 {}
T {vdd} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 64 0 0 0.2 0.2 {hcenter=true}
T {ib_ota1} 75 -46 0 1 0.2 0.2 {}
T {ib_ota2} 75 -26 0 1 0.2 0.2 {}
T {ib_ota3} 75 -6 0 1 0.2 0.2 {}
T {ib_ota4} 75 14 0 1 0.2 0.2 {}
T {ib_ramp} 75 34 0 1 0.2 0.2 {}
