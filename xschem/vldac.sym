v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -60 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -2.5 -117.5 2.5 {name=VLCODE0 dir=in}
L 4 -120 0 -100 0 {}
T {VLCODE0} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VLCODE1 dir=in}
L 4 -120 20 -100 20 {}
T {VLCODE1} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VLCODE2 dir=in}
L 4 -120 40 -100 40 {}
T {VLCODE2} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VLCODE3 dir=in}
L 4 -120 60 -100 60 {}
T {VLCODE3} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VREF dir=in}
L 4 -120 80 -100 80 {}
T {VREF} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=BIAS_EN dir=in}
L 4 -120 100 -100 100 {}
T {BIAS_EN} -95 94 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=DACOUT dir=out}
L 4 100 0 120 0 {}
T {DACOUT} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=VREFM dir=out}
L 4 100 20 120 20 {}
T {VREFM} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=DVDD dir=inout}
L 4 100 40 120 40 {}
T {DVDD} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=VSS dir=inout}
L 4 100 60 120 60 {}
T {VSS} 95 54 0 1 0.15 0.15 {}
