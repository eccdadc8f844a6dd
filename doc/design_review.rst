Design review
=============

The plan of the generator was reviewed against the specification and its locked limits before design work began, and it was reviewed a second time later. The table keeps each finding: the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A result is given only where that run has been made, and names it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, result
   * - DR1
     - critical
     - Plates that tracked OUT moved to VDACL at share add alpha (mean - VG) each period, so the mean runs away by 1 + alpha a period.
     - At share the plates that tracked OUT go to the CT top plate and the others stay on VDACL. The mean settles to VG, the park level.
     - ``make code-steps`` steps from CODE 8 to CODE 7 at tt: the period after the CODE park read 550.08 mV, so the mean lands on VG and does not run away (design runs below). The mean bench measures alpha with its sign in every sample: 0.213 to 0.230 in the CI run of 23 December at 21:40.
   * - DR2
     - serious
     - A reset synchronizer behind the logic header leaves the flops in arbitrary states when VDDL rises, and a VDD ramp with PD low gives no reset.
     - Reset synchronizer and power-on reset on VDD in ``clock_bias``, and isolation at each receiving cell's logic inputs. The sequencer leaves reset two clocks after PD falls. The power-on reset is an RC delay that holds the sequencer through a fast supply ramp only and releases it partway up a slow one, before VDD is within its range, so PD held high while VDD ramps is the documented way to power up.
     - Icarus testbench ``make logic`` forces the state unknown in power-down and checks that it clears. ``make kitcell-preset`` runs the whole generator with the sequencer as kit cells and holds every flop at a stored 1 until VDDL passes half the supply. At ss_cold the held state reached the outputs while VDDL rose, 63 sel lines and drive included, and the reset cleared them within 9 ns of the release. rstb rose 1.64 clocks after PD fell, with index 0, park closed and drive low, and OUT stayed within 0.67 mV of 0.55 V. The run stops with 'timestep too small' at 13.65 us, before clock 3. ``make vdd-ramp-pd-low`` stops with 'timestep too small' inside its 1 us supply ramp. Both runs stand in signoff/pending.
   * - DR3
     - serious
     - Phase margin planned in hold alone. Share raises the feedback factor and park sets it to one with 12 pF more on OUT.
     - Unity loop gain 1.0 to 1.5 MHz over corners, park switches in extra compensation.
     - Bench ``loop`` prints the worst of hold, share and park at every corner (row phase_margin). The CI run of 23 December at 08:05 read 70.3 deg worst, at ss_cold in park.
   * - DR4
     - serious
     - The first timing estimate put CI near 3 hours.
     - A 12-transistor array cell, and benches that start from park and stop after the shortest record that each figure needs. The sine bench reads the last 128 steps turned to start at the crest, so it ends one period after park. ngspice runs trapezoidal steps of at most 100 ns at reltol 1e-3 with xtrtol 14, and a step guide holds 10 ns steps through the supply ramp and 1 ns steps at the power-down release and the next four clock edges.
     - The first whole-generator sine run at typical took about 40 minutes for 173 clocks, near 14 s a clock and 30 minutes a period. A 4 us run of the whole deck took 4341 iterations for 5 clocks, and ``clock_bias`` alone takes 680 iterations a clock, most of them on the edges of its non-overlap delays. With the faster steps, the CI run of 23 December at 08:05 took 15 to 17 minutes for a sine run, 22 to 24 minutes for a mean sample and 25 to 26 minutes for a wake-up run, and the whole CI run took 73 minutes on 8 cores. The README records these times.
   * - DR5
     - serious
     - Kit-cell drivers in the array cells leak about 1.1 uA at ff_hot.
     - Drivers drawn in ``array_switch``, first with long-channel pull-ups and stacked pull-downs, now two minimum-length inverters whose first pulls down through pd, which rises to VDD in power-down. A cell draws 6.7 nA at ff_hot with sel low (sim/array_switch/leak.sp), over the 3 nA planned and under the former cell's 7.8 nA.
     - Bench ``supply`` prints power-down current per block (row supply_powerdown). The CI run of 23 December at 08:05 read 0.364 uA at ff_hot, averaged over 16 to 20 us after the supply ramp, once the power-on reset has charged (doc/design_notes.md).
   * - DR6
     - serious
     - A CODE step moves VDACQ and VG at once and throws OUT by 2.6 times the step.
     - The sequencer applies a new CODE at p = 32 or 96 under an 8-clock park.
     - ``make logic`` checks the park and its position. ``make code-steps`` runs the steps 7 to 8 and 0 to 15 at tt and ss_cold: the mean stepped by 10.30 and 10.63 mV for one code and by 153.85 and 159.34 mV for fifteen, and OUT stayed within 27.8 mV of the new mean through the park for one code (design runs below).
   * - DR7
     - serious
     - Sizing by area alone leaves perimeter errors, and straps over VG add coupling, giving HD3 near -49 dBc.
     - Each weight sized with area and perimeter terms on the 5 nm grid and split in two mirrored halves. In the drawn array TopMetal1 is only a strap that starts 0.2 um inside each MIM, and each MIM is sized less its extracted top-plate coupling to VG (layout/top_coupling.txt).
     - ``make weights`` lists the schematic array's weight errors at 0.0049 fF common and 0.0269 fF rms. ``make weights-extracted`` on the drawn array lists 0.0050 fF common and 0.0264 fF rms, within 0.4 fF and 0.7 fF, and a top-plate coupling to VG from 0.454 to 0.549 fF, a spread of 0.095 fF. Before the coupling was subtracted and the strap pulled in, the extracted array read 1.55 fF common and a coupling spread of 1.42 fF.
   * - DR8
     - serious
     - The sampling capacitors take OUT's noise over the whole loop bandwidth.
     - OUT sampled through a 250 kOhm rppd, and the noise bench adds and prints the sampled terms.
     - Bench ``noise`` prints each term at every corner (rows noise and noise_low). The CI run of 23 December at 08:05 read 69.8 uV at tt, 64.1 uV at ss_cold and 82.9 uV at ff_hot, with a 1 TOhm rshunt that lets the hold operating point converge at ss_cold.
   * - DR9
     - moderate
     - An off park switch leaks across CF, which matters at large N.
     - Park as a T-switch with its middle node on VDACQ.
     - ``make sine-long`` runs the sine at N = 4 at ff_hot: 200.12 mV and -70.1 dBc, with a ramp of -0.024 mV across its 400 us period (design runs below). Bench ``drift`` holds the operating-point drift at every corner (row drift, see R4-2). ``make model-sweep`` runs the model with each corner's hold-state drift from N = 1 up: harmonics within -50 dBc to N = 128, 512 and 64 and the mean within 2 mV of the DAC level to N = 16, 32 and 8 at tt, ss_cold and ff_hot, the range that the datasheet states, and listed in signoff/pending as usable_n_range.
   * - DR10
     - moderate
     - A quasi-floating-gate class-AB stage keeps its power-down charge for too long.
     - Minimum-current selector, and every floating node reset in power-down and park.
     - Bench ``wakeup`` at every corner (row wakeup). A long power-down before release is not run yet (signoff/pending, long_powerdown).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - R2-1
     - The mean bench ended after one loop correction, which hides most of the error that the loop injects.
     - Fixed. The mean bench takes the mean of the first period and the mean fitted over 32 steps after the first dump, and extrapolates to the settled mean with alpha = 0.25.
     - Bench ``mean`` now prints the mean before the first correction and after the first two, alpha and the settled mean (row mean_offset). ``make mean-long`` runs through five corrections: extrapolated from the last three, the settled mean lies 0.22 mV below the figure from the first two (design runs below).
   * - R2-2
     - The first share and dump after wake-up used samples left from before power-down.
     - Fixed. The sequencer shares only crest and trough samples that both CUs took since reset or since the last CODE change. Both CUs also track OUT at the mean during every park.
     - ``make logic`` checks that no share comes before tracking and that both CUs track during the wake-up park. ``make wakeup-pulse`` wakes the whole generator after PD pulsed near p = 120: 130 clocks, 2.18 mV of excursion and a mean of 550.42 mV (design runs below).
   * - R2-3
     - No run checked that the kit-cell sequencer wakes behind its header and that OUT then follows the sine.
     - ``sim/generator/kitcell_wakeup.sp`` runs the whole generator with the synthesized sequencer behind its header, and the wakeup report reads its record.
     - ``make kitcell-wakeup`` stops with 'timestep too small' at node VREF at 12.51 us at ss_cold under every solver setting tried, and a whole run is estimated at 4 to 9 hours. Stands in signoff/pending.
   * - R2-4
     - N and CODE were taken from the pins only at the next crest or mean crossing after wake-up.
     - Fixed. The sequencer loads N and CODE on the first clock after reset, before the wake-up park is counted.
     - ``make logic`` wakes at CODE 15 and N = 3 and checks both.

