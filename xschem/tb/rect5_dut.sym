v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist rect5"
template="name=xdut"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RF dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=VDD dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {RF} -75 -6 0 0 0.2 0.2 {}
L 4 100 -20 80 -20 {}
T {VDD} 75 -26 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
T {VSS} 75 14 0 1 0.2 0.2 {}
T {rect5} -80 -95 0 0 0.25 0.25 {}
T {@name} 80 -95 0 1 0.25 0.25 {}
