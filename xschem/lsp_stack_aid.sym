v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 70 {}
T {@symname} -55 75 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=G dir=in}
T {G} -55 -5 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=D dir=inout}
T {D} 55 -5 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=S dir=inout}
T {S} 55 15 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=VSS dir=inout}
T {VSS} 55 35 0 1 0.15 0.15 {}
