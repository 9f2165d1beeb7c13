v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 12 -70 20 {}
L 4 -70 20 -80 28 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=clk dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -80 0 1 0.2 0.2 {}
T {inp} -75 -46 0 0 0.2 0.2 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
T {clk} -65 14 0 0 0.2 0.2 {}
T {out} 75 -6 0 1 0.2 0.2 {}
T {vdd} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 44 0 0 0.2 0.2 {hcenter=true}
