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
L 4 80 -60 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -60 {}
L 4 80 -40 100 -40 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 0 80 0 100 {}
B 5 97.5 -42.5 102.5 -37.5 {name=top dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=b0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=b1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=b2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=b3 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=b4 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=prst dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} 10 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -80 0 1 0.2 0.2 {}
T {top} 75 -46 0 1 0.2 0.2 {}
T {b0} -75 -46 0 0 0.2 0.2 {}
T {b1} -75 -26 0 0 0.2 0.2 {}
T {b2} -75 -6 0 0 0.2 0.2 {}
T {b3} -75 14 0 0 0.2 0.2 {}
T {b4} -75 34 0 0 0.2 0.2 {}
T {prst} -75 54 0 0 0.2 0.2 {}
T {vss} 0 64 0 0 0.2 0.2 {hcenter=true}
