# Design notes

Each entry records a failure met while building the generator, its cause and its fix.

## Sequencer under d_cosim stalls

The first whole-generator deck never left its first microsecond. Icarus through ngspice's ivlng stalls the simulation when more than eight bits of one output port are high, which the 64-bit select vector reaches at reset (k = 32). The wrapper `sequencer_cosim` now splits the outputs into eight select bytes and one control byte. The A-device lists every port most significant bit first, and the deck's node lists follow that order.

## Pin and internal net of the same name

The latched code was first named code0 to code3 inside the top level, beside the pins CODE0 to CODE3. SPICE names are not case sensitive, so the bridge drove the pin's source and the operating point was singular. The latched code is now codeq0 to codeq3.

## Selects decoded from the position

The first sequencer decoded sel[64:1] from the position counter with comparators. In gates such a decoder can glitch several selects at one counter change, and every glitch moves charge into VG. The selects are now flops that shift a thermometer by one bit per step, so exactly one array cell sees an edge at each step.

## No pi in parameter expressions

The array's weight function first used pi, which ngspice's parameter expressions do not define. The step angle pi/64 is now a parameter of its own.

## Reset at time zero in Icarus

The testbench first held rstb low from time zero. An always_ff block with an asynchronous reset sees no edge there, so the state stayed unknown. The testbench now starts with rstb high and runs two clocks in reset, as the synchronizer in `clock_bias` does after power-down.

## Power-down pin shorted to its buffered copy

The first whole-generator runs never left power-down and their operating point failed. Inside the core the buffered power-down from `clock_bias` was named pd, next to the pin PD, and SPICE merged the two, so the buffer drove the pin. The buffered pair is now pd_core and pdb_core.

## Tracking transient after park

The first sine run at typical showed a dip of 37 mV two clocks after p = 96, followed by a 5 mV error that decayed over 30 clocks, so the second harmonic read -36 dBc. Both CUs start tracking at p = 96, and after a power-down their top plates hold no defined level. The first tracking pulled OUT through the 250 kOhm resistors and loaded VDACL. The sequencer now holds trk1 and trk2 high during every park, when OUT sits at the mean, so the first tracking starts from the mean. Samples taken in park are not shared, since the share still waits for a crest and trough tracked in the current run.

## Operating point in power-down

The first sign-off run lost the sine run at ss_cold and five of the twelve mismatch runs of the mean bench, because ngspice found no operating point in power-down, where the CU plates, VG and the string float. The generator benches and the supply bench now ramp VDD in 1 us with PD high, start from zero with uic, and release PD at 2 us. The power-on reset in `clock_bias` sees that ramp as it would on the chip.

## Second harmonic from the string's load

With the park tracking in place the sine run at typical still read -42 dBc of second harmonic. Tracking CUs carry C dV/dt of OUT through their bottom plates into VDACL, about 30 nA near the mean crossing, and VDACL was a tap of the same 175 kOhm string that VDACQ reads. The tap moved by about 1.5 mV, and the integrator doubles that at OUT, since the MIM decoupling cannot absorb a 10 kHz current from a tap of some 40 kOhm. A run of the typical sine with VDACL taken from an ideal 0.55 V source read -78.9 dBc, which confirmed the cause. `string_dac` now has two strings from VREF. The load string of 257 kOhm feeds the VDACL tree, and the quiet string of 484 kOhm feeds the VDACQ tree and carries no load current. VDACQ's decoupling went from 26 pF to 13 pF so that it still settles to 1 mV within 20 clocks at ss_cold (16.9 clocks in `sim/string_dac/dac.py`). Both strings draw 5.4 uA at tt and 5.9 uA at ff_hot, inside the plan's 6 uA. The typical sine then read -79.0 dBc.

## Output dip at wake-up

The sine run at typical shows OUT falling from 0.49 V to about 30 mV within 1 us of PD release and coming back to the mean within 8 us. The string is off in power-down, so VDACQ starts from 0 V, and the parked integrator follows it at unity gain. An electrode on OUT sees that excursion at every wake-up. It is not fixed yet. One fix holds OUT high impedance until VDACQ has settled, another keeps the string's taps charged in power-down.

## Noise bench held at a saturated output

The first noise run read 0.5 uV from the OTA and DAC, far too low. Its operating point came from a 1 TOhm resistor from VG to OUT, and VG's junction leakage of a few picoamperes across that resistor drove OUT to 1.2 V. The resistor is now 1 GOhm and noiseless, which holds OUT within about 11 mV of VG at typical and puts its pole at 20 Hz. At ss_cold the operating point then returned NaN, because the loop capacitors sit between open switches in hold and their leakage at -20 C is too small for Newton. The noise deck now adds ngspice's rshunt of 1 TOhm from every node to ground. It gives no noise source, and the typical figure stayed at 65.08 uV with it.

## Power-down current read during the power-on reset

The first supply runs read 3.44 uA in power-down at ff_hot, 3.30 uA of it in the clock_bias supply. The deck averaged 3 to 4 us after a zero start, while the power-on reset capacitor was still charging and its slow inverter conducted. A clock_bias run from the same ramp read 3.39 uA at 3 to 4 us and 0.11 uA at 16 to 20 us. The supply bench now averages the power-down current over 16 to 20 us, and read 0.363 uA at ff_hot.

## Simulation pace

The first whole-generator runs took 10 to 14 s a clock, and the CI run took 136 minutes. clock_bias alone needed about 700 Newton iterations a clock, since every CLK edge sets off a chain of gate transitions and the RC non-overlap delay. Each iteration evaluates every PSP device of the deck, about 1,100 of them. Gear steps with trtol 7 and a 20 ns maximum step rejected a quarter of their time points. Trapezoidal steps with trtol 14 and a 100 ns maximum step took clock_bias through 26 us in 9,929 iterations against 22,996, and the typical sine ran in 856 s on one core, where the gear sine of the CI run of 23 December had taken about 35 minutes. Its amplitude moved by 0.002 mV and its second harmonic by 0.005 dB against the gear run.

Those larger steps then stalled some runs with 'timestep too small', at ss_cold in the supply ramp near 0.5 V and at typical and in mismatch samples some 50 ns after the power-down release, where the bias starts and the OTA wakes. Gear steps with trtol 14 or 50 and an rshunt of 1 TOhm stalled too. The generator benches now include a step guide, a source into 1 kOhm with a corner every 10 ns over the first 3.5 us and around a later release. The corners hold the step to 10 ns through both events. With the guide, all nine start-up runs tried to 5 us passed (three corners and five mismatch samples with the present DAC, one ss_cold run with the former one), and so did the wake-up deck to 16 us at tt and ss_cold. The references also rise with the supply, since a trapezoidal run with them up before the supply stalled in the ramp.

## Wake-up count that held the power-on reset

The wake-up bench released PD at 2 us, while the power-on reset of the supply ramp still held the sequencer until about 4 us at tt and 5.7 us at ss_cold, so the count from the release carried up to five clocks of the reset. The bench now releases PD at 12 us.

## Mean record cut short in a mismatch sample

In the CI run of 23 December at 07:14 one of the twelve mean samples gave no figure, because its record ended 193 steps after park where the measurement needs 194. That sample's park ended at 36.7 us against 30.5 to 31.3 us in the samples read, and PD is released at 2 us in every sample, so its power-on reset ended about 6 us later. The mean bench now runs to 200 us.

## Pending row left under a met row

The CI run of 23 December at 08:05 ended in SIGNOFF FAIL with every bench run and every other failure pending. signoff judged the harmonics row met on the schematic netlists, with a note that no layout is extracted, and failed the pending row kept for it, since nothing failed under it. The row was removed. The missing drawn array stays listed as sine_array_layout.

## Non-overlap delay that set the simulation pace

A whole-generator clock cost 331 Newton iterations at typical (sim/soave_stim/clock_cost.sp, 20 clocks of stepping), and `clock_bias` alone 446 (sim/soave_stim/block_cost.sp). The RC delays and the 0.5 um clock inverter left slow edges behind every CLK edge, and the step grew back slowly through each half clock. `clock_bias` now delays each phase with one ramp stage (MCJP 0.3/3 um, MCJN 0.15/6 um and a 38 fF MIM) restored by one minimum inverter, and the synchronizer's clock is NOR(clock_low, rstb), so its flops stand still once rstb is high. The block alone then took 357 iterations a clock and the whole generator 245. The non-overlap is 8.34 ns at tt, 11.26 ns at ss_cold and 6.86 ns at ff_hot on the bias bench. A first ramp of 0.15/2 um and 25 fF gave only 1.1 to 2.9 ns and was too small. Dropping clock_high and taking CLK straight into a three-input NAND raised the cost to 265 to 270 iterations against 232 to 237, so clock_high stays.

The ramp is nearly linear, so ngspice grows its step to about 5 ns before the restoring inverter flips, and the phase edge then lands inside one trapezoidal step and rings for about ten steps. The block decks also ran at trtol 7 where the generator runs at 14, because xtrtol applies only with XSPICE devices present, which is why the same cell read 446 alone against 331 in the generator.

