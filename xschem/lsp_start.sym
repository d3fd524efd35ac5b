v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 70 {}
T {@symname} -55 75 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VBP dir=in}
T {VBP} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=REST dir=in}
T {REST} -55 35 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=AID dir=out}
T {AID} 55 -5 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=RUN dir=out}
T {RUN} 55 15 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=VDD dir=inout}
T {VDD} 55 35 0 1 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=VSS dir=inout}
T {VSS} 55 55 0 1 0.15 0.15 {}
