v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(* SOAVE-STIM macro: hand-written top level over the netlisted leaf cells
.include [file normalize [file dirname [abs_sym_path soave_stim.sym]]/..]/build/netlist/integrator.spice
.include [file normalize [file dirname [abs_sym_path soave_stim.sym]]/..]/build/netlist/dc_loop.spice
.include [file normalize [file dirname [abs_sym_path soave_stim.sym]]/..]/build/netlist/string_dac.spice
.include [file normalize [file dirname [abs_sym_path soave_stim.sym]]/..]/build/netlist/clock_bias.spice
.include [file normalize [file dirname [abs_sym_path soave_stim.sym]]/..]/build/layout/array_switch.spice
.include [file normalize [file dirname [abs_sym_path soave_stim.sym]]/..]/spice/sine_array.spice
.include [file normalize [file dirname [abs_sym_path soave_stim.sym]]/..]/spice/soave_stim.spice
)"
}
V {}
S {}
E {}
P 4 5 -200 -300 200 -300 200 300 -200 300 -200 -300 {}
T {@symname} -60 -330 0 0 0.3 0.3 {}
T {@name} 205 -330 0 0 0.2 0.2 {}
T {sine stimulus generator} -110 10 0 0 0.25 0.25 {}
L 4 0 -340 0 -300 {}
L 4 0 300 0 340 {}
L 4 -240 -260 -200 -260 {}
L 4 -240 -240 -200 -240 {}
L 4 -240 -220 -200 -220 {}
L 4 -240 -180 -200 -180 {}
L 4 -240 -160 -200 -160 {}
L 4 -240 -120 -200 -120 {}
L 4 -240 -100 -200 -100 {}
L 4 -240 -80 -200 -80 {}
L 4 -240 -60 -200 -60 {}
L 4 -240 -40 -200 -40 {}
L 4 -240 -20 -200 -20 {}
L 4 -240 0 -200 0 {}
L 4 -240 20 -200 20 {}
L 4 -240 40 -200 40 {}
L 4 -240 60 -200 60 {}
L 4 -240 80 -200 80 {}
L 4 -240 100 -200 100 {}
L 4 -240 120 -200 120 {}
L 4 -240 140 -200 140 {}
L 4 -240 180 -200 180 {}
L 4 -240 200 -200 200 {}
L 4 -240 220 -200 220 {}
L 4 -240 240 -200 240 {}
L 4 200 0 240 0 {}
B 5 -2.5 -342.5 2.5 -337.5 {name=VDD dir=inout}
B 5 -2.5 337.5 2.5 342.5 {name=VSS dir=inout}
B 5 -242.5 -262.5 -237.5 -257.5 {name=VREF dir=in}
B 5 -242.5 -242.5 -237.5 -237.5 {name=VA dir=in}
B 5 -242.5 -222.5 -237.5 -217.5 {name=VB dir=in}
B 5 -242.5 -182.5 -237.5 -177.5 {name=CLK dir=in}
B 5 -242.5 -162.5 -237.5 -157.5 {name=PD dir=in}
B 5 -242.5 -122.5 -237.5 -117.5 {name=N0 dir=in}
B 5 -242.5 -102.5 -237.5 -97.5 {name=N1 dir=in}
B 5 -242.5 -82.5 -237.5 -77.5 {name=N2 dir=in}
B 5 -242.5 -62.5 -237.5 -57.5 {name=N3 dir=in}
B 5 -242.5 -42.5 -237.5 -37.5 {name=N4 dir=in}
B 5 -242.5 -22.5 -237.5 -17.5 {name=N5 dir=in}
B 5 -242.5 -2.5 -237.5 2.5 {name=N6 dir=in}
B 5 -242.5 17.5 -237.5 22.5 {name=N7 dir=in}
B 5 -242.5 37.5 -237.5 42.5 {name=N8 dir=in}
B 5 -242.5 57.5 -237.5 62.5 {name=N9 dir=in}
B 5 -242.5 77.5 -237.5 82.5 {name=N10 dir=in}
B 5 -242.5 97.5 -237.5 102.5 {name=N11 dir=in}
B 5 -242.5 117.5 -237.5 122.5 {name=N12 dir=in}
B 5 -242.5 137.5 -237.5 142.5 {name=N13 dir=in}
B 5 -242.5 177.5 -237.5 182.5 {name=CODE0 dir=in}
B 5 -242.5 197.5 -237.5 202.5 {name=CODE1 dir=in}
B 5 -242.5 217.5 -237.5 222.5 {name=CODE2 dir=in}
B 5 -242.5 237.5 -237.5 242.5 {name=CODE3 dir=in}
B 5 237.5 -2.5 242.5 2.5 {name=OUT dir=out}
T {VDD} 5 -295 0 0 0.2 0.2 {}
T {VSS} 5 283 0 0 0.2 0.2 {}
T {VREF} -195 -266 0 0 0.2 0.2 {}
T {VA} -195 -246 0 0 0.2 0.2 {}
T {VB} -195 -226 0 0 0.2 0.2 {}
T {CLK} -195 -186 0 0 0.2 0.2 {}
T {PD} -195 -166 0 0 0.2 0.2 {}
T {N0} -195 -126 0 0 0.2 0.2 {}
T {N1} -195 -106 0 0 0.2 0.2 {}
T {N2} -195 -86 0 0 0.2 0.2 {}
T {N3} -195 -66 0 0 0.2 0.2 {}
T {N4} -195 -46 0 0 0.2 0.2 {}
T {N5} -195 -26 0 0 0.2 0.2 {}
T {N6} -195 -6 0 0 0.2 0.2 {}
T {N7} -195 14 0 0 0.2 0.2 {}
T {N8} -195 34 0 0 0.2 0.2 {}
T {N9} -195 54 0 0 0.2 0.2 {}
T {N10} -195 74 0 0 0.2 0.2 {}
T {N11} -195 94 0 0 0.2 0.2 {}
T {N12} -195 114 0 0 0.2 0.2 {}
T {N13} -195 134 0 0 0.2 0.2 {}
T {CODE0} -195 174 0 0 0.2 0.2 {}
T {CODE1} -195 194 0 0 0.2 0.2 {}
T {CODE2} -195 214 0 0 0.2 0.2 {}
T {CODE3} -195 234 0 0 0.2 0.2 {}
T {OUT} 195 -6 0 1 0.2 0.2 {}
