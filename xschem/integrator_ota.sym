v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------------------
integrator_ota.sym    Symbol of the integrator OTA with CMFB
------------------------------------------------------------} -100 -220 0 0 0.1 0.1 {}
P 4 5 -100 -120 100 -120 100 140 -100 140 -100 -120 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDD dir=inout}
L 4 -120 -100 -100 -100 {}
T {VDD} -95 -106 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VSS dir=inout}
L 4 -120 -80 -100 -80 {}
T {VSS} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INP dir=in}
L 4 -120 -60 -100 -60 {}
T {INP} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INN dir=in}
L 4 -120 -40 -100 -40 {}
T {INN} -95 -46 0 0 0.15 0.15 {}
B 5 117.5 -102.5 122.5 -97.5 {name=OUTP dir=out}
L 4 100 -100 120 -100 {}
T {OUTP} 95 -106 0 1 0.15 0.15 {}
B 5 117.5 -82.5 122.5 -77.5 {name=OUTN dir=out}
L 4 100 -80 120 -80 {}
T {OUTN} 95 -86 0 1 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=VCM dir=out}
L 4 100 -60 120 -60 {}
T {VCM} 95 -66 0 1 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IBIAS dir=in}
L 4 -120 -20 -100 -20 {}
T {IBIAS} -95 -26 0 0 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=CMFB_OUT dir=out}
L 4 100 -40 120 -40 {}
T {CMFB_OUT} 95 -46 0 1 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=CMFB_IN dir=in}
L 4 -120 0 -100 0 {}
T {CMFB_IN} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=SHARE dir=in}
L 4 -120 20 -100 20 {}
T {SHARE} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CHARGE dir=in}
L 4 -120 40 -100 40 {}
T {CHARGE} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=RESET dir=in}
L 4 -120 60 -100 60 {}
T {RESET} -95 54 0 0 0.15 0.15 {}
T {@symname} -60 120 0 0 0.2 0.2 {}
T {@name} -60 -140 0 0 0.2 0.2 {}