## DC-loop strobes with slow gates

The 8 um inverters of `dc_loop` drove switch gates directly, so those gates moved slowly. Each slow inverter now drives one restoring inverter (IRESTORE1, IRESTORE2, 0.3/0.6 um), and the late strobes come from the restored copies. The one-period bench (sim/dc_loop/period.py) could not run at first because its run folder had no start-up file and ngspice did not know the PSP model. It now copies the kit's .spiceinit into the folder.

## Charge that the DC loop put into its own mean

The 12 settled means of the clean-clone run lay 0.57 mV above 0.55 V on average, and every first correction moved the mean up. The one-period bench of `dc_loop` with an ideal integrator (sim/dc_loop/period.py --groups, tt) put 0.54 fC a period into VG at a mean equal to VG, which settles the mean 0.28 mV high, and 0.39 mV high at ff_hot. The CT switch (-0.18 fC) and the track switches (-0.16 fC) carried most of it. The CT switch had its PMOS twice its NMOS, which left the PMOS channel charge uncancelled. Both CT devices are now 1 um, and the track PMOS went from 0.5 to 0.75 um against its 0.5 um NMOS. The bench then read settled shifts of +0.092, -0.085 and -0.120 mV at tt, ss_cold and ff_hot, against +0.281, +0.059 and +0.388 mV before. A CT NMOS of 1.5 or 2 um cancelled the charge at tt but overshot to -0.5 and -0.96 mV at ff_hot.

## Top-plate coupling of the drawn array

The first extraction of the drawn array read a common weight error of 1.55 fF against the 0.4 fF budget, and a top-plate coupling to VG from 0.48 to 1.90 fF that grew with each plate's perimeter. TopMetal1 covered each MIM from edge to edge, and its edge fringed onto the Metal5 ring around the plate, which is VG. TopMetal1 is now only the 1.64 um strap, starting 0.2 um inside the MIM as the kit's own generator draws it, which left 0.45 to 0.55 fF. tools/sine_array.py then sizes each half from its weight less the extracted coupling (layout/top_coupling.txt, written by `make weights-extracted`), and two passes brought the extracted weights to 0.005 fF common. Weights 1 and 64 keep the contact from edge to edge, because Magic cuts no Vmim under a contact narrower than 1.14 um and their plates then floated in LVS.

## Cell boundary in the wrong units

signoff reported 1.66e7 um2 for the 423 um2 switch cell, and its DRC took 92 to 112 s. The script gave Magic's FIXED_BBOX in internal units, while Magic reads it in the units in use. It is now given in microns, and DRC takes 14 s.

## Array bench charge that depended on the step

The array bench first integrated the saved VG current after the run. At ngspice's first-order steps after each switch edge that integral was off by 2 to 6 fC, the size of the harmonics it measures, and it held ff_hot at -65.9 dBc. A probe now mirrors the VG source's current into 1 pF, which ngspice integrates as it does the array, and maximum steps of 20 and 200 ns then agree within 0.019 fC. The ff_hot figure became -77.2 dBc.

## Array plates that floated in power-down

Every switch opened in power-down, so the top plates floated and leaked to 0.37 to 0.42 V after the supply ramp. At PD release the sequencer's reset put the array at index 32, and the plates threw 2.1 pC (tt) and 2.8 pC (ff_hot) into VG, while the new wake-up order holds OUT undriven (array alone, VG held at 0.55 V, 12 us of power-down). That is 20 to 26 mV on the electrode load. In power-down `array_switch` now clamps sel low (MCLAMP) and holds gate A on (MN3 on VSS, MP4 on VDD), so every top plate rests on VA. The sequencer wakes at index 0 and walks the array to index 32 one cell a clock in the first 32 clocks of a 40-clock park, while the integrator holds OUT. The same array run then read 0.000 pC at release. The array's power-down current rose to 0.50 uA at ff_hot, mostly the off current of MP3.

## Array switch with eight devices

The former `array_switch` made its break-before-make from four long-channel delay stages and held 13 devices, 832 of the generator's 1,224. The present cell has two transmission gates and two inverters, all at L = 0.13 um. I1 (minimum size, its NMOS source on pd) turns sel into x, and I2 turns x into y. x drives MNA and MPB, y drives MPA and MNB. Break-before-make comes from the threshold gap on each net. MNA, with its source on VA, conducts only above about VA + Vtn, and MPB, with its source on VB, only below about VB - |Vtp|. In power-down pd is at VDD, so I1 cannot pull x low, and gate A holds every top plate on VA.

The first sizes (I2 at 0.3/0.15 um) let both gates conduct together in the switch_overlap bench. With TOP held at 0.70 V a rising sel left MPA on after MPB had closed, for 28.5 ps at ss_cold. With TOP at 0.40 V a falling sel left MNB on after MNA had closed, for 31.6 ps at ff_hot. I2's switching point rises with the supply, so at ff_hot y began to fall only as x reached VA + Vtn. Trials with larger I2 devices, whose junction areas were left at the first sizes, showed the lever. Equal devices of 1 um still overlapped for 12.8 ps at ff_hot, and equal devices of 1.5 um for 4.2 ps once their junction areas were right. The cell now has MP2 at 1.5 um and MN2 at 2 um. That switches I2 at x = 0.56, 0.52 and 0.60 V at tt, ss_cold and ff_hot (`sim/run.sh array_switch trip.sp tt ss_cold ff_hot`), and the larger I2 gates also slow the x edge. The bench then read no overlap at any level or corner, with a shortest gap of 16.7, 16.4 and 15.6 ps at tt, ss_cold and ff_hot (`signoff sim signoff/soave_stim.toml switch_overlap`).

The bench takes each gate's current from its two devices' channel currents. The currents of the VA and VB pins also carry the gate edges' feedthrough. A twin cell with VA, VB and TOP at one level cancelled that only to 1 to 2% of the on current at tt, the size of the 1% threshold, and the pin method then read about 50 ps of overlap where the channel currents showed about 5 ps.

Into a 200 fF top plate on a held VG, with 100 Ohm references and a 150 ps sel edge, TOP reaches 0.1 mV of VB 9.66 ns after sel rises at ss_cold, where the former cell took 13.30 ns (`sim/run.sh array_switch settle.sp ss_cold`). In power-down with sel low a cell draws 6.7 nA at ff_hot, nearly all of it the off current of MP2 (`sim/run.sh array_switch leak.sp ff_hot`). With sel high in power-down, MN1 lifts x only to about VDD - Vtn, I2 conducts through, and the cell draws 94 nA. The sequencer's reset holds every sel low in power-down, so that state should not arise, but the cell no longer clamps sel itself.

The drawn cell is 14.28 um by 15.15 um (it was 23.23 um by 17.90 um), and the array is 1,088 um wide. After the redraw the extracted weights read a common error of 0.0004 fF, a random error of 0.0305 fF rms and a coupling spread of 0.1120 fF (`make weights-extracted`, after layout/top_coupling.txt was rewritten once). `signoff run signoff/sine_array.toml` passed, with array_harmonics at -98.0, -78.8 and -79.1 dBc at tt, ss_cold and ff_hot.

## Bench clock from a buffered oscillator

A pulse source puts a time-step breakpoint at each of its four corners a clock, and ngspice then grows its step back from a tenth of the edge. A sine source squared by two bench inverters took a whole-generator clock from 282 to 177 Newton iterations at typical (20 stepping clocks from 70 us). That run then showed the reset synchronizer in `clock_bias` clearing both flops at 54.1 us, 42 us after PD release, with PD low and the power-on reset low at each saved point, so the sequencer restarted its wake-up. The same deck with the pulse clock ran to 56 us without it, and `clock_bias` alone with the pulse clock held rstb high to 70 us. The cause was not found in the time, so the benches keep the pulse clock, and the cost stays at 282 iterations a clock (listed in signoff/pending).

## Output dip at wake-up, mended

The wake-up dip of the first generator (OUT down to about 30 mV for 2 us after PD release) came from the parked integrator following VDACQ up from 0 V. The sequencer now holds a new `drive` input of the integrator low for 24 clocks after reset, while the bias and the strings settle, and the integrator keeps OUT undriven in that time. Four attempts led to the present cell (sim/integrator/wake.sp at the three corners, electrode load on OUT):

- Output stage off while drive is low, with X pulled to VDD. OUT dipped 215 mV when drive rose, because the NMOS current (48 I0 less 3 Ip) turns on at full strength before MP conducts.
- Output devices with live gates and open drains. MP's gate charge jumps as it leaves triode, which gave 9 to 12 mV, and drive edges slowed to 1 to 3 us made it worse (up to 159 mV).
- X tied to the joined output node missed by MP's output conductance, up to 12 mV at ff_hot, since its drain then sat at X.
- VG following VDACQ through CF and X settling through CC coupled 80 mV and 30 mV into OUT at PD release.