Review of the changed clocking and wake-up
------------------------------------------

The clocking and the wake-up order changed together, so both went to one fresh reviewer, who had only the specification and the changed plan and worked concrete cases through them with hand calculation and small decks of single devices and gate chains. The review ran while the blocks were being redesigned, not before, and its findings were taken into the design as below.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 30 24

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run, result
   * - C-1
     - critical
     - A chain of fast inverters long enough for 5 ns of non-overlap at ff_hot (25 stages of 60 fF) costs about 1,300 Newton iterations a clock at tt, since each inverter edge is an event of its own.
     - No inverter chain. Each phase is delayed by one ramp stage restored by one inverter, as the reviewer proposed.
     - ``sim/soave_stim/block_cost.sp``: ``clock_bias`` alone 446 iterations a clock before, 357 after. The whole generator stays above the 110 aimed at (pending clock_cost).
   * - C-2
     - serious
     - With C-1 the longest whole-generator run would take 48 to 55 minutes, and the plan's own figures disagreed on the cost of a clock.
     - Re-budgeted from the measured cost of a clock.
     - ``sim/soave_stim/clock_cost.sp`` at tt. The run times are in the README.
   * - C-3
     - serious
     - The array preset to index 32 at PD release throws up to 1.6 pC into VG (PD entered at the crest), and more from plates that floated, while OUT is undriven: about 15 mV on the electrode load.
     - In power-down every top plate rests on VA (``array_switch``), the sequencer wakes at index 0 and walks the array to index 32 in park, one cell a clock, while the integrator drives OUT. While drive is low the integrator ties VG to VDACQ and leaves OUT undriven.
     - Array alone after 12 us of power-down: 2.1 pC (tt) and 2.8 pC (ff_hot) into VG at release before, 0.000 pC after. Whole generator at tt: OUT within 0.37 mV of 0.55 V from release to drive and within 2.0 mV from drive to 62 us. Row wakeup_excursion at every corner.
   * - C-4
     - serious
     - If stepping starts at p = 32, the first share would average two trough values.
     - None needed in the design. The sequencer shares only samples that both CUs took in the current run, so the first share waits for the crest at p = 0 and the trough at p = 64 after the tracking at p = 96. The changed plan had left that rule out.
     - ``make logic`` checks that no share comes before both CUs tracked.
   * - C-5
     - serious
     - If the bottom plates followed only the track strobes, both would float at share and alpha would fall near zero.
     - None needed in the design. The rest switches put both bottom plates back on VDACL after each sample and hold them there through the share. The changed plan had left them out.
     - ``sim/dc_loop/period.py``: alpha 0.2403, 0.2380 and 0.2415 at tt, ss_cold and ff_hot. The mean bench measures alpha in every sample.
   * - C-6
     - moderate
     - Early and late copies made by equal inverters order one edge only, so one switch makes before it breaks on the other edge.
     - Harmless here by the reviewer's own working, since that charge is proportional to the error and changes alpha by under 1%.
     - ``sim/dc_loop/period.py`` prints the order of every switch edge.
   * - C-7
     - moderate
     - The OTA's start into the park loop has no stated mechanism, and an output-stage imbalance above 6.8 uA or a Miller node moving 0.5 V would break 10 mV.
     - The OTA wakes with VG held on VDACQ and OUT undriven, so its first stage starts balanced.
     - Row wakeup_excursion at every corner.

