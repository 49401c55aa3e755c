Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases by hand and found seven faults, R1 to R7. A later reading of the plan and the
specification added case S1. Each fault is fixed in the circuit or the benches, and each is
covered by a bench that runs in CI at every corner unless the table says otherwise. Figures
are from the schematic, in the whole ``signoff run signoff/frameflash.toml`` of CI
(``build/signoff/frameflash/report.json``), unless the table names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A follower with its body at VSS shifts about 0.87 V at ss_cold, so the clock pairs
       starve the latch and XOR tails and swing falls near 235 mV.
     - serious
     - Followers in an isolated p-well with the body on the source; clock followers are
       nfet_01v8_lvt. Unit tails W/L = 20 (6/0.3). Clock pairs 32 um wide.
     - swing bench: every gate type's swing and every tail's VDS - VDSAT; project row
       tail_margin (at least 50 mV), least 64.9 mV (Gray XOR tail, ss_cold). clocks bench:
       rows clock_level and clock_level_cold, 0.91 V at ss_cold. The crossing ss, res low,
       -40 C is not run yet and is on the pending list.
   * - R2
     - pfet_01v8 does not fit a PMOS-input OTA at 0.3 V or a latch-stack copy under the PMOS
       diode at ss_cold.
     - serious
     - OTA compares at 0.15 V (Y at the midpoint of R_u). No stack copy under the diode; the
       replica tail sits under a copy of a clock device, so its drain follows the gate tails'.
       Divider switch at the ground end.
     - stability bench at every corner, phase margin 62.9 deg at ss_cold. startup bench at
       ss_cold: OTA tail VSD - VDSAT 145 mV, replica tail VDS 190 mV. swing bench at
       ss_cold: latch tail VDS 167 mV beside the replica's 190 mV.
   * - R3
     - The start-up never releases at ff_hot because an inverter on VBN stays high.
     - serious
     - The sensor is 1/14 of a unit tail against a weak pfet mirrored from the floor
       reference; the injector is six unit resistors; PD turns the sensor off.
     - startup bench at every corner: release at 27 % of I_u (ff_hot) to 40 % (ss_cold),
       injector 56 uA against an OTA sink of 120 uA at ff_hot, start-up current after
       settling 1.4 uA at ff_hot. The same bench has a one-cycle power-down pulse during
       wake. The run at ff, 125 C, 1.62 V is not done yet (pending, crossings).
   * - R4
     - The bias slews for 66 to 490 ns after release, and READY is a pure count.
     - serious
     - A resistor-set floor in the OTA tail, release at 30 to 60 % of I_u, PD straight from
       the second synchroniser flop, bias settling held to 100 ns.
     - project rows bias_settle (startup bench, every tail gate on VBN) and bias_settle_core
       (wake bench, the converter's own VBN net with the clock running). wake bench at every
       corner with WAKE_COUNT 13 and EN 0.3 ns after a SEQCLK edge. The sequencer bench at
       WAKE_COUNT 0, 1, 13 and 15 is not written yet (pending, seq-bench).
   * - R5
     - L1 and L2 on separate clock lines race at the rising edge, and L2 latches the next
       sample with a near-Nyquist input.
     - moderate
     - L1 and L2 of a slice share CKS; ranks G and B take CKE.
     - sine bench at 500 MS/s with 31 cycles in 64 samples: ENOB 3.96 at tt. clocks bench:
       project row cke_lag (at most 30 ps), 7.6 ps at ss_hot.
   * - R6
     - Preamp mismatch at short L and the latch term at 125 C put the offset near 7.9 mV.
     - moderate
     - Preamp devices 24/0.25 (6 um2), L1 data and cross-coupled devices 15/0.2 (3 um2).
     - offset bench with the real bias and clock buffer, 30 samples at every corner, with
       the preamp gain printed: sigma 5.8 mV and gain 1.9 to 2.2 at ff_hot.
   * - R7
     - The CPU time of CI had no margin.
     - moderate
     - A full-converter run under 5 minutes, one staircase transient an offset sample, faults
       on short benches.
     - the bench times of the whole run of CI, in the table below.
   * - S1
     - The locked swing row bounds each corner alone, so a gate at 325 mV at tt and 265 mV at
       ss_cold passes although it moved 18.5 %.
     - moderate
     - One project row a gate type and corner, and a goal for each gate type and corner that
       holds its swing divided by the same gate's swing at tt to 0.85 to 1.15.
     - swing bench; goals swing_ratio_GATE_CORNER. The widest ratio is the preamplifier's at
       ss_cold, 1.14.

Bench times
-----------

The whole run of CI on 8 cores took 10.4 minutes of wall time and 75 CPU-minutes, with every
bench at once. The times below are the wall time of one run of each bench in that run, from
its deck being written to its log being closed, so they include the wait for a shared core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time a run
   * - ramp
     - 4 corners
     - 195 to 256 s
   * - ramp1g
     - tt
     - 145 s
   * - sine
     - tt
     - 187 s
   * - wake
     - 4 corners
     - 204 to 223 s
   * - offset
     - 30 samples at 4 corners
     - 11 s (median), 17 s at most
   * - clocks
     - 4 corners
     - 51 to 79 s
   * - pd
     - 4 corners
     - 55 to 64 s
   * - swing
     - 4 corners, and 4 more under the planted fault
     - 38 to 51 s
   * - startup
     - 4 corners
     - 37 to 42 s
   * - encoder
     - 4 corners
     - 22 to 29 s
   * - stability
     - 4 corners
     - 1 to 3 s

Every full-converter run is under the 5 minutes of the CPU budget. Offset samples take 11 s in
the median and up to 17 s under load, against 15 s in the budget. The first whole run, with a 10 ps step limit on the ramp
and wake benches, took 338 to 365 s a ramp run; the limit is now 17 ps (see the design notes).