In the present cell the output devices run at their quiescent current on their own joined drains (DP, DN) while drive is low, the park loop closes from DN through MID to VG, and CF and the Miller capacitors sit on MID and DN, off OUT. When drive rises, switches join all of them to OUT at once, so no node starts saturated. With CF loading DN directly that loop ran into a 12 MHz limit cycle at ss_cold, so CF is shorted through MID instead. The excursion from drive to the end of park read 2.30, 5.47 and 1.30 mV at tt, ss_cold and ff_hot at integrator level. NMOS switches on OUT with their gates at VDD tunnelled 1 to 2.4 nA each into OUT at ff_hot in power-down, so their gates are now low there and PMOS halves alone tie MID and CFB to OUT.

## Drift within a period

The last ff_hot period of the first generator held a ramp of 0.58 mV. The drift bench (benches/drift.sp) put 46.9 pA a period into VG at ff_hot, 69.1 pA of it the input pair's gate current, which is channel tunnelling in the PSP model. That current follows the inversion charge, roughly as I_D L2, not the gate area, so halving the pair's area (32/4 um) only took it to 65.4 pA. A pair of 128/2 um at the same area gave 20.2 pA but left 54.9 deg of park phase margin at ss_cold. With the tail at 9 uA the margin came back to at least 67.5 deg, and with the park switch's VG half at 8 um instead of 15 the sum fell to 1.66 pA, 0.207 mV/ms. That figure rests on the off switches' overlap currents flowing the other way, which is not a designed balance: the input gate alone would give 1.7 mV/ms, and tt and ss_cold read 1.12 and 0.94 mV/ms. Offset sigma over 40 seeds stayed at 0.318 to 0.432 mV and the OTA noise at 7.3 to 9.5 uV.

## Current into OUT in power-down

The power-down output bench read 75.5 nA into OUT at 0.83 V at ff_hot. Nearly all of it leaves through VG into `dc_loop`, whose CT switch PMOS (MCTP) has its well on VDACL. VDACL falls to 0 V in power-down while the park switch ties VG to OUT, so the drain junction at VG is forward biased. A trial with that well on VDD removed the path but raised the drift at ff_hot to 0.98 mV/ms (14.4 pA from the CT switch), so the well stays on VDACL and the row stays open.

## Current into OUT in power-down, mended in part

MCTP's well is now a net of its own. MWELLN (0.5/0.13 um) holds it at VDACL while PD is low, so nothing changes in operation, and MWELLP (0.15/1 um) lifts it to VDD in power-down. The drift bench then read 0.208, 1.118 and 0.939 mV/ms at ff_hot, tt and ss_cold, and sim/dc_loop/period.py read mean shifts of +0.090, -0.086 and -0.120 mV at tt, ss_cold and ff_hot, as before. The power-down output bench with the pulse clock read 1.26 nA at 0.83 V and -0.26 nA at 0.28 V at ff_hot, and 2.11 nA at tt, against 75.5 nA.

In the bench's window from 50 to 60 us the loop's off NMOS switches still charge the CU top plates and CT (1.37 nA), and the integrator gives -0.13 nA, the sum of 1.74 nA of gate current in the PMOS switches that are on in power-down and -2.14 nA from the input pair, whose tail and drains are still settling. An operating point of the same circuit reads 2.47 nA, almost all of it gate current of the integrator's 20 to 40 um switches on OUT. Closing the track, share, CT and rest switches in power-down, with the share switches' wells on the new net, read 3.19 nA in a scratch copy and was dropped. Meeting the row needs a new power-down state of the integrator's output switches, which also sets the wake-up and the drift, so the row stays open.

## Sine record cut short by the longer wake-up

The first clean-clone run after the wake-up change lost the sine figures at tt and ss_cold, whose records held 126 and 127 clocks of stepping where a period needs 128. The deck still stopped at 156 us, sized for a 32-clock park, while the wake-up now spends 24 settling clocks and a 40-clock park. The sine bench runs to 175 us, and the active supply window moved from 55 to 155 us to 60 to 160 us, after the park has ended at every corner.

## Reset synchronizer passed in one step

A bench clock made as the tanh of a sine, a smooth source with 2 ns edges, took a whole-generator clock from 280 to 161 Newton iterations at typical. The typical wake-up bench then restarted its wake-up at 114 us. The saved nodes of `clock_bias` showed the cause, which also explains the buffered oscillator of the note above. After a PD release the two flops of the reset synchronizer must take the release one stage a CLK rising edge. With 10 ns steps ngspice let both stages switch on the first edge, which left the first stage at 0 behind a second stage at 1. That state holds only while the synchronizer's clock stays stopped, and a later large step flipped the second stage back, so rstb fell and the sequencer restarted. `clock_bias` alone with the pulse clock and 10 ns steps showed the same pass on one edge (rstb at 12.111 us for a release at 12.002 us). With 1 ns steps both clocks set the first stage at the first rising edge (12.50 us) and the second at the next (13.28 us), as designed. The circuit was right and the steps were too coarse, so the generator benches of the earlier CI runs left reset up to a clock early.

The step guide now holds ngspice to 1 ns steps for 40 ns at a release and at each of the next four CLK edges, and every generator bench releases PD at 12 us, after the power-on reset has ended, so that the release falls inside the guide. With that guide the smooth clock woke correctly at all three corners (130 clocks), but the ss_cold sine read -66.7 dBc against -78.9 dBc in the CI run, with samples up to 1.5 mV off the fitted sine. Some of OUT's steps there started about 30 ns before their clock edge, inside the sampling window, and the 12 mean samples read alpha from 0.21 to 0.58. A smooth source gives ngspice no breakpoint at the clock edges, so the benches keep the pulse clock. A whole-generator clock then costs 281 iterations at typical (sim/soave_stim/clock_cost.sp, 20 clocks from 80 us), and the target of 110 stays out of reach after three attempts (listed in signoff/pending).

## Runs that stall at node VREF

Four design runs stopped with 'timestep too small' at node VREF: the sine at CODE 15 at ss_cold at 52.5 us, inside the wake-up park, and the three kit-cell runs (`make kitcell-wakeup`, `make kitcell-preset`, `make vdd-ramp-pd-low`) at fixed moments after a release or into the supply ramp. The kit-cell runs stopped at the same instants under gear and trapezoidal steps, with KLU and SPARSE, with 100 Newton iterations a point and with a 1 TOhm shunt, so the stall is not a matter of tolerance. The next section has the cause, which is not at VREF.

## Stalls named at VREF that start elsewhere

VREF is not the cause of these stalls. ngspice names the first node, in the order in which the netlist creates them, that fails its convergence test. Every generator deck creates VDD, the reference source's node and then VREF before any other node, so VREF is the first node that no source sets, and any failed Newton step anywhere in the generator is reported at VREF. The string DAC alone (sim/string_dac/stall.sp, the bench's supply and reference ramps, CODE 15, PD released at 12 us, the DC loop on VDACL) ran 40 us at ss_cold without a stall.

The runs below took the records in build/vref and changed one thing each.

| Run at ss_cold | Change | Stop | Node named |
|---|---|---|---|
| vdd_ramp_pd_low | none | 1.57375 us | VREF |
| vdd_ramp_pd_low | VREF, VA and VB straight from their sources | 1.57375 us | CLK |
| vdd_ramp_pd_low | as above, with CLK and PD straight and the generator placed before the sources | 1.57374 us | pd_stage, the first node of `clock_bias` |
| sine at CODE 15, to 54 us | none | 52.4856 us | none recorded |
| sine at CODE 15, to 54 us | VREF straight from its source | ran to 54 us | |
| sine at CODE 15, to 54 us | the 52 tree PMOS wells on VDD | ran to 54 us | |
| sine at CODE 15, to 54 us | gear steps | ran to 54 us | |
| sine at CODE 15, to 54 us | 101 Ohm in place of the 100 Ohm reference resistor | ran to 54 us | |

With VREF held by its source the supply-ramp run still stopped at the same instant, and the named node moved to the next one in the order. So the stall does not depend on VREF. The CODE 15 sine passed with each of the four changes tried, the 1% change of a resistor that no figure depends on included, so its passing runs with VREF changed show nothing about VREF either.

The saved nodes place the two stalls. The supply-ramp run stops 11 ns after a CLK rising edge, while the delay ramp in `clock_bias` (the node ramp, 0.15/6 um NMOS into a 5 um MIM) falls through 0.64 V toward the threshold of the inverter that raises phi1, which clocks the 567 kit cells. Just after the edge the ramp stood at 1.18 V, 0.1 V above VDD. The CODE 15 sine stops 120 ns after drive rises, while the integrator's output stage slews. There the node NGB, between the PMOS XMGBP1 and XMGBP2, alternates between 1.068 and 1.092 V from one step to the next, above VDD. That is the trapezoidal rule ringing on a node of a few femtofarads, and the same run with gear steps passes. The wells on VREF were therefore left as they are, and the string DAC is unchanged.

