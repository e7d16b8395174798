v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -110 120 -110 {}
L 4 120 -110 120 110 {}
L 4 120 110 -120 110 {}
L 4 -120 110 -120 -110 {}
L 4 120 0 140 0 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 0 -130 0 -110 {}
L 4 0 110 0 130 {}
B 5 137.5 -2.5 142.5 2.5 {name=VREF dir=out}
B 5 -142.5 -82.5 -137.5 -77.5 {name=PD dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=TRIM4 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=TRIM3 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=TRIM2 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=TRIM1 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=TRIM0 dir=in}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=GND dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 125 -125 0 0 0.2 0.2 {}
T {VREF} 115 -5 0 1 0.2 0.2 {}
T {PD} -115 -85 0 0 0.2 0.2 {}
T {TRIM4} -115 -45 0 0 0.2 0.2 {}
T {TRIM3} -115 -25 0 0 0.2 0.2 {}
T {TRIM2} -115 -5 0 0 0.2 0.2 {}
T {TRIM1} -115 15 0 0 0.2 0.2 {}
T {TRIM0} -115 35 0 0 0.2 0.2 {}
T {VDD} 5 -105 0 0 0.2 0.2 {}
T {GND} 5 90 0 0 0.2 0.2 {}