Cases of the third review
-------------------------

The landed generator's netlists and waveforms were read at the typical and both extreme corners, and the findings became rows of the project's own configuration or runs.

.. list-table::
   :header-rows: 1
   :widths: 6 10 28 30 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run, result
   * - R3-1
     - serious
     - After PD release OUT fell from 0.55 V to about 30 mV for 2 us, because the parked integrator followed VDACQ up from 0 V.
     - The sequencer holds ``drive`` low for 24 clocks, and the integrator keeps OUT undriven with VG on VDACQ until then. The array rests on VA in power-down and walks to index 32 in park.
     - Row wakeup_excursion in bench ``wakeup``, which also prints the park release glitch as release_glitch_mv. In the CI run of 23 December at 21:40 the excursion read 1.95, 4.37 and 1.58 mV at tt, ss_cold and ff_hot, and the wake-up took 130 clocks at each corner. The release glitch read 24.9, 20.3 and 29.1 mV. It is not mended, and the integrator's own share of it is 0.2 to 0.6 mV (sim/integrator/park_release.sp).
   * - R3-2
     - serious
     - No run showed that OUT is high impedance in power-down.
     - The integrator's output switches isolate OUT, and their NMOS gates are low in power-down.
     - Row powerdown_output in bench ``powerdown_output``: 75.5 nA at ff_hot in the CI run of 23 December at 16:29 against 1 nA, through MCTP's forward-biased well junction in ``dc_loop``. That well now moves to VDD in power-down, and the CI run of 23 December at 21:40 read 1.26 nA at ff_hot. The operating point reads 2.47 nA, nearly all of it gate current of the integrator's output switches. Listed in signoff/pending with its three attempts.
   * - R3-3
     - serious
     - The 12 settled means lay 0.57 mV high on average, and the bench assumed alpha = 0.25.
     - The CT switch and the track switches were balanced (doc/design_notes.md). The mean bench pushes 80 fC into VG after park and measures alpha from the next two corrections.
     - sim/dc_loop/period.py: the loop's own shift of the mean fell from +0.281, +0.059 and +0.388 mV to +0.092, -0.085 and -0.120 mV at tt, ss_cold and ff_hot. In the CI run of 23 December at 21:40 the 12 settled means lay from 549.91 to 551.27 mV (average +0.58 mV, sigma 0.44 mV, worst 1.27 mV against the 1 mV aimed at) with alpha measured from 0.213 to 0.230. ``make mean-long`` confirmed the extrapolation within 0.22 mV.
   * - R3-4
     - serious
     - The last ff_hot period held a 0.58 mV ramp, the input pair's gate current integrated on CF.
     - Input pair 128/2 um with a 9 uA tail, park switch's VG half 8 um.
     - Row drift_hot (now row drift) in bench ``drift``: 0.208 mV/ms at ff_hot in the CI run of 23 December at 21:40, from 5.86. The figure leans on opposite leakage of the off switches. ``make drift-check`` ran the ff_hot sine at reltol 1e-5 (200.20 mV, -75.1 dBc, ramp -0.002 mV a period) and at N = 2 (200.16 mV, -71.6 dBc, ramp +0.002 mV), and ``make sine-long`` at N = 4 read a ramp of -0.024 mV. The ramp no longer grows with N and stays far below the 0.55 mV that reltol 1e-3 allows at OUT. At the crossing ff_hot_low the drift bench read 2.65 mV/ms. R4-2 cuts that drift at its cause.
   * - R3-5
     - serious
     - Phase margin was shown with OUT at 0.55 V only, and the class-AB clamp loops were not shown stable.
     - Bench ``loop`` builds hold, share and park at the trough (0.28 V), the mean and the crest (0.83 V), each with 28 uA in the load, and takes the worst. sim/integrator/clamp.sp steps the load by 4 and 20 uA at both extremes.
     - Row phase_margin: 74.3, 68.6 and 74.4 deg at tt, ss_cold and ff_hot in the CI run of 23 December at 21:40. The clamp steps settled to 2% in 0.33 to 3.65 us with at most 0.8 mV of overshoot (``python3 sim/integrator/run.py clamp``).
   * - R3-6
     - moderate
     - Five sheets had no wire, three were written by Python, and ``array_switch`` had no text.
     - The three writers are gone and the sheets are the sources. ``array_switch`` has a title and a reason beside each device. The integrator is redrawn with wires in signal-flow order, with the same netlist.
     - ``make netlists``.