The CODE 15 sine with the sequencer of the next section (`signoff sim sim/design.toml sine --corner ss_cold --at code=15`) stopped at 32.17 us, about 100 ns after OUT left 0.55 V as the integrator began to drive, with OUT slewing from 0.55 V toward the CODE 15 park level of 0.63 V through the same values as before. At CODE 7 the park level equals OUT's undriven level, so the step is absent there. The ringing node is in the integrator's output stage, which other work is changing, so that row stays open.

Smaller decks under sim/clock_bias place the kit-cell stall between `clock_bias` and the kit cells, with no analog block present. Each runs the supply ramp with PD low at ss_cold, gear steps at reltol 1e-4 and 10 ns at most.

| Deck | What it holds | Result |
|---|---|---|
| kitcell_edge.sp | clock_bias and the 567 kit cells on VDDL | stops at 0.565 us, VDD near 0.61 V, node named CLK |
| kitcell_edge_vdd.sp | the kit cells on VDD | stops at 0.561 us |
| kitcell_edge_buffered.sp | phi1 and phi2 through sg13g2_buf_16 | stops at 0.564 us |
| kitcell_edge_reset.sp | rstb through sg13g2_buf_16 as well | stops at 0.622 us |
| kitcell_edge_alone.sp | clock_bias alone | runs to 4 us |
| kitcell_edge_cells.sp | the kit cells with ideal phases and reset | no stop up to 2.44 us, where the run was ended to keep within two simulator processes |

The load on the phases and the reset is not the cause, and neither block stops alone. What the two do together in the ramp is not found yet, so the kit-cell rows stay open.

The kit-cell runs were made again with the new sequencer at ss_cold. `vdd_ramp_pd_low` stopped in the supply ramp at 0.576 us at ss_cold and 0.794 us at tt, where it had stopped at 1.574 us with the earlier sequencer, and `kitcell_preset` stopped at 14.07 us, after the same reset as before (rstb 1.64 clocks after the release, index 0, OUT within 0.64 mV of 0.55 V). `kitcell_wakeup`, limited to 14 us of simulated time, passed its former stall at 12.51 us and reached 14 us in 12.0 minutes, 1.17 us a minute, with OUT within 0.59 mV of 0.55 V. The moments move with any change of the netlist, as the table above shows for the sine.

## CUs on the undriven output after a long power-down

The sequencer held trk1 and trk2 high whenever park was high, so both CUs joined OUT through their 250 kOhm resistors during the 24 settle clocks after a reset, while drive was low and OUT undriven. In a long power-down their top plates drift to where leakage takes them, and the benches released PD after 12 us, so no run showed the effect. rtl/sequencer.sv now keeps trk1 and trk2 low while drive is low, and the CUs join OUT on the phi2 edge after drive rises, when the integrator holds OUT at the park level. `make logic` checks that no CU tracks while OUT is undriven, in the sequencer and in the model.

`make wakeup-long` (sim/generator/wakeup_long.sp) starts from the operating point with PD high and the supplies up, which stands for a power-down of unlimited length, and releases PD at 12 us. At the operating point the CU top plates sit at 0.570 V at ss_cold and 0.214 V at ff_hot, against 0.55 V on OUT, and at the release at 0.570 and 0.223 V. The run at ff_hot was also made with the earlier sequencer, from the same deck.

| Corner | Sequencer | settle_clocks | excursion_mv | release_glitch_mv |
|---|---|---|---|---|
| ss_cold | CUs off OUT while undriven | 130 | 4.36 | 20.30 |
| ff_hot | CUs off OUT while undriven | 130 | 1.58 | 29.08 |
| ff_hot | CUs on OUT through the whole park | 130 | 3.15 | 29.08 |

Both excursions are within the 10 mV of wakeup_excursion. With the earlier sequencer the largest excursion came at 14.0 us, in the settle clocks. With the change it comes at 32.1 us, in the park, and the CU plates reach OUT at 35.0 us. The release glitch is the one listed as release_glitch and does not change. The figures come from `signoff sim sim/design.toml wakeup_long --corner ss_cold,ff_hot -j 2` on 24 December, and the earlier sequencer's run from the same deck with that sequencer compiled in its place. Between the operating point and the release the plates at ff_hot moved by 9 mV. The sequencer's outputs take their reset values only when the transient starts, which is the likely reason.

## Wake-up report that found the first release twice

The design run `make wakeup-pulse` ended without figures, with the fundamental's phase at -87 deg. The report searched for the second PD release from the moment of the first, and the edge search kept any crossing whose later sample lay past that moment, so it found the first again and sampled from it. The edge search now keeps only crossings whose interpolated time lies past the moment. Run again on the same record, it read 130 clocks, 2.18 mV of excursion and a mean of 550.42 mV. The sign-off's wakeup bench has one release and reads the same as before.

## Reset release timed against the wrong phi2 edge

The first routed sequencer read a setup slack of -386.87 ns at the slow corner, all of it on the reset's recovery checks at the phi2 registers. The synchronizer in `clock_bias` releases rstb just after CLK rises, a few nanoseconds before phi1 rises, so the SDC gives rstb an input delay against phi1 of nearly a whole period. The timer then paired the release with the phi2 edge half a period after the launching phi1 edge, which comes before the release, where the circuit's next phi2 edge comes half a period after it. A multicycle of 2 for setup from rstb to phi2 moves the recovery check to that edge and leaves the removal check at the earlier one. The flow bench (`make flow`) of 24 December at 00:13 then read 2.508 ns of setup slack at the slow corner, on the reset's recovery at the phi1 registers, 0.099 ns of hold slack at the fast corner and no violations.

## Step length limited by the drift in hold

`make model-sweep` runs the model from N = 1 up at each corner to its 16th period, with the drift that the drift bench reads in hold as the model's drift. The loop removes a quarter of the mean's error once a period, so a leakage current into VG leaves a sawtooth of one period on OUT whose second harmonic grows 6 dB for each doubling of N. The model kept harmonics within -50 dBc up to N = 32 at tt and ss_cold (1.12 and 0.85 mV/ms) and N = 128 at ff_hot (0.23 mV/ms). The same model at N = 1 and tt reads HD2 of -81.0 dBc where the transistor sine reads -92.4 dBc (CI run of 24 December at 01:58), so the leakage in operation is at least 11 dB below the hold-state figure. The drift at tt and ss_cold comes from the input pair's gate current, which the off switches balance only at ff_hot (see "Drift within a period"). The usable range of N stays an open item until a bench measures the drift in operation.

## DC-loop strobes from the phase edges

`dc_loop` made the late copies of trk1, trk2 and share with 0.15/8 um inverters, whose slow ramps cost simulator steps. The sequencer now registers each strobe again on the next phi1 edge as trk1_late, trk2_late and share_late, half a clock after the strobe, and the cell takes each through one minimum inverter with its own power-down clamp. The slow, restoring and late inverters of the three chains are gone, and the cell holds 56 transistors in place of 63, none of them long. The switch sizes are unchanged.

The VDACL side still opens first, at the phi2 edge, and the OUT side follows at phi1, 390.6 ns later. The share now lasts from phi1 to the next phi2, half a clock where it lasted a whole clock before, and CT returns to VG on the phi1 edge half a clock after the share ends. The OUT side and the CT switch therefore move on the phi1 edges where the array steps, which the plan kept free of DC-loop edges.

sim/dc_loop/period.py read these figures, before and after the change.

| Corner | alpha before | alpha after | Charge into VG before | after | Settled mean shift before | after |
|---|---|---|---|---|---|---|
| tt | 0.2403 | 0.2300 | -0.174 fC | -0.098 fC | +0.090 mV | +0.053 mV |
| ss_cold | 0.2380 | 0.2268 | +0.164 fC | +0.958 fC | -0.086 mV | -0.528 mV |

The whole-generator mean bench at tt without mismatch (`signoff sim signoff/soave_stim.toml mean --corner tt --samples 0`) read a mean offset of 0.438 mV and alpha of 0.251 after the change. That reading counted the sample at the end of p = 66 as the first after the dump, which this change had moved behind it, and the same record read at p = 67 gives 0.760 mV and 0.214 (see "Mean read one step early"). No run of the nominal case before the change was made, and the record of the 12 mismatch samples holds offsets of 0.02 to 1.27 mV and alpha of 0.21 to 0.23. The routed sequencer (`make flow`) read 2.570 ns of setup slack and 0.101 ns of hold slack with no violations, with the three late strobes budgeted as phi1 outputs.

The change did not make the simulated clock cheaper. sim/soave_stim/clock_cost.sp at tt took 5,629 Newton iterations over its 20 stepping clocks, 281 a clock, as before. The slow ramps were not what set the pace, and the late strobes add their own edges at phi1.

## Share cut short at ss_cold

