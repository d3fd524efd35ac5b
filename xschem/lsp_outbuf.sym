v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 150 {}
T {@symname} -55 155 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=P0 dir=in}
T {P0} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=P1 dir=in}
T {P1} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=P2 dir=in}
T {P2} -55 35 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=P3 dir=in}
T {P3} -55 55 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=C dir=in}
T {C} -55 75 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=PH0 dir=out}
T {PH0} 55 -5 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=PH1 dir=out}
T {PH1} 55 15 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=PH2 dir=out}
T {PH2} 55 35 0 1 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=PH3 dir=out}
T {PH3} 55 55 0 1 0.15 0.15 {}
B 5 57.5 77.5 62.5 82.5 {name=CLK dir=out}
T {CLK} 55 75 0 1 0.15 0.15 {}
B 5 57.5 97.5 62.5 102.5 {name=VDD dir=inout}
T {VDD} 55 95 0 1 0.15 0.15 {}
B 5 57.5 117.5 62.5 122.5 {name=VSS dir=inout}
T {VSS} 55 115 0 1 0.15 0.15 {}