Findings on the plan of the model and the last faults
-----------------------------------------------------

The plan of the next two pieces of work went to one fresh reviewer with the specification alone, together with the third review. These findings concern the CI budget, the model's mismatch run and the planted faults.

.. list-table::
   :header-rows: 1
   :widths: 6 10 28 30 26

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run, result
   * - P-1
     - serious
     - With the extracted array, the model and four faults, CI needs about 60 minutes even with 10-minute runs, since signoff runs the faults last with the cores shared among them.
     - Faults aimed at short rows: one CF unit left out at amplitude_typ (tt alone), a dropped VG via at LVS, the trough hold at the logic bench. The cheap simulated clock was not reached (signoff/pending, clock_cost).
     - Clean-clone CI of 24 December at 01:58: 72 minutes, the faults 13 minutes of it, all caught. Over the 35 minutes aimed at (signoff/pending, ci_time).
   * - P-2
     - serious
     - A 200-seed model run either draws the MIM mismatch twice or costs about 500 core-minutes.
     - Each sample reads its weights from one AC run of the extracted array under the seeded header, and the model draws no mismatch.
     - Bench ``model_mc`` in the CI run of 24 December at 01:58: 200 seeds, 2 to 4 s each, worst -73.3 dBc.
   * - P-3
     - serious
     - Proposed faults that change nothing that a row checks.
     - Faults that change connectivity or a short row's figure.
     - The same CI run: one CF unit left out read 228.4 mV at tt against 196 to 204 mV, and the trough hold one step early gave 2,220 testbench failures.
   * - P-4
     - serious
     - Reworking the clock edges after tuning the DC loop's charge balance undoes the balance and every recorded run.
     - The benches keep the pulse clock of the recorded runs, and the bench clock trials that would have moved the edges were dropped (doc/design_notes.md).
     - Every CI figure of the README comes from the run of 24 December at 01:58, made with the present clocking and DC loop.

Cases of the fourth review
--------------------------