The half-clock share does not settle at ss_cold. A probe of the period bench at mean = VG showed the two CU top plates 400 mV apart when the share starts and still 11 mV apart when it ends, with a time constant of about 100 ns through the 1 um share switches. The transfer node then does not reach the plates' average, and the loop puts +0.96 fC a period into VG, which moves its settled mean by -0.53 mV against -0.09 mV before. The same shortfall lowers alpha by about 4% at tt and ss_cold. The share switches keep their size here. A wider share switch would settle the half clock but changes the charge that the switches put into VG, and it was not tried. The share now lasts a whole clock again (see the next section).

## Power-down bench stalled at node VREF

After the strobe change the powerdown_output bench stopped at tt with 'timestep too small' at node VREF at 0.23 us, inside the supply ramp, and gave no figure. Runs of the same deck with a 100 ns maximum step, and with gear steps, both passed and read 2.112 nA, as the bench read before the change. The bench now limits the step to 100 ns and keeps the trapezoidal steps that the sign-off configuration sets.

## Whole-clock share on the phase edges

The share is ordered over two clocks, and every edge of it sits on a phase edge. A further sequencer output, share_done, registers share_late again on the next phi2 edge. dc_loop takes it through a minimum inverter with its own power-down clamp, drives share_on from share_late alone, and makes rest_on from share, share_late and share_done with a three-input NAND. With t0 the phi2 edge where share rises and T the clock, the edges at N = 1 fall as the table shows.

| Edge | Time | Phase | What moves |
|---|---|---|---|
| rest_on rises | t0 | phi2 | CT leaves VG, both bottom plates go to VDACL |
| share_on rises | t0 + T/2 | phi1 | The CU top plates join the transfer node |
| share_on falls | t0 + 3T/2 | phi1 | The top plates leave, after a whole clock of sharing |
| rest_on falls | t0 + 2T | phi2 | CT returns to VG, the bottom plates are released |

share_late overlaps share and share_done by half a clock each, so rest_on has no gap at the phi2 edge where share falls and share_done rises. At N of 2 or more share lasts N clocks and the share and the window grow with it. Only the share switches and the OUT-side track switches move on phi1 edges, where the array steps, and neither touches VG then. The CT switch and the bottom-plate switches move on phi2 edges only. No switch changed size. The three series NMOS of the NAND are 0.75 um, so rest_on falls as fast as it did from the 0.5 um pair, and ct_on moves with the same edge as before. The cell holds 59 transistors.

The dump now comes at the phi2 edge a clock after share falls, in the middle of p = 67 at N = 1 and in the second clock of p = 66 at larger N. rtl/sequencer.sv moves nothing else in that window. trk1 and trk2 rise again only at p = 96, a CODE change and its park come only where the index passes the mean at p = 32 and p = 96, N is taken at the crest, and the clearing of tracked at p = 66 only gates the next share. `make logic` follows every share window edge by edge and fails if tracking, park or CODE move inside it. The model dumps as share_done falls, on the circuit's edge.

sim/dc_loop/period.py read these figures at tt and ss_cold (`python3 sim/dc_loop/period.py --corner tt ss_cold --jobs 1`). The share lasts 781.2 ns, CT is off VG for 1562.5 ns, and CT returns 390.8 ns (tt) and 390.9 ns (ss_cold) after the top plates leave.

| Corner | Figure | Before both changes | Half-clock share | Whole-clock share |
|---|---|---|---|---|
| tt | alpha | 0.2403 | 0.2300 | 0.2405 |
| tt | Charge into VG a period | -0.174 fC | -0.098 fC | -0.079 fC |
| tt | Settled mean shift | +0.090 mV | +0.053 mV | +0.041 mV |
| ss_cold | alpha | 0.2380 | 0.2268 | 0.2382 |
| ss_cold | Charge into VG a period | +0.164 fC | +0.958 fC | +0.232 fC |
| ss_cold | Settled mean shift | -0.086 mV | -0.528 mV | -0.122 mV |

The whole-generator mean bench at tt without mismatch (`signoff sim signoff/soave_stim.toml mean --corner tt --samples 0 --out build/strobes2/mean_tt`) read a mean offset of 0.611 mV and alpha of 0.229, against 0.760 mV and 0.214 for the half-clock share read the same way. At tt the loop bench read 74.3 deg of phase margin, the drift bench 1.1175 mV/ms and the noise bench 68.93 uV, against 74.3 deg, 1.1177 mV/ms and 68.93 uV after the first change. The routed sequencer (`make flow`) read 2.658 ns of setup slack and 0.082 ns of hold slack with no violations, with share_done budgeted as a phi2 output.

## Mean read one step early

The mean bench's reader fits the mean after each dump from the first step sample that follows it. It took the sample at the end of p = 66, a choice made while CT returned as share fell. Once CT returned at the phi1 edge that ends p = 66, that sample came 30 ns before the dump, and one old-mean sample entered each fit. The record of the half-clock share shows OUT still at 341.55 mV at that sample and 344.9 mV after the dump. The reader now starts at p = 67, where CT returns in the middle of the step, 360 ns before the sample. Read at p = 66, the whole-clock record would give 0.482 mV and 0.266.

## Steps that settle nonlinearly at ss_cold

The sine bench reads its harmonics at the end of each clock, but the electrode sees the continuous output. The settle deck (sim/integrator/settle.sp, run with `sim/run.sh integrator settle.sp CORNER` and read with `python3 sim/integrator/settle.py CORNER`) steps the schematic array with its drawn top-plate coupling through one period into the driving integrator. It reads these worst harmonics of 2 to 9, at the clock end and over 64 uniform points a clock.

| Corner | Clock end | Continuous | Whole generator, clock end and continuous |
|---|---|---|---|
| tt | -84.2 dBc | -82.6 dBc | -92.4 and -77.6 dBc |
| ss_cold | -79.9 dBc | -67.1 dBc | -78.6 and -65.2 dBc |
| ff_hot | -76.7 dBc | -76.2 dBc | -75.1 and -76.3 dBc |

The deck gives the generator's gap at ss_cold and ff_hot. At tt its continuous figure is 5 dB better than the generator's, so the generator holds a further contributor at tt that the deck leaves out. Without the coupling the schematic array is short by about 0.5 fF a weight and reads -67.5 dBc of third harmonic at the clock end, so prepare_settle.py adds it back from layout/top_coupling.txt.

The cause is the switch pair that puts CF on OUT (MCON and MCOP, 20 um each). At ss_cold both halves are close to off near the mean, where the NMOS has 0.53 V and the PMOS, with its well on VDD, 0.55 V of gate drive. The pair reads 1.13, 3.14 and 2.49 kOhm at 0.50, 0.55 and 0.60 V (196 Ohm at tt and 76 Ohm at ff_hot at 0.55 V), so the CF current of each step sees a time constant of 9 to 25 ns that follows OUT. The clock-end samples do not see it, since no current flows at the clock end. A scratch deck with the array replaced by one MIM and an ideal staircase, run at ss_cold, put the steps back in line only when this switch was shorted, one candidate at a time.

| Change in the scratch deck at ss_cold | Clock end | Continuous | Spread of the large steps at 18% of a clock |
|---|---|---|---|
| None | -87.4 dBc | -66.9 dBc | 0.53 mV |
| Output switches MPS and MNS shorted | -86.6 dBc | -67.3 dBc | 0.49 mV |
| Miller switches MKON and MKOP shorted | -88.1 dBc | -66.9 dBc | 0.49 mV |
| CF switches MCON and MCOP shorted | -84.8 dBc | -85.8 dBc | 0.11 mV |

Neither stage slews. Over a large up step the input pair's drain current moves from 3.90 to 3.54 uA, and the output stage's NMOS current from 27.9 to 19.5 uA (26.5 to 35.3 uA on a down step) while the minimum selectors stay off. Up and down steps differ because the switch's resistance peaks just above the mean, so steps that end above and below it see different time constants.

Three attempts, each with MCOP's well moved to OUT, which takes away its body effect:

- Both halves 40 um. The scratch deck read a gap of 6.6 dB at ss_cold, short of the 3 dB aimed at.
- Both halves 80 um. The settle deck read -79.7 dBc at the clock end and -79.9 dBc continuous at ss_cold. The loop bench read 74.3, 68.6 and 74.5 deg, and the noise bench 68.9 and 64.1 uV at tt and ss_cold, as before. The power-down output bench then read 2.90 nA at ff_hot against 1.26 nA, and that row already misses its 1 nA. The gate and overlap currents of the wider switches on OUT make the difference (integrator alone in power-down, OUT at 0.83 V: 1.65 nA more, 1.13 nA of it from the width and the rest from the well).
- Both halves 160 um. The scratch deck read a gap of -0.4 dB, with still more switch area on OUT in power-down.

The sheet is unchanged, because each attempt that meets the aim makes the power-down output row worse. A switch that sits at a fixed voltage would settle linearly at any width. One such change puts the isolating switch between CF's top plate and VG, which stays at 0.55 V, and it reaches the wake-up order and the drift. At ff_hot the scratch deck also shows a smaller second mechanism, -81.5 dBc of continuous second harmonic against -87.3 dBc at the clock end, which shorting the CF switch does not change. It is not traced yet.

