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
     - The run that parks at CODE 8, releases at CODE 7 and prints each period's mean is not built yet. It stands in signoff/pending.
   * - DR2
     - serious
     - A reset synchronizer behind the logic header leaves the flops in arbitrary states when VDDL rises, and a VDD ramp with PD low gives no reset.
     - Reset synchronizer and power-on reset on VDD in ``clock_bias``, and isolation at each receiving cell's logic inputs. The sequencer leaves reset two clocks after PD falls.
     - Icarus testbench ``make logic`` forces the state unknown in power-down and checks that it clears. The generator benches start from a 1 us supply ramp with PD high. The kit-cell wake-up with storage preset to 1 and the ramp with PD low are not built yet and stand in signoff/pending.
   * - DR3
     - serious
     - Phase margin planned in hold alone. Share raises the feedback factor and park sets it to one with 12 pF more on OUT.
     - Unity loop gain 1.0 to 1.5 MHz over corners, park switches in extra compensation.
     - Bench ``loop`` prints the worst of hold, share and park at every corner (row phase_margin). The CI run of 23 December at 08:05 read 70.3 deg worst, at ss_cold in park.
   * - DR4
     - serious
     - The first timing estimate put CI near 3 hours.
     - A 12-transistor array cell, and benches that start from park and stop after the shortest record that each figure needs. The sine bench reads the last 128 steps turned to start at the crest, so it ends one period after park. ngspice runs trapezoidal steps of at most 100 ns at reltol 1e-3 with xtrtol 14, and a step guide holds 10 ns steps through the supply ramp and the power-down release.
     - The first whole-generator sine run at typical took about 40 minutes for 173 clocks, near 14 s a clock and 30 minutes a period. A 4 us run of the whole deck took 4341 iterations for 5 clocks, and ``clock_bias`` alone takes 680 iterations a clock, most of them on the edges of its non-overlap delays. With the faster steps, the CI run of 23 December at 08:05 took 15 to 17 minutes for a sine run, 22 to 24 minutes for a mean sample and 25 to 26 minutes for a wake-up run, and the whole CI run took 73 minutes on 8 cores. The README records these times.
   * - DR5
     - serious
     - Kit-cell drivers in the array cells leak about 1.1 uA at ff_hot.
     - Drivers drawn in ``array_switch`` with long-channel pull-ups and stacked pull-downs.
     - Bench ``supply`` prints power-down current per block (row supply_powerdown). The CI run of 23 December at 08:05 read 0.364 uA at ff_hot, averaged over 16 to 20 us after the supply ramp, once the power-on reset has charged (doc/design_notes.md).
   * - DR6
     - serious
     - A CODE step moves VDACQ and VG at once and throws OUT by 2.6 times the step.
     - The sequencer applies a new CODE at p = 32 or 96 under an 8-clock park.
     - ``make logic`` checks the park and its position. The CODE-step runs at tt and ss_cold are not built yet and stand in signoff/pending.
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
     - The sine run at the largest N at ff_hot is not built yet and stands in signoff/pending.
   * - DR10
     - moderate
     - A quasi-floating-gate class-AB stage keeps its power-down charge for too long.
     - Minimum-current selector, and every floating node reset in power-down and park.
     - Bench ``wakeup`` at every corner (row wakeup). A long power-down before release is not run yet.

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
     - Bench ``mean`` prints both means and the settled one (row mean_offset). The long confirming run is not built yet and stands in signoff/pending.
   * - R2-2
     - The first share and dump after wake-up used samples left from before power-down.
     - Fixed. The sequencer shares only crest and trough samples that both CUs took since reset or since the last CODE change. Both CUs also track OUT at the mean during every park.
     - ``make logic`` checks that no share comes before tracking and that both CUs track during the wake-up park. A whole-generator wake-up with PD pulsed at p = 120 is not built yet and stands in signoff/pending.
   * - R2-3
     - No run checked that the kit-cell sequencer wakes behind its header and that OUT then follows the sine.
     - Not built yet.
     - Stands in signoff/pending.
   * - R2-4
     - N and CODE were taken from the pins only at the next crest or mean crossing after wake-up.
     - Fixed. The sequencer loads N and CODE on the first clock after reset, before the wake-up park is counted.
     - ``make logic`` wakes at CODE 15 and N = 3 and checks both.