The generator with its drawn array, model and flow was read again, netlists, sequencer and records, and the findings sit just outside what the benches judged. R4-6 and R4-13 were repaired first, since every later run depends on the cost of a simulated clock, R4-1 to R4-5 next and the others after them. R4-11 leaves CF in the integrator until the core is drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 10 28 30 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run, result
   * - R4-1
     - serious
     - OUT spikes 20.3 to 29.1 mV above the mean in the clock in which the wake-up park opens, and the wake-up row stops at the end of park.
     - The saved nodes confirmed the cause that the review gave: the park boost through MKS stopped within 100 ns of RUN rising, and GN and X had to move at once. MKS now follows KG, which a 50 nA mirror charges into 0.5 pF after the park, so the boost fades over some clocks. In a CODE park, where OUT stays driven, KG falls through a 0.14 uA mirror sink (MKI), so the boost also comes in over a ramp. Row wakeup_excursion now judges OUT from the release to the end of park and against the ideal staircase in the 8 stepping clocks after it.
     - Row wakeup_excursion: 2.21, 7.08 and 3.15 mV at tt, ss_cold and ff_hot in the CI run named in the README, with the spike where park opens 2.03, 1.40 and 2.61 mV. sim/integrator/boost_release.sp read 26.8 mV before and 0.24 mV with the boost held on. ``make code-steps``, CODE 7 to 8: park distance 7.07 and 5.58 mV at tt and ss_cold, against 28.6 mV before (design runs below).
   * - R4-2
     - serious
     - Drift in hold of 1.12 mV/ms at tt and 2.65 mV/ms at ff, 85 C, 1.08 V, from the input pair's gate current, and the drift row is judged at ff_hot alone.
     - The drift bench took off the 12 shunts that ngspice puts on inner nodes riding on VG, which it had read as 6.6 pA of leakage. The input pair is 192/1 um in 24 fingers at the same 9 uA tail, which cuts its channel tunnelling current without a balance of switch currents, and the park switch's VG half and the CT switch are narrower. Row drift_hot became row drift, judged at every corner. The whole-generator decks damp the trapezoidal rule slightly (xmu 0.49).
     - Row drift: 0.174, 0.060 and 0.451 mV/ms at tt, ss_cold and ff_hot in the CI run, and 0.102, 0.554, 0.070 and 0.465 mV/ms at the four crossings (``make crossings``). ``make drift-operation``: the transistor sine at N = 4 drifts 0.014 and -0.043 mV/ms at tt and ff_hot, and the share switches at a CODE 15 crest put -49.1 pA into VG at ff_hot_low (listed as share_crest_leakage). ``make model-sweep``: usable N of 16, 32 and 8 at tt, ss_cold and ff_hot (listed as usable_n_range). The aim of 0.15 mV/ms and the plan's offset sigma stand in signoff/pending as drift_aim and offset_sigma.
   * - R4-3
     - serious
     - Output switches on in power-down tunnel 1.26 nA into OUT at 0.83 V.
     - Every switch on OUT is off in power-down, with its gate held at OUT by a 0.15/0.13 um NMOS, and the drivers' pull-ups on pd are 0.15/1 um with a stacked footer, so that no oxide on OUT sees a rail. MKOP's and MCOP's wells sit on their inner nodes. The bench reads a settled operating point with PD high.
     - Row powerdown_output: 0.688 nA at ff_hot in the CI run, and 0.229, 0.856, 0.060 and 0.688 nA at the four crossings (``make crossings``).
   * - R4-4
     - serious
     - Both CUs touch the undriven electrode in the settle clocks.
     - The sequencer keeps trk1 and trk2 low while drive is low, so the CUs join OUT only when the integrator holds it. ``make logic`` checks it.
     - ``make wakeup-long``, a wake-up from the operating point in power-down: 130 clocks at ss_cold and ff_hot, excursion 7.04 and 2.56 mV against 10 mV.
   * - R4-5
     - serious
     - The sine at CODE 15 at ss_cold and the kit-cell runs stop at node VREF.
     - Traced to other nodes. VREF is only the first node that no source sets, which ngspice names for any failed step, so the string DAC is unchanged. The CODE 15 stall was trapezoidal ringing on the integrator's node NGB after drive rose, which the damping of R4-2 removes. The kit-cell stalls need ``clock_bias`` and the kit cells together, and those decks take gear steps.
     - ``signoff sim sim/design.toml sine --corner ss_cold --at code=15``: 199.60 mV, -67.0 dBc, mean 630.28 mV. The kit-cell runs on the present design stop at 14.07 us (wake-up, preset) and at 0.576 and 0.794 us (supply ramp at ss_cold and tt), listed as kitcell_wakeup and dr2_storage_preset.
   * - R4-6
     - serious
     - 832 of the generator's 1,224 PSP devices sat in the 64 array cells, 13 each with four long-channel delay stages, and the DC loop's strobes had 0.15/8 um ramps. A clock cost 281 Newton iterations and CI took 67 to 75 minutes.
     - ``array_switch`` holds two transmission gates and two inverters at L = 0.13 um, and break-before-make comes from the threshold gap on the two shared gate nets. The DC loop's late strobes are registered in the sequencer on the phase edges, with the share over a whole clock. The whole-generator decks take KLU.
     - Row switch_gap in bench ``switch_overlap``: no overlap at any corner, the shortest gap 16.7, 16.4 and 15.6 ps at tt, ss_cold and ff_hot (design runs of 24 December). sim/soave_stim/clock_cost.sp at tt: 254 iterations and 1.46 s of CPU a clock against 281 and 2.45 s before, one run each with Sparse 1.3, 0.60 of the former seconds against the half asked (listed as clock_cost). CI time in the README.
   * - R4-7
     - serious
     - N and CODE are copied from the pins with no synchronizer.
     - Two flops on phi1 synchronize each pin bus, and a third holds the sample before, so a value is accepted only when two successive samples agree. A change that lands bit by bit across an edge leaves one mixed sample, which the next one never matches. The mean-crossing compare and the N update at the crest use the accepted values. The synchronizers fill in the first 4 of the 25 undriven clocks of the wake-up, so the wake-up keeps its timeline. The SDC declares both buses false paths.
     - Bench ``logic``: cases 0111 to 1000 and back and 0x0FFF to 0x1000 with the bits landing on different edges, and N and CODE unknown while running, 0 failures in the CI run. Planted fault raw_pin_capture (the agreement check removed) is caught by logic_bench. ``make code-step-skewed`` at tt: the pins read 7, 15 and 8 at successive phi1 edges and the sequencer applied 7 and then 8 alone, a step of 10.30 mV with OUT within 7.07 mV of the new mean in the park.
   * - R4-8
     - serious
     - The flow judged setup at the slow corner and hold at the fast corner only, skipped clock nets in its routed check, and used the short rule deck.
     - flow/summary.py prints setup and hold slack at both Liberty corners with the 5 % derate and takes the worst of each. The routed check counts all 902 nets, clock nets included, and stops on a missing or unreadable report. The DRC step runs the kit's full KLayout deck and leaves out its 30 density and coverage rules, which a block without fill cannot meet.
     - Bench ``flow`` in the CI run named in the README: setup slack 2.328 and 3.230 ns and hold slack 0.362 and 0.090 ns at the slow and fast corners, 0 violations, with the 18 N and CODE pins untimed into 18 synchronizer flops. tests/test_flow_summary.py holds 16 cases with known answers.
   * - R4-9
     - serious
     - model_mc takes design values for everything but the weights.
     - Each sample runs the dump run of the held core under its own seed and takes its drift, alpha, injection and hold offset from it. The model's DC loop compares the sampled mean with VG in hold, as the transfer capacitor does in the circuit, where VDACL sits under the tracking and the shared plates alike. It compared with the park level before, which differs by the shift of the OTA's offset between park and hold.
     - Bench ``model_mc`` in the CI run: the worst of 200 samples -70.9 dBc against -60, each with its own drift, alpha, injection and hold offset. A sample takes about 10 s against the 5 s asked (listed as model_mc_sample_time).
   * - R4-10
     - moderate
     - The code that makes the model's parameters and the reports of the mean, wake-up and CODE steps have no tests.
     - tests/test_model.py, tests/test_report.py and tests/test_sweep.py feed synthetic records with known answers, values in both orders where a worst is picked, and garbled or missing records, which must fail. The model sweep stops on a garbled record. The model's block decks are plain decks under benches/ with one held-core include that the drift and noise benches share.
     - ``make test``: 198 cases pass.
   * - R4-11
     - moderate
     - The sine array is 0.41 mm2 for 8 pF of MIM, and CF sits in the undrawn integrator.
     - The smaller switch cell narrows the array from 1,518 um to 1,088 um. CF stays in the integrator until the core is drawn.
     - signoff/sine_array.toml: DRC and LVS clean, extracted weights 0.0004 fF common and 0.0305 fF rms, coupling spread 0.112 fF.
   * - R4-12
     - moderate
     - The documents carried figures of two runs, and four of five schematics had no wires.
     - The README keeps what the IP is, its results and its two commands, and the datasheet is the one user guide, with its results table and plots from one CI run. `make typical` draws the waveform and the spectrum. array_switch, clock_bias, dc_loop and string_dac are drawn with wires in signal-flow order, with one note for each group of devices, and netlist byte for byte as before. The block benches under sim/ find the kit through PDK_ROOT and read their corners from signoff/soave_stim.limits.toml and sim/design.toml.
     - The datasheet names the CI run. tests/test_macro_views.py netlists the macro's symbol and testbench.
   * - R4-13
     - serious
     - The sine bench read its harmonics from one sample a clock, where the continuous output read -77.6 and -65.2 dBc at tt and ss_cold against -92.4 and -78.6.
     - Bench ``sine`` resamples OUT at 32 points a clock over the same last period, with a step guide that holds ngspice to a 32nd of a clock there, and hd_max_dbc is the worse of the two figures. The large steps settle nonlinearly because the CF switches MCON and MCOP are nearly off near the mean at ss_cold (1.1 to 3.1 kOhm against OUT).
     - Row harmonics at every corner. Before the switch change the bench read -75.9 and -64.7 dBc continuous against -91.0 and -78.8 dBc at the clock ends (tt, ss_cold). Three attempts at wider CF switches in sim/integrator/settle.sp met the 3 dB aim only at 80 um, where powerdown_output rose to 2.90 nA, so the aim is listed as continuous_settling.
   * - R4-14
     - moderate
     - The active current leaves out the sequencer's own current.
     - The supply bench runs the sequencer's kit-cell netlist alone on its own supply, with ideal phases and the extracted array and the DC loop as its loads, over 8 clocks in which the array walks one cell a clock as it does at N = 1, and adds that current to the analog blocks' current.
     - Row supply_active in the CI run: 62.4 uA at tt, 57.9 uA in the analog blocks and 4.44 uA in the sequencer. ``make supply-walk`` read 4.48 uA in the park window.

