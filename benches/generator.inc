* Whole generator with its testbench sources and load

.include sources.inc

* Generator
Xdut VDD 0 VREF VA VB CLK PD N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 CODE0 CODE1 CODE2 CODE3 OUT soave_stim

* Solver
* KLU took the same Newton iterations as Sparse 1.3 in less CPU time, and
* the typical sine read the same figures with either. The noise deck keeps
* Sparse, since KLU breaks .noise.
.options klu
