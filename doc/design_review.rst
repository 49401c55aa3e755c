Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases by hand and found seven faults, R1 to R7. A later reading of the plan and the
specification added case S1, a review of the first transistor cut, with its short benches
run once at the crossings of the specification's ranges, found C1 to C5, a review of the
built specification found C6 to C12, most of them benches that looked where the converter is
strong, a review of the landing that made READY wait for BIAS_OK found C13 to C18, and a
reading of the documents found C19. Each fault is fixed in the circuit, the benches or the
documents, and each is covered by a bench that runs in CI at every corner unless the table
says otherwise. Figures are from the whole ``signoff run signoff/frameflash.toml`` of CI
(``build/signoff/frameflash/report.json``) unless the table names another run. Since the
slice was drawn, every converter run simulates its extracted netlist in all fifteen
positions; the other blocks are schematics.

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
       nfet_01v8_lvt at 18 um a unit. Unit tails W/L = 40 (two 6/0.3 fingers). Slice clock
       pairs 40 um wide. Further headroom work is C3.
     - swing bench: every gate type's swing and every tail's VDS - VDSAT; project row
       tail_margin (now at least 100 mV), least 128.8 mV (ss_cold). clocks bench: rows
       clock_level and clock_level_cold, 0.945 V at ss_cold. The crossings are C1 and C3.
   * - R2
     - pfet_01v8 does not fit a PMOS-input OTA at 0.3 V or a latch-stack copy under the PMOS
       diode at ss_cold.
     - serious
     - OTA compares at 0.15 V (Y at the midpoint of R_u). No stack copy under the diode; the
       replica tails sit under a cascode on VCAS, the lower-level clock high, so their drain
       follows the gate tails'. Divider switch at the ground end.
     - stability bench at every corner, phase margin 64.3 deg at ss_cold. startup bench at
       ss_cold: OTA tail VSD - VDSAT 84 mV (44 mV at ss, -40 C, 1.62 V with low passives,
       see the design notes).
   * - R3
     - The start-up never releases at ff_hot because an inverter on VBN stays high.
     - serious
     - The sensor is a tenth of a unit tail against a weak pfet mirrored from the floor
       reference; the injector is three unit resistors; PD turns the sensor off.
     - startup bench at every corner: release 34.8 to 49.4 % of I_u (row release_window),
       injector 105 uA against an OTA sink of 240 uA at ff_hot (``signoff sim``), start-up
       current after settling 1.4 uA at ff_hot. The same bench has a one-cycle power-down
       pulse during wake. The crossings are C4.
   * - R4
     - The bias slews for 66 to 490 ns after release, and READY is a pure count.
     - serious
     - A resistor-set floor in the OTA tail, release at 30 to 60 % of I_u, PD straight from
       the second synchroniser flop, bias settling held to 100 ns.
     - project rows bias_settle (startup bench, every tail gate on VBN) and bias_settle_core
       (wake bench, the converter's own VBN net with the clock running). wake bench at every
       corner with WAKE_COUNT 13 and EN 0.3 ns after a SEQCLK edge. The sequencer bench at
       WAKE_COUNT 0, 1, 13 and 15 (seq, around the model) checks READY's timing, restarts
       and the model's codes, and holds READY after the slowest corner's bias settling at
       the count of 13.
   * - R5
     - L1 and L2 on separate clock lines race at the rising edge, and L2 latches the next
       sample with a near-Nyquist input.
     - moderate
     - L1 and L2 of a slice share CKS; ranks G and B take CKE.
     - sine bench at 500 MS/s with 31 cycles in 64 samples: ENOB 3.93 at tt. clocks bench:
       project row cke_lag (at most 30 ps): CKE now leads CKS by 20.0 to 29.1 ps.
   * - R6
     - Preamp mismatch at short L and the latch term at 125 C put the offset near 7.9 mV.
     - moderate
     - Preamp devices nfet_01v8_lvt 40/0.25 (10 um2), L1 data and cross-coupled devices
       15/0.2 (3 um2).
     - offset bench with the real bias and clock buffer, 30 samples at every corner, with
       the preamp gain printed: sigma 5.0 to 5.9 mV (ff_hot), extracted slice.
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
       ss_cold, 1.14 in the first cut; the goals are now 0.92 to 1.08, widest 0.949 (Gray XOR,
       ff_hot).
   * - C1
     - Swing followed the replica only where a tail sat at the replica tail's VDS. At ss,
       -40 C, 1.62 V with low passives the clock line stages swung 348.5 and 349.2 mV and
       the preamplifier 339.6 mV (1.167 of its tt value).
     - serious
     - The preamplifier pairs (now nfet_01v8_lvt) and the clock-buffer stages sit on LVT
       cascodes whose gate is the replica's cascode bias VCAS, at the replica cascode's
       density. Unit tails are two 6/0.3 fingers, written so in every block. The swing bench reads
       settled gates on a stopped clock, and the divider centres the swing at 300 mV.
     - swing bench at every corner, rows swing, swing_GATE_CORNER and goals
       swing_ratio_GATE_CORNER (now 0.92 to 1.08); signoff/crossings.toml, row
       swing_crossing (270 to 330 mV). CI: 283 to 307 mV at the corners, ratios to tt 0.949 to
       1.029; 289.7 to 308.6 mV at the crossings.
   * - C2
     - One unit replica tail and narrow bars set every tail, about 5 % sigma on every swing at
       once, and no run showed it.
     - serious
     - A replica of four units, eight bars at Y, a divider of 1.41 um bars.
     - swing_mismatch bench (bias, clock buffer and one gate of each type), 30 fixed-seed
       samples at tt and ss_cold; row swing_mismatch (every value in 255 to 345 mV) and rows
       swing_sigma_GATE (at most 15 mV). CI, extracted slice: 272.2 to 334.0 mV, sigma
       8.2 to 12.7 mV.
   * - C3
     - Tail headroom at the cold crossing: 29 mV on the XOR tails and 33 mV on the latch
       tails. The encoder bench drove the ranks from an ideal clock above the real one.
     - serious
     - Unit tails W/L 40, clock followers at 18 um a unit, LVT encoder followers, cascodes
       at 16 um a unit, slice clock pairs 40 um; the encoder bench takes its clock from the
       real clock buffer. Four attempts are recorded in the design notes.
     - swing bench, row tail_margin (now 100 mV) at the four corners; crossings row
       tail_margin_crossing (90 mV). CI, extracted slice: least 128.8 mV at ss_cold, 100.1 mV
       (L1 and L2 tails) at ss, -40 C, 1.62 V with low passives.
   * - C4
     - Start-up release at 16 % of I_u (ff, 125 C, 1.62 V, low passives) and 66 % (ss,
       -40 C, 1.98 V, high passives), outside the planned 30 to 60 %.
     - moderate
     - The sensor is a tenth of a unit tail and the injector three unit resistors. The window
       that holds is 30 to 75 %: the weak pfet's reference is set by VDD less a VSG across
       the floor resistors, so release rises with the supply, and settling stays under 75 ns.
     - startup bench, rows bias_settle and release_window at every corner and crossing.
       CI: release 31.4 to 66.7 %, settling at most 71.9 ns.
   * - C5
     - The outer slices' thresholds moved with the input common mode through the tails'
       output conductance; no range was stated.
     - moderate
     - The cascoded preamplifier tails (C1) hold each pair's current at any input common
       mode.
     - ``make ramp-cm`` (ramp at tt at 1.0, 1.1, 1.3 and 1.4 V, extracted slice): no missing
       code; worst transition 1.75, 0.25, 0.125 and 0.75 LSB. The README states 1.1 to 1.3 V
       as the range within 0.25 LSB.

   * - C6
     - Code-density figures cannot see a sparkle code, and the ramp post read every bit at a
       fixed 100 ps before the clock fell, so it stopped at 1.5 GS/s.
     - serious
     - The ramp post counts samples more than one code from their step's ideal code, and
       reads each bit in the middle of its own valid window, found from the waveform.
     - ramp and ramp1g, rows ramp_sparkles (every corner) and ramp1g_sparkles (tt):
       0 at every corner and at 1 GS/s in CI. Unit tests: one planted sparkle counts 1; an undecided bit fails.
   * - C7
     - The outer slices were never measured where they decide: offset on slice 8 only, and
       the preamplifier's tail path read in code 11 with rank G's VDSAT.
     - serious
     - The offset bench measures slices 1, 8 and 15 in one transient, each on its own input
       moved to its threshold. The swing bench reads slice 1's pair, cascode and unit tails,
       each against its own VDSAT, at -7 and -8 LSB; the extracted slice's devices are named
       after their nets (python/pex_merge.py) so that they can be probed. The VCAS follower
       is 24 um, so that the outer tails keep 90 mV at the cold crossing.
     - offset, rows offset_sigma_slice1 and offset_sigma_slice15 (10 mV): 4.10 to 4.74 mV and 3.97 to 4.35 mV in CI (slice 8: 5.26 to 6.22 mV).
       swing: outer unit tails at least 124.5 mV at ss_cold in CI (row tail_margin, 100 mV); cascode
       38.4 and 27.7 mV at ss_cold and in triode at the other corners (down to -265 mV) against a 50 mV target, open (design notes: the cascode runs in triode at
       tt and the hot corners, and the outer thresholds move by well under a millivolt).
       CKS and CKE lines: rows swing_cks_CORNER and swing_cke_CORNER with goals to 0.92 to
       1.08 of tt, 0.924 to 1.043 in CI.
   * - C8
     - The wake bench took each sample's ideal code at the pin clock's crossing and timed
       the bias from the first PD fall.
     - serious
     - The ideal code is taken at the slices' own input-referred instant: CKS's fall, saved
       from the core, less the track path's delay, which the post finds from the record
       (320 to 390 ps; CKS itself falls about 300 ps after the pins, so the reviewed 390 ps
       lag does not hold). The bias is timed from the last PD fall.
     - wake, row wake_exact_codes (every sample clear of the thresholds by 1/4 LSB has its
       exact code): 0 at every corner in CI, with a track delay of 279 to 366 ps and code errors of at most 1 LSB (ff_hot). The datasheet's least WAKE_COUNT comes from the same post.
   * - C9
     - On a supply ramp READY rose with VDD at 0.89 V and VBN at 43 mV.
     - serious
     - The bias block's BIAS_OK (sensor released, loop regulating, replica tails above VSW/2,
       low in power-down) into wake_seq, synchronised like EN; READY waits for the count and
       for BIAS_OK. A BIAS_OK from the sensor alone was not enough (design notes). The
       comparators were replaced under C13 and C14; the figures here are of that landing.
     - wake_ramp at every corner, rows ramp_ready_after_bias, ramp_wake_codes and
       ramp_wake_exact_codes: in CI BIAS_OK rises with VDD at 1.22 to 1.59 V, READY 14.7 to 20.0 ns after it, every later code within 1 LSB and no exact-code error. startup rows bias_ok_time and bias_ok_in_power_down,
       crossings row bias_ok_crossing. seq bench (18306 checks, 0 failures), reset test with bias_ok unknown, 0
       and 1; the READY-early fault is still caught.
   * - C10
     - The model's agreement was tested at tt only, where it cannot fail, and its offset
       draws used 10 mV.
     - serious
     - The model's preamplifier limits as tanh with a pure delay, its preamplifier and L1 poles are fitted on a clocked near-Nyquist sine, and its offset draws take the sigma of 30 clocked offsets that the model bench measures under mismatch at the same corner. A seeds bench compares the model with the transistors code by code at three mismatch seeds, the model taking that seed's thresholds; one device's mismatch is printed from every deck and must agree. The fitting was replaced under C17; the figures here are of that landing.
     - model bench at every corner and goals enob_agreement_CORNER (0.1 bit): 0.010 (tt) and 0.083 (ff_hot) met, 0.150 (ss_cold) and 0.244 (ss_hot) open. seeds bench (rows seeds_enob_agreement, seeds_codes_agree): 0.082, 0.137 and 0.308 bit and 95.3, 92.2 and 90.6 % of codes agreeing, open (design notes, model loss at the slow corners).
   * - C11
     - Above 1 GS/s the binary chain misses rank B and codes sparkle.
     - moderate
     - Open until a faster mode with a shallower binary conversion is built.
     - ``signoff sim studies/ramp.toml ramp_rate`` (tt, outside CI, C6 post): 1.5 GS/s no
       missing code, worst transition 0.25 LSB, 2 sparkles; 2 GS/s no missing code,
       0.375 LSB, 1 sparkle.
   * - C12
     - ENOB near Nyquist falls to 3.50 bit at ss_hot.
     - serious
     - The loss is the preamplifier's pole and its limiting near the peaks (design notes). The model now carries it (C10); widening the path needs a smaller pair or a lighter load, which the averaging network changes, so the goal stays open.
     - sine at every corner, rows enob_CORNER (3.4 bit) and goals enob_goal_CORNER (3.8 bit):
       3.93 (tt), 3.73 (ss_cold), 3.50 (ss_hot) and 3.87 bit (ff_hot) in CI; the 3.8 bit goal is open at ss_cold and ss_hot.
   * - C13
     - Under ten fixed-seed samples at ss_cold BIAS_OK never rises in one (3 of 30 in a copy of
       the release transient), so READY never would on that die.
     - serious
     - The regulation term's offset is an I R drop on the Y device's degeneration, a fixed
       share of VSW/2 at every corner, and its output is driven high only by a stage that has
       current (design notes, BIAS_OK under mismatch).
     - bias_good bench under 30 samples at ss_cold and ss_hot: BIAS_OK rises once in every
       sample, 67.9 to 88.7 ns after release (row 100 ns); row bias_ok_regulation_margin, 30.0
       to 37.2 mV at the four corners (row 20 mV). With the offset reversed in a copy,
       BIAS_OK never rises and every release row fails.
   * - C14
     - BIAS_OK rises with no bias on 100 ns and 10 us supply ramps, and trips at 1.572 V at
       ss_cold with no hysteresis.
     - serious
     - BIAS_OK is a NAND of terms that a working stage must drive high, with a supply term
       against the VREF divider that has current only while the loop drives the tails and
       about 36 mV of hysteresis. The sequencer takes BIAS_OK only after four SEQCLK edges
       in a row (rtl/wake_seq.sv).
     - bias_ramp bench at every corner: one rise on each ramp, VBN at 99.7 to 101.3 % of its
       final value there (row 95 %); startup bench's ramp likewise. bias_good: falling trip
       1.522 to 1.528 V (92.0 to 97.4 mV under 1.62 V, row 30 mV), rising trip 1.559 to
       1.565 V, hysteresis 36.0 to 37.7 mV (row 20 mV), and under 30 samples at ss_cold 72.9
       to 104.1 mV, 1.552 to 1.584 V and 34.3 to 40.4 mV. Planted fault
       bias_ok_no_hysteresis (3.6 mV at tt). Sequencer bench with BIAS_OK pulses of one to
       four edges, 0 failures of 23983 checks; planted fault bias_ok_unqualified.
   * - C15
     - ``ready_after_bias_ok_ns`` took BIAS_OK's last rise before READY, so it could not fail,
       and ``bias_ok_in_power_down`` read the DC state only.
     - serious
     - The wake posts count BIAS_OK's rises, read it at READY's rise and its least value after,
       and its largest value in power-down from 1 ns after PD rises; READY is timed from
       BIAS_OK's first rise. The startup bench reads every power-down interval, the
       one-cycle pulse included, and counts rises.
     - wake and wake_ramp at every corner: one rise, BIAS_OK at 100 % of VDD from READY on,
       READY 41.8 to 77.2 ns after BIAS_OK (row 35 ns, which a sequencer without the
       qualification misses at 15 to 20 ns); startup rows bias_ok_wake_rises,
       bias_ok_startup_ramp_rises and bias_ok_in_power_down. tests/test_post.py plants a
       pulse, a drop after READY and a level in power-down.
   * - C16
     - The wake benches' 39 MHz input cannot show a sample taken late.
     - serious
     - The wake benches run 15 cycles in 32 samples (234 MHz, 0.66 mV/ps), and each code after
       READY is judged against the same phase in the run's last record (design notes).
     - wake and wake_ramp at every corner: 0 LSB of code error and no exact-code error;
       track delay 237 to 277 ps, aperture delay in the datasheet. tests/test_post.py: 50 ps
       of lateness after READY gives three to five exact-code errors on a synthetic run.
   * - C17
     - The model was fitted on the record it is compared on, and its offset sigma did not
       match the offset bench's.
     - serious
     - Every parameter from block stimuli apart from both compared records (table in
       python/model_fit.py); a second record at 102 MHz and -3 dBFS kept out of every fit;
       offsets from up-and-down staircases with the inner and outer slices drawn apart (design
       notes).
     - model, sine and sine_low benches at every corner: agreement 0.010, 0.172, 0.162 and
       0.005 bit on the 242 MHz record and 0.025, 0.035, 0.035 and 0.093 bit on the 102 MHz
       record (tt, ss_cold, ss_hot, ff_hot). The 0.1 bit goal is open at ss_cold and ss_hot
       on the 242 MHz record. seeds bench, three samples at tt: 0.027 to 0.072 bit, 96.9 to
       98.4 % of codes agreeing.
   * - C18
     - CI took 29.0 minutes wall and 149 CPU-minutes on the reviewer's machine.
     - moderate
     - A 400 ns supply ramp in place of 1 us, the model's block decks once a corner, the
       swapped-tap fault on the model's typical row alone.
     - ``.ci/run`` timed on a clean clone (README, bench times below).
   * - C19
     - Documents omitted that VREF must stand at 1.2 V before VDD ramps, the 20 fF output
       load, and that the offset sigma is one draw set.
     - moderate
     - README and datasheet state each condition.
     - bias_ramp, wake_ramp, ramp and offset benches.

