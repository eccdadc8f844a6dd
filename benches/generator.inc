* Whole generator with its testbench sources and load

.include sources.inc

* Generator
Xdut VDD 0 VREF VA VB CLK PD N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 CODE0 CODE1 CODE2 CODE3 OUT soave_stim

* Solver
* KLU took the same Newton iterations as Sparse 1.3 in less CPU time, and
* the typical sine read the same figures with either. The noise deck keeps
* Sparse, since KLU breaks .noise.
.options klu

* Damp the trapezoidal rule slightly. With the pure rule the sine at CODE 15
* at ss_cold rang on the integrator's node NGB after drive rose and stopped
* with 'timestep too small'. The typical sine read the same figures to 0.3 dB.
.options xmu=0.49
