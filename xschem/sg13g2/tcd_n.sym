v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=K dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=G dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=DNW dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 -100 -20 -80 -20 {}
T {A} -75 -26 0 0 0.2 0.2 {}
L 4 100 -20 80 -20 {}
T {K} 75 -26 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {G} -75 14 0 0 0.2 0.2 {}
L 4 0 -70 0 -50 {}
T {DNW} -12 -45 0 0 0.2 0.2 {}
L 4 100 20 80 20 {}
T {VSS} 75 14 0 1 0.2 0.2 {}
T {@symname} -80 -85 0 0 0.25 0.25 {}
T {@name} 80 -85 0 1 0.25 0.25 {}
