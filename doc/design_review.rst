Design review
=============

Before design work the plan was tested against concrete cases worked by reading and arithmetic, without simulation. A second reading of the plan and the specification added the last two cases. Each row gives the failing case, its severity, the fix taken into the plan or the design, and the test or run that covers it. "Not built yet" means the part that would carry the test does not exist, and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 4-bit bank steps 57 to 63 MHz, more than the 44 MHz that the control range reaches, so a third of cold starts at ss end outside 0.45 to 1.25 V.
     - blocks
     - 5-bit bank of about 28 MHz steps, a sixth search window that keeps the nearer of two neighbouring bands, and the row band_reach.
     - The oscillator bench and the row band_reach are not built yet. The lock bench searches the band on the assembled netlist at every corner it runs.
   * - 2
     - Kvco from a chord over 1024 cycles, with 20 uA pump steps, leaves loop gain 0.58 of nominal and 1.7 MHz of bandwidth where the local slope is low.
     - risks
     - 4096-cycle counts on the lock point's side, a 4-bit pump code in 10 uA steps, and a model that uses each band's local slope.
     - Not built yet (model, control logic, rows bandwidth and peaking).
   * - 3
     - At +30 % loop gain with 1 ns of loop delay and 1.5 pF on vctrl the bandwidth reaches 4.18 MHz.
     - margin
     - Loop-gain window of -25 % to +22 %, and C2 counted with both varactors.
     - Not built yet (row bandwidth in the model).
   * - 4
     - A 256-cycle count window declares lock 3.4 MHz off and needs 31 MHz of error to lose it.
     - blocks
     - Lock judged by accumulated cycle slips, declared within +-1 over 16 windows and lost outside +-2.
     - Not built yet (control logic and its bench).
   * - 5
     - A band 10 to 31 MHz short, or a dead pump, hangs the controller in acquisition.
     - blocks
     - Acquisition time-out of 32 windows, one try of the neighbouring band, then cal_fail; cal_fail after three recalibrations in a row.
     - Not built yet (control logic and its bench).
   * - 6
     - When the reference stops, locked and ready stay high while vctrl runs to its end.
     - risks
     - A watchdog in the feedback-clock domain clears locked and ready after 32 feedback cycles without the control clock.
     - Not built yet (control logic and its bench).
   * - 7
     - Trap at a 5 ps step runs the tank 0.13 % slow, so a preset from another bench leaves 60 ps of error after 1.2 us at ss.
     - risks
     - The preset comes from open-loop runs of the same assembled netlist with the same integration settings, within 2 MHz, and the closed loop runs 1.5 us.
     - Lock bench (rows lock_typical and lock_corners). The model's side (row model_agreement) is not built yet.
   * - 8
     - A sensor that compares out with outb cannot see a rise and fall imbalance that both share.
     - risks
     - Each output's average is compared with a matched mid-supply divider by a comparator with under 2 mV of offset.
     - dsense is built this way. The corrector bench and rows duty_i and duty_q are not built yet.
   * - 9
     - The controller's own search timing costs 5.4 us of transient per mismatch sample, past the CI time.
     - blocks
     - Each trial code is decided in one short run started from that code's steady state; the timed search is a make target.
     - Not built yet (corrector bench).
   * - 10
     - The lock bench and the phase-noise kicks need more CPU than the first budget gave.
     - margin
     - CPU budgets restated, and one kicked transient per node against an unkicked run on the same grid.
     - The CPU time of the closed-loop run is recorded in the README's results.
   * - 11
     - The duty cycle of IB and QB is neither sensed, trimmed nor measured. A shared rise and fall imbalance trimmed out of one output moves the complementary output the other way (out at 50.0 %, outb at 51.6 %), outside 49 to 51 %.
     - risks
     - The corrector's two outputs have balanced final stages of their own, and the duty rows must report whichever of out and outb lies further from 50 %. Where that misses, each output gets its own sensor and trim code.
     - Still open: the corrector bench and the duty rows are not built yet, and the case stands in signoff/pending.
   * - 12
     - A band chosen at -40 C and 1.71 V cannot hold lock at 125 C and 1.89 V: the tank's common mode and the coil's loss cost about 35 MHz, more than the 31 MHz left in the weakest band.
     - risks
     - The varactor is widened so that every band reaches at least 55 MHz from the mid force voltage at tt, and a case keeps the band and pump code of one temperature and supply extreme and locks at the other.
     - Still open: the case needs the oscillator bench and the model, and stands in signoff/pending.
