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
     - ``make dr1`` (park at CODE 8, release at CODE 7, per-period means). Not run yet.
   * - DR2
     - serious
     - A reset synchronizer behind the logic header leaves the flops in arbitrary states when VDDL rises, and a VDD ramp with PD low gives no reset.
     - Reset synchronizer and power-on reset on VDD in ``clock_bias``, and isolation at each receiving cell's logic inputs. The sequencer leaves reset two clocks after PD falls.
     - Icarus testbench ``make logic`` forces the state unknown in power-down and checks that it clears. The kit-cell wake-up with storage preset to 1 is not run yet.
   * - DR3
     - serious
     - Phase margin planned in hold alone. Share raises the feedback factor and park sets it to one with 12 pF more on OUT.
     - Unity loop gain 1.0 to 1.5 MHz over corners, park switches in extra compensation.
     - Bench ``loop`` prints the worst of hold, share and park at every corner (row phase_margin).
   * - DR4
     - serious
     - The first timing estimate put CI near 3 hours.
     - A 20 ns maximum step, benches that start from power-down release and park, and a 12-transistor array cell.
     - The README records the time of the longest bench and of the whole sign-off run.
   * - DR5
     - serious
     - Kit-cell drivers in the array cells leak about 1.1 uA at ff_hot.
     - Drivers drawn in ``array_switch`` with long-channel pull-ups and stacked pull-downs.
     - Bench ``supply`` prints power-down current per block (row supply_powerdown).
   * - DR6
     - serious
     - A CODE step moves VDACQ and VG at once and throws OUT by 2.6 times the step.
     - The sequencer applies a new CODE at p = 32 or 96 under an 8-clock park.
     - ``make logic`` checks the park and its position. The CODE-step deck at tt and ss_cold is not run yet.
   * - DR7
     - serious
     - Sizing by area alone leaves perimeter errors, and straps over VG add coupling, giving HD3 near -49 dBc.
     - Each weight sized with area and perimeter terms on the 5 nm grid and split in two mirrored halves.
     - ``make weights`` lists the schematic array's weight errors against 0.4 fF common and 0.7 fF rms. The extracted listing waits for the layout.
   * - DR8
     - serious
     - The sampling capacitors take OUT's noise over the whole loop bandwidth.
     - OUT sampled through a 250 kOhm rppd, and the noise bench adds and prints the sampled terms.
     - Bench ``noise`` prints each term at every corner (rows noise and noise_low).
   * - DR9
     - moderate
     - An off park switch leaks across CF, which matters at large N.
     - Park as a T-switch with its middle node on VDACQ.
     - Sine bench at the largest stated N at ff_hot. Not run yet.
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
     - The mean bench takes the period means before and after the first correction and extrapolates to the settled mean with alpha.
     - Bench ``mean`` prints the settled mean. A long confirming run is not built yet.
   * - R2-2
     - The first share and dump after wake-up used samples left from before power-down.
     - The sequencer shares only samples that both CUs took since reset or since the last CODE change.
     - ``make logic`` checks that no share comes before tracking. A wake-up with PD pulsed at p = 120 is not run yet.
   * - R2-3
     - No run checked that the kit-cell sequencer wakes behind its header.
     - Not built yet.
     - Listed in signoff/pending.
   * - R2-4
     - N and CODE were taken from the pins only at the next crest or mean crossing after wake-up.
     - The sequencer loads N and CODE on the first clock after reset, before the wake-up park is counted.
     - ``make logic`` wakes at CODE 15 and N = 3 and checks both.