Cases of the ramp-mode review
-----------------------------

The ramp-mode plan (doc/ramp_mode.md) went to one fresh reviewer with the specification and the earlier plan only. The reviewer worked the cases with the kit's rppd, cap_cmim and sg13_lv models in ngspice (the quiet string with its full tree, one rppd unit against a segment over the resistor corners with 200 mismatch instances, the park switch against a behavioural OTA) and timed a small real-valued model under Icarus and Verilator. The whole generator, the OTA, the DC loop and the real sequencer were not run. The plan was then fixed as the second column says. None of it is built yet, so each test or run below is the one planned.

.. list-table::
   :header-rows: 1
   :widths: 6 10 28 30 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run, planned
   * - RM-1
     - serious
     - The kit's rppd adds 35 Ohm um / W at each head, so 16 units of 8 x 5.45 um make 1.040 and 1.043 segments at ss_cold and ff_hot. Every fine step is 3.3 to 3.5 % high, the integer taps move by -3.4 to +1.9 mV and every scan rate is 3.3 to 3.9 % high.
     - Every quiet-string segment is drawn from 16 equal units, so the heads are the same everywhere and the integer taps are ratios of unit counts.
     - Bench ``ramp_levels``: every integer tap against 0.48 V + 10 mV x CODE and the fine steps of one interval, at every corner.
   * - RM-2
     - serious
     - The 8-level tree's 510 transmission gates leak 116 nA into the string at ff_hot, 74 nA of it from the PMOS wells, and lift VDACQ by 2.1 to 6.5 mV over CODE. The steps at the carries reach 0.762 mV.
     - A two-level one-hot select with 4 um switches, each tap to its group's bus and each bus to VDACQ, so that 257 small switches touch the string and two sit in series.
     - Bench ``ramp_levels`` at ff_hot, and the sine's mean row.
   * - RM-3
     - serious
     - VDACQ settles with a time constant of 2.8 us at ss_cold, so after an 8-clock park up to 194 uV remain across the carry 127 to 128 and reach OUT times 2.6. The steps into and out of 128 read 0.24 and 1.05 mV.
     - The step park is 24 clocks, which leaves 2 to 4 uV, and the shortest step interval is 32 clocks.
     - Bench ``ramp_levels`` reads OUT after each park across a carry at ss_cold.
   * - RM-4
     - serious
     - Entry at p = 32 dumps the crest sample that CU1 took at p = 0 against a DC sample, and OUT moves by alpha x 100 mV, about 25 mV.
     - Ramp mode is entered at p = 96 only, and the sample pair in progress at entry is discarded.
     - Bench ``ramp``, entry excursion at every corner, and the sequencer's testbench.
   * - RM-5
     - serious
     - At exit the first trough is paired with a DC sample, and the sine's mean moves by 25 mV for three periods.
     - The first pair after the sine restarts is discarded, as at wake-up.
     - The sequencer's testbench and the model's exit case.
   * - RM-6
     - moderate
     - A CODE change accepted while entry waits for its crossing, or a clock ahead of RAMP, is applied as a CODE park and OUT jumps by up to 150 mV.
     - RAMP and CODE pass one synchronizer with one agreement check, and once RAMP is accepted CODE only moves the ramp's target.
     - The sequencer's testbench, RAMP and CODE changing on the same and on adjacent edges.
   * - RM-7
     - moderate
     - A wake-up with RAMP high starts the sine before ramp mode begins.
     - With RAMP accepted at the end of the wake-up park, ramp mode starts there with the array at index 32.
     - The sequencer's testbench.
   * - RM-8
     - moderate
     - With a step every 64 N clocks, N = 12 and 13 give 1.042 and 0.962 V/s, so 1 V/s cannot be set within 2 %.
     - In ramp mode N is read as a step interval of M x 2^E clocks, M = N[9:0] and E = N[13:10], so every rate is set within 1/M, under 2 % for M of 50 or more. 1 V/s is M = 800, E = 0, and 1 mV/s is M = 781, E = 10.
     - Bench ``ramp`` at M = 32 on transistors, and the datasheet's rate formula against the model.
   * - RM-9
     - moderate
     - The 8-level tree adds 480 transistors and 0.74 to 2.8 s of CPU a clock, and a whole-generator ramp bench takes 16 minutes a corner.
     - The two-level select adds about 520 small transistors. The transistor ramp bench runs 32-clock steps and stops after 4 of them.
     - CPU time of ``ramp`` in the CI record.
   * - RM-10
     - minor
     - The plan left VDACL undefined in ramp mode.
     - VDACL takes the code part of the level at each step park, whose loop pair is discarded.
     - The sequencer's testbench.
   * - RM-11
     - minor
     - With an offset sigma of 0.47 mV, the 1 mV end level holds for about 97 % of untrimmed parts.
     - The end-level aim is judged on the nominal circuit. Under mismatch the mean row of 2 mV judges the level.
     - Bench ``ramp_levels`` and row mean_offset.
   * - RM-12
     - minor
     - The plan's drift figures disagreed with each other.
     - The hold budget takes 0.451 mV/ms at ff_hot and 0.554 mV/ms at ff_hot_low, from the drift bench.
     - Row drift and the model over 10 s at every corner.

