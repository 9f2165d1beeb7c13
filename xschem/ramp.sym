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
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vref dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ibias dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=rst dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=hold dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=ramp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=sense dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=cref dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} 10 -50 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -100 0 1 0.2 0.2 {}
T {vref} -75 -46 0 0 0.2 0.2 {}
T {ibias} -75 -26 0 0 0.2 0.2 {}
T {en} -75 14 0 0 0.2 0.2 {}
T {rst} -75 34 0 0 0.2 0.2 {}
T {hold} -75 54 0 0 0.2 0.2 {}
T {ramp} 75 -26 0 1 0.2 0.2 {}
T {sense} 75 14 0 1 0.2 0.2 {}
T {cref} 75 34 0 1 0.2 0.2 {}
T {vdd} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 64 0 0 0.2 0.2 {hcenter=true}