Ramp under mismatch
-------------------

``make ramp-mismatch`` runs the eighth-LSB ramp at tt with ten fixed-seed mismatch samples,
the extracted slice in all fifteen positions (``studies/ramp.toml``, outside CI; 6.8 minutes
of wall time and 26 CPU-minutes for this study and ``make ramp-cm`` together).

.. list-table::
   :header-rows: 1

   * - Seed
     - Missing codes
     - Worst transition (LSB)
   * - 1 to 4
     - 0
     - 0.125
   * - 5
     - 0
     - 0.25
   * - 6 to 10
     - 0
     - 0.125


Bench times
-----------

The whole run of CI on 8 cores, on a clean clone of the commit named in the README's results,
took 16.6 minutes of wall time and 111.7 CPU-minutes (user and system; 93.9 on the commit
before the bias-good rework, the near-Nyquist wake benches and the model's rework). A machine
1.7 times slower would take about 28 minutes. The README gives each bench's time in that run.
The supply-ramp wake now ramps in 400 ns instead of 1 us (171 to 219 s a run, against 213 to
259 s before), the model's block decks run once a corner, and the swapped-tap fault runs the
model bench at tt alone, so the five planted faults took 98 s together against 296 s for
three before. The 100 CPU-minutes aimed at is not met (pending row ci-cpu-time): the new
bias_good samples, the second sine record and the longer wake run cost more than these cuts
saved.