## Clock cost before and after the eight-device switch

sim/soave_stim/clock_cost.sp counts Newton iterations and CPU seconds over 20 stepping clocks of the whole generator at tt from 80 us. It ran once on the sources before the change (commit 5fb8315) and once after the array switch and the DC loop's strobes had changed (commit df3fa7e), both with Sparse 1.3 on this machine, the first beside five other ngspice runs and the second beside two.

| Sources | Iterations a clock | CPU seconds a clock |
|---|---|---|
| Before, 13-device switch, slow strobes | 281.5 | 2.45 |
| After, 8-device switch, phase-edge strobes | 253.7 | 1.46 |

The seconds fell to 0.60 of their former value, short of the half that was the bar and the quarter aimed at. The device count fell by about a quarter and the iterations by a tenth. A time-point histogram of the former generator had shown about 28 of its 50 time points a clock in the 40 ns after each CLK rising edge, where the non-overlap ramp, the phase edges, the select edge and the integrator's step all fall, and that cluster remains. The whole-generator decks now take KLU, which gave the typical sine to 0.003 dB and 0.01 mV of the Sparse run (sine bench at tt, 24 December).

## Output spike at the park release

In the clock in which the wake-up park opened, OUT rose 20 to 29 mV above the mean and came back within the clock. The wake-up deck with the integrator's nodes saved (sim/generator/wakeup_nodes.sp, `signoff sim sim/design.toml wakeup_nodes --corner tt`) showed the cause at tt. Within 100 ns of RUN rising, NK went to VDD, so the park boost of 2.7 uA through MIK and MKS stopped at once. GN fell 26 mV and X had to rise 29.5 mV, and on the way X overshot by 38 mV and OUT by 22.7 mV. The integrator deck sim/integrator/boost_release.sp (`python3 sim/integrator/run.py boost_release --corners tt`) read 26.8 mV as it stood, and 0.24 mV both with MKS held on and with the boost removed, so the boost's step makes nearly all of the spike.

The boost stays, since it holds the park loop's phase margin. Without it the loop bench read 63.1 and 57.7 deg of park margin at tt and ss_cold in a scratch copy, against 74.3 and 68.5 deg with it. MKS's gate is now KG, which a PB mirror of about 50 nA charges into 0.5 pF once parking ends (MKR, MKU, CK), and MKS is a 0.5/1 um source follower. The boost then fades over some 0.3 V of KG, and the loop moves X through CC instead of OUT taking the step. MKD still clears KG within a gate delay when parking starts. The wake-up bench read these figures, each with `signoff sim signoff/soave_stim.toml wakeup --corner CORNER`. The last column is the report's excursion_steps_mv, the largest distance of OUT from the band between the previous and present ideal step levels in the 8 stepping clocks after park. The wake-up report, run again on the same three records, printed the same figures.

| Corner | Release glitch | Wake-up | Excursion to the end of park | Outside the staircase, 8 clocks after park |
|---|---|---|---|---|
| tt | 1.77 mV (was 24.9) | 130 clocks | 1.16 mV | 1.72 mV (was 24.6) |
| ss_cold | 0.96 mV (was 20.3) | 130 clocks | 2.84 mV | 0.88 mV |
| ff_hot | 2.78 mV (was 29.1) | 130 clocks | 1.10 mV | 2.67 mV |

The loop bench (`python3 sim/integrator/run.py loop`) read 74.3, 68.5 and 74.4 deg at tt, ss_cold and ff_hot, as before.

The CODE park is not mended by this. The CODE step from 7 to 8 (`signoff sim sim/design.toml code_step --corner tt --at code=7 --at code_next=8`) still reads 28.6 mV of park distance at tt. Its peak is not at the release but 50 ns after the CODE park starts, where OUT falls to 532 mV against a new mean of 560.8 mV and is back within 200 ns. That is the same boost arriving as a step, since MKD clears KG at once and OUT is driven during a CODE park. The next section mends it.

## Park boost in a CODE park

In a CODE park drive stays high and OUT stays driven, while MS1 and MS2 close the park loop from OUT to VG. MKD cleared KG within a gate delay, so the 2.7 uA boost reached GN as a step, MN pulled 48 times the step from OUT before the loop could lower X, and OUT fell 28 mV in the first 50 ns. The integrator deck sim/integrator/code_park.sp (`python3 sim/integrator/run.py code_park`) wakes the integrator as boost_release.sp does and then parks it for 8 clocks with drive high, with VDACQ 10 mV higher from the park's start. It read the dip as it stood, 28.0, 23.7 and 32.5 mV below the new level at tt, ss_cold and ff_hot, against the 9.7 mV of the step itself.

KG now falls through MKD and MKI, a 0.15/4 um mirror of IBIAS that sinks about 0.14 uA, so KG leaves VDD at about 0.27 V/us and the boost comes in over the second to fifth clock of the park. OUT dips 1.1 mV on the way at tt, in the third clock. MKP clears KG in power-down, where IBIAS is off, so the wake-up park still starts with its boost. Sinks of 0.28 and 0.07 uA (0.15/2 and 0.15/8 um) gave the same park figure at tt. The shorter one brings the boost in within three clocks with a 1.2 mV dip, and the longer one leaves it half on at the end of an 8-clock park. The middle one was taken.

| Integrator deck, after | tt | ss_cold | ff_hot |
|---|---|---|---|
| Lowest OUT in the park, from the end level | -9.72 mV | -9.68 mV | -9.54 mV |
| Highest OUT in the park, from the end level | +0.60 mV | +4.35 mV | +0.58 mV |
| Step | 9.71 mV | 9.68 mV | 9.50 mV |

At ss_cold the park loop overshoots the step by 4.3 mV in its first 100 ns, before the boost arrives, and stays within the step's own distance. The whole generator read these figures with `signoff sim sim/design.toml code_step --corner C --at code=7 --at code_next=8 --out build/outstage2/code_step_C`.

| code_step, CODE 7 to 8 | tt | ss_cold |
|---|---|---|
| Park distance | 7.62 mV (was 28.6) | 7.94 mV |
| Step of the mean | 10.30 mV | 11.50 mV |
| Mean before, first period after | 550.49, 560.79 mV | 550.29, 561.79 mV |

The park distance now comes 134 ns (tt) and 348 ns (ss_cold) after the park starts, where OUT stands at 553.2 and 553.9 mV. It is the park loop taking up the charge on CF as MS1 and MS2 short it, which the integrator deck does not hold since its CF starts at 0 V. The loop bench read 74.25, 68.52 and 74.41 deg, since its operating point has KG at ground as before.

## Current into OUT in power-down, output switches off

MKOP and MCOP now take their gates from CFONB, the inverse of CFON, and MS2P from PONB, the inverse of PON. In operation these equal JOIN and POB, one inverter later. In power-down they are high, so every switch on OUT is off. MPDM, MPDF and MPDC (0.15/0.13 um PMOS, gates on pdb) hold MID, CFB and CCB at OUT in power-down. A rail would not do there, since the off switch half whose gate sits at that rail would then see no gate drive against it and leak some nanoamperes per micrometre into OUT. The power-down output bench now reads an operating point with PD high, with 1 TOhm shunts as the drift bench has them, since the plates behind open switches take seconds to settle.

| Sources | OUT at 0.28 V, ff_hot | OUT at 0.83 V, ff_hot | Row at tt |
|---|---|---|---|
| Before, same operating point bench | -1.15 nA | 2.25 nA | not run |
| Switches off in power-down | -1.91 nA | 0.15 nA | 0.25 nA |

The row still misses at ff_hot, now at the low level. With their gates at VDD and OUT at 0.28 V, the PMOS halves tunnel through their gate overlaps into OUT and into the nodes that the small devices tie to OUT. MKOP gives 276 pA, MS2P 208 pA and MCOP 138 pA, and MPS, whose gate was already at VDD, 140 pA (operating point, OUT at 0.28 V, ff_hot). Before the change the gates of the first three were low, and their current flowed at 0.83 V through their channels instead. The drift bench read 1.118, 0.939 and 0.208 mV/ms at tt, ss_cold and ff_hot, as before, and the wake-up figures above hold the change.

## Current into OUT in power-down, gates and wells at OUT

sim/integrator/powerdown_split.py takes the folder of a powerdown_output run, puts a 0 V source on every device terminal that meets OUT or a node held at OUT in power-down (MID, CFB, CCB, and tail1 and tail2 of the DC loop), and runs the two operating points again. It prints each device's share and its PSP current parts (channel, gate overlap, junction, GIDL). Each probe node carries its own 1 TOhm shunt, so the sum reads about 17 pA below the bench at 0.28 V. The tables give the bench's sign, the current from the holding source into OUT, so a device that pushes current into OUT counts negative. All figures are at ff_hot. The runs before the change are `signoff sim signoff/soave_stim.toml powerdown_output --corner ff_hot --out build/outstage2/pdo_ff_hot` followed by `python3 sim/integrator/powerdown_split.py build/outstage2/pdo_ff_hot/spec/powerdown_output/ff_hot`.

