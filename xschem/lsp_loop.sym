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
B 5 -62.5 -2.5 -57.5 2.5 {name=B3 dir=in}
T {B3} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=R3 dir=in}
T {R3} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=EN dir=in}
T {EN} -55 35 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=OK dir=in}
T {OK} -55 55 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=A0 dir=out}
T {A0} 55 -5 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=S0C dir=out}
T {S0C} 55 15 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=S0R dir=out}
T {S0R} 55 35 0 1 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=RST dir=out}
T {RST} 55 55 0 1 0.15 0.15 {}
B 5 57.5 77.5 62.5 82.5 {name=REST dir=out}
T {REST} 55 75 0 1 0.15 0.15 {}
B 5 57.5 97.5 62.5 102.5 {name=VDD dir=inout}
T {VDD} 55 95 0 1 0.15 0.15 {}
B 5 57.5 117.5 62.5 122.5 {name=VSS dir=inout}
T {VSS} 55 115 0 1 0.15 0.15 {}
