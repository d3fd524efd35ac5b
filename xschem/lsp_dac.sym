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
B 5 -62.5 -2.5 -57.5 2.5 {name=IREF dir=in}
T {IREF} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=T0 dir=in}
T {T0} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=T1 dir=in}
T {T1} -55 35 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=T2 dir=in}
T {T2} -55 55 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=T3 dir=in}
T {T3} -55 75 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=T4 dir=in}
T {T4} -55 95 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=T5 dir=in}
T {T5} -55 115 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=IDAC dir=out}
T {IDAC} 55 -5 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=VDD dir=inout}
T {VDD} 55 15 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=VSS dir=inout}
T {VSS} 55 35 0 1 0.15 0.15 {}