| Device, before | OUT at 0.28 V | Parts at 0.28 V | OUT at 0.83 V |
|---|---|---|---|
| MKOP | -768 pA | gate overlap -277, junction gate edge -486 | -316 pA |
| MPS | -387 pA | drain overlap -230, drain junction -307, GIDL +134 | -158 pA |
| MCOP | -384 pA | gate overlap -139, junction gate edge -243 | -157 pA |
| MS2P | -208 pA | gate overlap -208 | -57 pA |
| MCJP | -95 pA | gate overlap -34, junction -61 | -38 pA |
| MNS | -52 pA | drain overlap | +72 pA |
| MS1P | +7 pA | | +414 pA (channel) |
| MKON, MS2N, MCON | +23 pA | | +327 pA (gate overlap) |
| Sum of probes | -1896 pA | | +192 pA |

Two causes make nearly all of it. The oxide of every switch on OUT had a gate at a rail, VDD for the PMOS halves and ground for the NMOS halves, and tunnelled through its overlap. MKOP and MCOP had their wells at VDD, so their source and drain junctions stood 1.04 V reverse biased at the low level and leaked along the gate edge. The change attacks both.

- MKOP's well is on CCB and MCOP's on CFB, as MS2P's well has long been on MID. Their junctions then see no voltage in power-down. While the switches run, the well sits at the inner terminal, which is OUT through the switch, so the junction toward OUT carries no forward bias. While drive is low the well follows DN, and OUT would have to rise some 0.5 V above DN to forward it.
- CFON, CFONB, PON and PONB follow OUT in power-down. MGCN2 and MGBN2, once the pull-downs of CFON and PON on pd, are now 0.15/0.13 um NMOS switches from each net to OUT, and MFIZ and MPIZ do the same for CFONB and PONB. The pull-ups on pd (MGCP2, MGBP2, MFIQ, MPIQ) are 0.15/1 um, and every pull-down of the four drivers returns through the footer rail VSSG and two stacked 0.5/0.13 um NMOS (MFT1, MFT2) that open in power-down.

Three attempts failed on the way and are kept out.

| Attempt | OUT at 0.28 V | OUT at 0.83 V | Cause |
|---|---|---|---|
| Gates held at OUT, pull-ups 1/0.13 um, pull-downs to ground | -12.19 nA | -5.93 nA | the off pull-ups leaked 2.7 to 3.1 nA into each held net, and the hold switch passed it to OUT |
| Scratch copy, MPS's gate at OUT as well | +0.14 nA | +14.4 nA | MPS's source DP is held at ground, so at VGS = 0 its 40 um leak from OUT |
| Scratch copy, a stacked PMOS header instead of the long pull-ups | -1.15 nA | +0.05 nA | two short PMOS in series still leak some hundred picoamperes each at ff_hot |

With long pull-ups alone, one 0.15 um NMOS pull-down per net still drew 0.2 to 0.37 nA out of OUT (+0.29 and +1.84 nA in a scratch copy), hence the stacked footer. The pull-ups on pd are the price. Each of them must stay off in power-down, where a PMOS at VGS = 0 leaks about 0.6 nA per micrometre at L = 1 um and ff_hot, so each is 0.15/1 um and its edge is slow. PON now rises slowly at the start of a CODE park, and the CODE step figures above hold that. CFON rises once, when drive rises after the wake-up park, and there the Miller capacitor reaches OUT about 9 ns after MPS and MNS do at ss_cold, against 1 ns before. The output stage then runs briefly without its compensation, and OUT moves more as drive rises. The integrator deck sim/integrator/code_park.sp prints this as drive_high_mv and drive_low_mv. Its records read 6.25 mV at ss_cold and 2.62 mV at tt with the 0.15/1 um MGCP2, against 1.51 and -0.76 mV before the change.

| MGCP2, CFON's pull-up on pd | OUT as drive rises, ss_cold | Power-down, OUT at 0.28 V, ff_hot |
|---|---|---|
| 0.15/1 um, taken | 6.25 mV | -0.68 nA |
| 0.5/1 um | 4.20 mV | -0.97 nA, scratch copy |
| 1/1 um | 2.97 mV | -1.18 nA, scratch copy |
| 0.5/0.13 um, CFON = NOR(driveb, pd) so both pull-ups are off in power-down | 1.63 mV | -1.55 nA, scratch copy |

No pull-up both holds the row and keeps the former edge. The 0.15/1 um device was taken, since the wake-up excursion stays within its limit with it (table below). A MIM capacitor from drive to CFON, which would lift CFON at the edge and leak nothing, was not tried.

The runs after the change are `signoff sim signoff/soave_stim.toml powerdown_output --corner C --out build/outstage2/pdo3_C` and the split on the ff_hot run.

| Device, after | OUT at 0.28 V | OUT at 0.83 V |
|---|---|---|
| MPS | -387 pA | -158 pA |
| MCJP | -96 pA | -38 pA |
| MGBN2, MGCN2 | -111 pA | -97 pA |
| MNS | -52 pA | +72 pA |
| MFIZ, MPIZ | +7 pA | +66 pA |
| MS1P | +6 pA | +414 pA |
| Sum of probes | -663 pA | +384 pA |

| Corner | OUT at 0.28 V | OUT at 0.83 V | Row (at most 1 nA at ff_hot) |
|---|---|---|---|
| tt | -0.016 nA | 0.247 nA | 0.25 nA |
| ss_cold | 0.005 nA | 0.070 nA | 0.07 nA |
| ff_hot | -0.680 nA (was -1.91) | 0.334 nA (was 0.15) | 0.68 nA, met |

MPS is now the largest part at the low level. Its source DP is held at ground so that MP's leakage has a path other than OUT, which keeps its gate and well at VDD. At the high level the largest part is MS1P, the VG side of the park switch, whose gate RUN is low in power-down, so that VG's leakage reaches OUT through MID. The loop bench (`python3 sim/integrator/run.py loop`) read 74.25, 68.52 and 74.41 deg of phase margin at tt, ss_cold and ff_hot after the change.

## Shunt currents read as leakage into VG

The drift bench ties every node to ground through 1 TOhm (`.option rshunt`), without which Newton finds no hold-state operating point at tt and ss_cold, and it took off the shunt of each pin node on VG. ngspice also puts a shunt on the inner nodes of the kit's devices, the gate node inside each PSP device and the inner plate node of each MIM unit behind its 55 mOhm series resistor. Twelve of them ride on VG: the input device's gate node, the 8 CF units, the transfer node behind the closed CT switch and the 2 CT units. At 0.55 V they carry 6.6 pA, which the bench read as leakage. The former figures of 8.94 pA at tt (1.12 mV/ms) and 7.51 pA at ss_cold (0.94 mV/ms) were mostly these shunts.

The bench now takes those 12 shunts off by name. On the former netlists it then reads 2.34 pA at tt, 0.91 pA at ss_cold, -4.95 pA at ff_hot and 14.58 pA at ff, 85 C, 1.08 V (scratch runs of the corrected deck). The same netlists with every shunt at 1e15 Ohm read the same three parts within 0.02 pA at tt and ff_hot, where Newton still converges (at ss_cold it does not). The hold-state drift that `make model-sweep` took as the model's drift holds the same error.

## Drift in hold, cut at its cause

The corrected bench split the leakage into VG of the former design at ff_hot into 13.26 pA of input gate current, -11.60 pA from the park switch and -6.61 pA from the CT switch's pin, which summed to -4.95 pA only because they cancelled. At 1.08 V the switches' share shrinks and the sum rose to 14.58 pA. Each part has its own cause.

- The input device's gate current is channel tunnelling, which follows the inversion charge. In weak inversion that charge goes with I x L and hardly with W, while the overlap currents at source and drain go with W and change sign with the drain voltage. sim/integrator/gate_current.sp reads one device at 4.5 uA with its gate at 0.55 V.
- An off switch with its gate at a rail tunnels through its gate overlaps into the node on its side, about 0.5 pA per um for an NMOS with its gate at 0 V and 2 pA per um for a PMOS with its gate at 1.32 V (ff, 85 C). The PMOS part falls steeply with the supply, which is why the former balance held at 1.32 V only.
- An on switch tunnels through its channel, in proportion to its gate area. The CT switch is on while the index is held, and at 1 um each device put about 5 pA into VG at ff_hot.

| Input device at 4.5 uA, drain at 0.7 V (gate_current.sp) | Channel part at tt | Channel part at ff_hot | Channel part at ss_cold |
|---|---|---|---|
| 128/2 um | 3.25 pA | 11.28 pA | 1.13 pA |
| 32/1 um | 1.00 pA | 3.35 pA | 0.39 pA |
| 128/1 um | 1.06 pA | 3.35 pA | 0.41 pA |
| 64/0.5 um | 0.36 pA | 1.08 pA | 0.16 pA |
| 128/0.5 um | 0.37 pA | 1.07 pA | 0.16 pA |

