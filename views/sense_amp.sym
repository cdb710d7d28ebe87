v {xschem version=3.4.4 file_version=1.2}
G {sense_amp: written by keisense (python -m keisense sense_amp, keisense/views/symbol.py)}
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
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BL dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=BLB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=SAE dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=Q dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=QB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {BL} -75 -26 0 0 0.2 0.2 {}
T {BLB} -75 -6 0 0 0.2 0.2 {}
T {SAE} -75 14 0 0 0.2 0.2 {}
T {Q} 75 -26 0 1 0.2 0.2 {}
T {QB} 75 -6 0 1 0.2 0.2 {}
T {VDD} 5 -60 0 0 0.2 0.2 {}
T {VSS} 5 46 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 60 -80 0 0 0.2 0.2 {}