Design runs
-----------

These runs are outside CI. Each is a make target that writes build/design/NAME with its log, with the sequencer in Icarus and the drawn array extracted. The rows marked "present design" ran on 24 December, and sine-codes and model-sweep again on 25 December with the same figures, on the circuit of the CI run named in the README. The others ran on 23 December between 20:40 and 22:05 from the sources of commit dbf4748, before the array switch, the output stage and the input pair changed, and were not run again. The crossings are the corners of sim/design.toml: ss_hot (ss, 85 C, 1.08 V, passives wcs), ff_hot_low (ff, 85 C, 1.08 V, bcs), ss_cold_bcs (ss, -20 C, 1.08 V, bcs) and ff_hot_wcs (ff, 85 C, 1.32 V, wcs).

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Target
     - Corners
     - Result
   * - ``make crossings``
     - the four crossings
     - Present design. Bias start-up 0.248, 0.177, 0.230 and 0.182 us. Phase margin 64.3, 58.0, 60.0 and 75.8 deg. Noise 77.1, 76.5, 63.9 and 75.4 uV. Drift 0.102, 0.554, 0.070 and 0.465 mV/ms and power-down output current 0.229, 0.856, 0.060 and 0.688 nA, each within what its row asks.
   * - ``make sine-codes``
     - ss_cold, ff_hot
     - Present design, run corner by corner with ``signoff sim sim/design.toml sine``. CODE 0: 199.59 and 200.19 mV, -67.3 and -73.5 dBc (continuous, -77.6 and -73.5 at the clock ends), mean 480.34 and 481.34 mV. CODE 15: 199.60 and 200.20 mV, -67.0 and -74.9 dBc (-75.4 and -76.1 at the clock ends), mean 630.28 and 631.35 mV. CODE 15 at ss_cold now runs to its end. CODE 7 is the CI sine.
   * - ``make sine-precise``
     - tt
     - reltol 1e-4: 199.89 mV and -91.8 dBc, against 199.89 mV and -92.2 dBc at the CI setting in the CI run of 23 December at 21:40.
   * - ``make code-steps``
     - tt, ss_cold
     - CODE 7 to 8, present design: the mean stepped by 10.30 and 11.50 mV (550.64 to 560.95 and 550.39 to 561.89 mV), and OUT stayed within 7.07 and 5.58 mV of the new mean through the CODE park, against 27.8 and 22.3 mV on 23 December. The other two lines of the target were not run again. CODE 0 to 15 on 23 December: 153.85 and 159.34 mV, and the first period after the park lay 4.3 and 9.6 mV above the new level with -59.7 and -52.1 dBc while the DC loop removed the release glitch's charge (fitted on the record after the run). CODE 8 to 7 at tt (DR1) on 23 December: the period after the park read 550.08 mV.
   * - ``make code-step-skewed``
     - tt
     - Present design with the pin synchronizers, 25 December. CODE 7 to 8 with CODE3 landing 500 ns before the other bits, across the phi1 edge of clock 180: the pins read 7, 15 and 8 at successive edges, the sequencer applied 7 and then 8 alone, the mean stepped by 10.30 mV and OUT stayed within 7.07 mV of the new mean through the CODE park.
   * - ``make supply-walk``
     - tt
     - Present design, 25 December. The sequencer's kit cells drew 4.48 uA over 8 clocks of the wake-up park, where the array walks one cell a clock, against 4.44 uA over the 4 undriven clocks that the supply bench averages (29 minutes on one thread).
   * - ``make sine-long``
     - ff_hot
     - N = 4 (DR9, the longest step that a run affords, 24 minutes): 200.12 mV, -70.1 dBc, ramp -0.024 mV across the period.
   * - ``make drift-check``
     - ff_hot
     - reltol 1e-5: 200.20 mV, -75.1 dBc, ramp -0.002 mV. N = 2: 200.16 mV, -71.6 dBc, ramp +0.002 mV.
   * - ``make drift-operation``
     - tt, ff_hot, and ss_cold and ff_hot_low for the share switches
     - Present design. The sine at N = 4: 199.89 and 200.13 mV, -84.7 and -71.8 dBc, mean 550.60 and 551.23 mV, ramp +0.0055 and -0.017 mV across the 400 us period (0.014 and -0.043 mV/ms). The share switches with CU1 at the CODE 15 crest put -0.020, 0.0006, -0.31 and -49.1 pA into VG at tt, ss_cold, ff_hot and ff_hot_low, the last listed as share_crest_leakage.
   * - ``make wakeup-long``
     - ss_cold, ff_hot
     - Present design, from the operating point in power-down: 130 clocks at both, excursion 7.04 and 2.56 mV, release glitch 1.41 and 2.60 mV.
   * - ``make model-sweep``
     - tt, ss_cold, ff_hot
     - Present design with the model's DC loop comparing against VG in hold, 25 December. Model drift 0.173, 0.055 and -0.500 mV/ms, alpha 0.234, 0.132 and 0.238. Harmonics within -50 dBc up to N = 128, 512 and 64 and the mean within 2 mV of the DAC level up to N = 16, 32 and 8, as before. At N = 4 and tt the model reads -85.1 dBc and a mean 0.53 mV above the DAC level.
   * - ``make mean-long``
     - tt
     - Five corrections after 80 fC: dump means 542.73, 544.50, 545.85, 546.89 and 547.68 mV. The first two give alpha 0.229 and a settled mean of 550.48 mV, the last three alpha 0.235 and 550.26 mV, 0.22 mV apart. The second pair comes from the report run again on the same record after a change to the report.
   * - ``make wakeup-pulse``
     - tt
     - PD pulsed for 10 us from 126 us, near p = 120 while both CUs held samples: the second wake-up settled in 130 clocks with 2.18 mV of excursion, a release glitch of 24.9 mV, 199.89 mV and a mean of 550.42 mV, as the first. The report first found the first release twice and failed. It was mended and run again on the same record.
   * - ``make kitcell-wakeup``, ``make kitcell-preset``, ``make vdd-ramp-pd-low``
     - ss_cold, tt
     - Present design, the wake-up and the preset at ss_cold only. Each stopped with 'timestep too small' before its figures: the wake-up at 14.07 us named at VREF, the preset at 14.07 us inside a held flop's hold switch, and the supply ramp at 0.576 and 0.794 us at ss_cold and tt. All stand in signoff/pending.