The park switch's VG half went from 8 um a device to a 2 um NMOS and a 0.5 um PMOS, and both CT switch devices from 1 um to 0.3 um. The share switches keep 1 um, since their whole-clock share settles with about 8 time constants at ss_cold (see "Share cut short at ss_cold").

The input pair first went to 128/0.5 um at the same 9 uA tail, which keeps gm and cuts the channel part ninefold. The drift bench then read 0.072, 0.032 and 0.495 mV/ms at tt, ss_cold and ff_hot. The offset bench (`python3 sim/integrator/run.py offset --corners tt`, 40 mismatch samples) read a sigma of 0.76 mV and a mean of 0.52 mV, against 0.31 and 0.29 mV for the 128/2 um pair. The plan asks at most 0.45 mV, and the offset reaches the output mean one to one, so the 12 samples of row mean_offset would have had little margin to 2 mV. Larger pairs were tried in scratch copies. The drift at ff_hot is the sum of the channel part, the drain overlap (which grows with W) and the CT pin.

| Input pair | Offset sigma, mean (tt, 40 samples) | Drift tt | Drift ff_hot | Drift ff, 85 C, 1.08 V |
|---|---|---|---|---|
| 128/2 um, former | 0.31, 0.29 mV | 0.29 mV/ms | 1.3 mV/ms, estimated from the parts | |
| 128/0.5 um | 0.76, 0.52 mV | 0.072 mV/ms | 0.495 mV/ms | 0.219 mV/ms |
| 128/1 um | 0.48, 0.26 mV | 0.160 mV/ms | 0.110 mV/ms | 0.608 mV/ms |
| 192/1 um, 24 fingers, taken | 0.47, 0.29 mV | 0.174 mV/ms | 0.451 mV/ms | 0.554 mV/ms |
| 256/0.75 um | 0.43, 0.26 mV | 0.105 mV/ms | no operating point | |

With 12 um fingers (192/1 um in 16 fingers, 256 um wide pairs) the drift bench at ff_hot found no operating point: OUT settled near 0.45 V with microamperes circulating between the ammeters on VG. The same pair in 24 fingers of 8 um converges. The offset sigma of 0.47 mV stays slightly above the plan's 0.45 mV, since a shorter channel matches worse than its area predicts. With it the loop bench read 64.3 deg of phase margin at tt, its lowest corner, against 74.3 deg before, and the noise bench read 64.4 to 75.2 uV rms over the three corners, against 64.2 to 77.7 before (`signoff sim signoff/soave_stim.toml loop noise --corner tt,ss_cold,ff_hot`).

| Corner | Input gate | Park switch | CT pin | Sum | Drift |
|---|---|---|---|---|---|
| tt | 1.61 pA | -0.01 pA | -0.21 pA | 1.40 pA | 0.174 mV/ms |
| ss_cold | 0.50 pA | -0.02 pA | 0.00 pA | 0.48 pA | 0.060 mV/ms |
| ff_hot | -0.91 pA | 0.13 pA | -2.83 pA | -3.61 pA | 0.451 mV/ms |

These rows come from `signoff sim signoff/soave_stim.toml drift --corner tt,ss_cold,ff_hot`, and the crossings are in "Design runs" of the design review. Every corner meets the 0.6 mV/ms of row drift, which now judges all three corners. The aim of 0.15 mV/ms is met at ss_cold only. At ff_hot the input gate reads 4.44 pA of channel current against -5.35 pA of drain overlap, since the cascode holds the pair's drain 0.16 V above VG there, and the CT pin carries -2.8 pA that is almost all gate overlap current of the two off share switches' PMOS halves (gate at VDD) on the transfer node. A narrower share switch would halve that part but slows the share, and it was not tried.

## Trapezoidal ringing at the CODE 15 park, damped

The sine at CODE 15 at ss_cold stopped with 'timestep too small' at 52.49 us and, with the sequencer that keeps the CUs off the undriven OUT, at 32.17 us. Both times the integrator's node NGB alternated above VDD from one step to the next while the output stage slewed toward the CODE 15 park level (see "Stalls named at VREF that start elsewhere"). That is the trapezoidal rule ringing on a node of a few femtofarads. The whole-generator decks now set `.options xmu=0.49` in benches/generator.inc, which mixes a little of the backward Euler rule into each trapezoidal step and damps that ringing. ngspice's default of 0.5 is the pure rule.

The damping costs no accuracy that a row sees. The typical sine read 199.86 mV at both settings, -75.40 and -75.16 dBc on the continuous output and -86.18 and -86.15 dBc at the clock ends, without and with it (scratch copies of the design with the 128/0.5 um input pair). The sine at CODE 15 at ss_cold on the present design then ran to its end and read 199.60 mV, -67.0 dBc on the continuous output, -75.4 dBc at the clock ends and a mean of 630.28 mV (`signoff sim sim/design.toml sine --corner ss_cold --at code=15`).

The kit-cell decks take gear steps, where xmu does nothing. Run again on the present design, `vdd_ramp_pd_low` stopped at 0.576 us at ss_cold and 0.794 us at tt as before, and `kitcell_preset` at 14.07 us at ss_cold, now named at a node inside one of the held flops' hold switches.

## Share switch leakage at the crest

sim/generator/share_leakage.sp holds the core at index 32 and CODE 15 with CT on VG, puts CU1's top plate at the crest of 0.83 V and then at VG's level, and reads the difference in the current through the dc_loop's pin on VG. Its first form closed the integrator's loop through 1 GOhm, as the drift bench does. At ff_hot it read 3.41 nA, while the ammeter on the input device's pin read -92 nA against 1 pA of gate current in the device itself, and the figures changed sign between reltol 1e-4 and 1e-5. Those were the solver's residual, not leakage. The bench now holds VG and OUT at VDACQ from sources, so that each pin's ammeter carries only its own cell's current.

| Corner | Current into VG from the crest, pA | On CF, mV/ms |
|---|---|---|
| tt | -0.020 | -0.0025 |
| ss_cold | 0.0006 | 0.0001 |
| ff_hot | -0.31 | -0.038 |
| ff, 85 C, 1.08 V (ff_hot_low) | -49.1 | -6.1 |

The figures come from `make drift-operation` on 24 December. At the low supply the PMOS half of each share switch (1/0.13 um, gate on share_on_b at VDD, well on VDACL) sees its gate only 0.25 V above the plate and its well 0.2 V below it, and its subthreshold channel carries the current. A single device at ff, 85 C, with the drain at 0.83 V, the source at 0.63 V and the gate at 1.08 V read 50 pA, 6.7 pA with its well on VDD, 14 pA with its well on the drain and 8.1 pA at L = 0.3 um. A well on VDD adds junction current into the transfer node in every state, and a longer switch slows the whole-clock share, which settles with about 8 time constants at ss_cold (see "Share cut short at ss_cold"). The switch is unchanged, and the item stands in signoff/pending as share_crest_leakage.

The same target ran the transistor sine at N = 4, a period of 400 us. The report's fitted ramp across the last period read +0.0055 mV at tt and -0.017 mV at ff_hot, 0.014 and -0.043 mV/ms, where the drift bench reads 0.174 and 0.451 mV/ms in hold. The sine read 199.89 and 200.13 mV, -84.7 and -71.8 dBc and means of 550.60 and 551.23 mV.

## Synchronizer flops flagged as unconstrained

With N and CODE declared false paths, the flow's timing step stopped on check_setup, which listed the 18 pins as missing an input delay and their 18 first synchronizer flops as unconstrained endpoints. Both are what the false path means. flow/timing.tcl now takes the fanout of those pins, requires it to be exactly one flop a pin, and accepts only those ports and flops in the check's list. Any other unconstrained input or endpoint still stops the flow, and so would a raw pin feeding logic.

## Dump windows without a time point

After the dump run's largest step grew from 50 to 100 ns, 32 of the 200 mismatch samples failed with 'out of interval' on the 150 ns averages of the second share. The window held no time point of its own in those samples. A source with corners at both ends of every averaged window now puts time points there, and sample 2 reads its second cycle again. The rerun then lost samples 4 and 105 in the operating point, which the run started with source stepping alone to save Newton iterations. It now takes ngspice's own path, gmin stepping first, at about 1,200 iterations against 700.

## Cost of the kit-cell sequencer

The sequencer as kit cells with its loads runs about 1.3 us of simulated time a minute with KLU and 0.9 us with Sparse 1.3, because every phase edge takes some 25 steps across the whole netlist. The wake-up park, where the array walks as it steps at N = 1, starts at clock 40, so averaging there costs about half an hour of CPU. The supply bench therefore averages over 4 clocks of the undriven wake-up, where every flop's clock pin and the clock buffers switch as they do in generation, and the design run supply_walk reads the park window once to compare.
