Design notes
============

These are the failures we met while building the first transistor cut, each with its
symptom, its cause and the fix that is now in the circuit or bench. Figures come from
schematic runs of ``signoff sim`` on the bench named.

Clock followers
---------------

Symptom
   The lower-level clock high fell below 0.84 V at ss_cold when the CKS followers were
   dense nfet_01v8 devices, and the latch tails were left under 50 mV of VDS - VDSAT.
Cause
   At the density needed to slew the line, the follower's overdrive adds to a VT0 that is
   already near 0.8 V at -40 C, even with the body on the source.
Fix
   The clock followers are nfet_01v8_lvt in an isolated p-well at 6 um a unit. The clocks
   bench now gives a lower-level high of 0.91 to 0.93 V at ss_cold and 1.42 to 1.43 V at
   ff_hot. This departs from the architecture, which drew every follower as nfet_01v8.

Latch tail headroom and the CKS load
------------------------------------

Symptom
   With narrower clock pairs the latch tails at ss_cold had less than 50 mV of VDS - VDSAT.
Cause
   A 0.9 V clock high leaves the clock pair too little VGS - VT to carry three units.
Fix
   The L1, L2 and rank clock pairs are 32 um nfet_01v8_lvt. That doubles the gate load on
   CKS to about 1.5 pF and slowed the CKS edges, so the CKS followers were doubled to 24
   units a side. The swing bench now shows the least tail margin at ss_cold
   above 50 mV, and the clocks bench a CKS fall time (20 to 80 %) of 0.29 to 0.37 ns.

Swing at ff_hot
---------------

Symptom
   The Gray XOR swung 249 mV at ff_hot, under the specification's 255 mV.
Cause
   The replica tail's drain sat at 0.9 to 1.2 V under the PMOS diode, while the gate tails'
   drains sit at 0.2 to 0.8 V. At ff_hot the unit tail's output conductance turned that
   difference into 15 % less current in the gates than in the replica.
Fix
   The replica tail now sits under a copy of a latch clock device, whose gate is held at the
   lower-level clock high by a follower of clock density. Its drain follows the gate tails'.
   The XOR swings 257 mV at ff_hot and 280 mV at tt.

Reference follower latched the loop
-----------------------------------

Symptom
   With the cascode's gate follower loaded by a VBN tail, the loop sat with VBN at the rail
   at ss_cold and never settled.
Cause
   As VBN rose, the follower's tail pulled the cascode gate down, which cut the replica
   current, which raised VBN further.
Fix
   The follower is loaded by three unit resistors with a power-down switch, so the cascode
   gate does not depend on VBN.

Start-up release
----------------

Symptom
   The first start-up released late, above the 30 to 60 % of I_u planned, and its injector
   was as strong as the OTA's sink at ff_hot.
Cause
   The sensor device was too wide for the weak pfet against it, and a pfet current source
   as injector tracked the supply.
Fix
   The sensor is 1/14 of a unit tail against a weak pfet mirrored from the floor reference
   (1/20 of it), and the injector is set by six unit resistors. The startup bench releases
   at 27 to 40 % of I_u, injects 37 to 56 uA against an OTA sink of 88 to 120 uA, and leaves
   0.6 to 1.4 uA in the start-up after settling. A longer pfet mirror was also tried, and cut
   the phase margin, so the mirror stays at L = 0.5 um.

Slice latch hysteresis
----------------------

Symptom
   The offset search read 1.6 mV of hysteresis: the threshold moved with the last decision.
Cause
   L2's data pair couples its output swing back into L1 through its gate-drain capacitance
   just as L1 starts to regenerate.
Fix
   Two off nfet_01v8 devices of half width are tied across from each L1 output to the
   opposite L2 output, so their capacitance cancels the data pair's.

Offset bench time
-----------------

Symptom
   With the real bias, the real clock buffer and every clock pair of the other slices as its
   own instance, a sample of the offset bench took 55 s, against 15 s in the CPU budget.
Cause
   Two hundred load devices and a 0.5 mV staircase of 121 levels after 60 periods of bias
   start-up.
Fix
   The other slices' and ranks' clock pairs are lumped into one device of the summed width a
   position, the staircase steps 1 mV over 61 levels, and the search starts after 10
   periods. The operating point starts the bias at its working point; the bench checks that
   VBN at the first sample is within 0.5 % of its final value and refuses the search
   otherwise.

Swing against the tails' drain voltage
--------------------------------------

Symptom
   At the crossing ss, -40 C, 1.62 V with low passives the clock line stages swung 348.5 and
   349.2 mV and the preamplifier 339.6 mV, 1.167 times its tt value; at ff_hot the
   preamplifier fell to 268 mV (swing bench, schematic).
Cause
   The unit tail's current moves 20 % between a VDS of 0.17 V and 0.7 V. The replica tail sat
   with the latch tails at 0.14 to 0.84 V, which follows the supply, while the preamplifier's
   tails sat at 0.42 to 0.54 V (set by the input common mode) and the clock stages' at 0.54
   to 1.08 V. A longer unit tail does not cure it: 20/1.0 still moves 9 % over the same range,
   at six times the gate capacitance on VBN.
Fix
   The preamplifier pairs and the three clock-buffer stages now sit on an nfet_01v8_lvt
   cascode at the latch clock devices' density (32/3 um a unit), whose gate VCAS is the
   replica's own cascode gate, the lower-level clock high made by a follower of clock
   density in the bias block. Every tail then sees the replica tail's VDS. The preamplifier
   pairs became nfet_01v8_lvt 40/0.25, so that the cascode keeps about 0.1 V at the lowest tap
   at ss_cold. With these, every gate's swing at the cold crossing lies within 285 to 304 mV.

Tail headroom at the cold crossing
----------------------------------

Symptom
   At ss, -40 C, 1.62 V with low passives the latch and rank tails had 33 mV of VDS - VDSAT
   and the Gray XOR tails 29 mV.
Cause
   Every latch tail sits at the lower-level clock high less an LVT clock device's VGS, about
   0.14 V there, against a VDSAT of 0.11 V for a 6/0.3 tail.
Fix
   The unit tail is 12/0.3 (W/L 40, VDSAT 78 mV at ss_cold) and the clock followers are twice
   as wide at the same current (12 um a unit), which lifts the clock high by about 30 mV.
   The latch and rank tails now keep 83 to 88 mV at that crossing and 114 to 119 mV at
   ss_cold. The gate load on VBN doubled, which the start-up had to follow (below).

Clock line stages at ff_hot
---------------------------

Symptom
   The CKS line stage swung 251 mV at ff_hot once its tail current followed the replica.
Cause
   Its input pair was 10/0.15 for six units, so 300 mV of drive left part of the tail on the
   wrong side at high temperature.
Fix
   The slice line stage's pair is 30/0.15 and the encoder line stage's 10/0.15, each at the
   density of the other gates' switching pairs. The CKS stage now swings 292 mV at ff_hot.

Start-up with twice the load on VBN
-----------------------------------

Symptom
   With 12/0.3 unit tails the bias settled in 122 ns at ss_cold (project row 100 ns).
Cause
   Before release VBN is charged by the injector and the OTA floor alone, 38 and 16 uA at
   ss_cold, and the gate load had doubled. Release took 113 ns of the 122.
Fix
   The injector is three unit resistors instead of six and the OTA tail mirrors two units a
   side with twice the floor. The sensor is a tenth of a unit tail, so that release stays
   below 75 % of I_u at ss, -40 C, 1.98 V with high passives (it had reached 93 %), where the
   floor reference that sets the weak pfet rises with the supply. Settling is 36 to 71 ns at
   the corners and crossings run, and release lies between 33 and 72 % of I_u.

Tail headroom attempts
----------------------

The target was 100 mV of VDS - VDSAT on every tail at every corner and crossing. Three
changes were made in turn and each was run on the swing bench at ss, -40 C, 1.62 V with
low passives (schematic slice):

#. Unit tails 12/0.3 and clock followers at 12 um a unit: the latch and rank tails reached
   83 to 88 mV, the replica 74 mV.
#. Clock followers at 18 um a unit (the VCAS follower with them): latch and rank tails 100
   to 102 mV, the replica 88 mV and the preamplifier's tails 96 mV.
#. The replica's and every cascode's density lowered to 16 um a unit: every tail at 101 mV
   or more, the replica 103 mV.

Centring the swing at 300 mV (below) then raised every tail current by 4 %, and the latch
tails at that crossing kept 96.7 mV. Writing the unit tail as its two drawn 6/0.3 fingers
(below) raised its VDSAT there from about 80 to 85.7 mV and the latch tails fell to 90.3 mV
(extracted slice).

4. The slice's clock pairs 40 um wide (six 6.67 um fingers) in place of 32 um: at that
   crossing the L1 and L2 tails keep 101.9 and 101.2 mV with the schematic slice and
   100.1 mV with the extracted one (``signoff sim signoff/crossings.toml swing``). The
   lower tier of the drawn slice grew by 0.98 um, to a 20.18 um high cell.

The target is now met at every crossing, by 0.1 mV at the cold one, so the crossings
configuration still holds every tail to 90 mV and does not claim the 100 mV. At the four
locked corners the project's row holds 100 mV (least 128.8 mV, ss_cold).

Clock edges and the encoder line
--------------------------------

Symptom
   With the wider followers the CKS edges at ss_hot slowed from 368 ps to 462 ps (20 to
   80 %), and CKE lagged CKS by 59 ps (project row 30 ps).
Cause
   The line stages' loads drove twice the follower gate capacitance.
Fix
   The input stage is four units on R_u/4, the slice line stage twelve units on R_u/12 and
   the encoder line stage four units on R_u/4, each pair at 5 um a unit. The CKS edges are
   now 355 ps at ss_hot and CKE leads CKS by 4 to 9 ps.

Swing read during ringing
-------------------------

Symptom
   With faster clock edges the swing bench read L1 at 347 mV at ss_hot, over the
   specification's 345 mV, while the preamplifier read 291 mV.
Cause
   The bench read each gate 50 ps before the clock pins' edge, which is 300 ps before the
   edge at the latches. L1 was still ringing from the last edge at that instant; its settled
   output was 312 mV.
Fix
   The swing bench now stops the clock after twenty cycles and holds each phase for 4 ns, so
   every gate is read settled. Settling at speed is left to the ramp, sine and encoder
   benches.

Swing centring
--------------

Symptom
   Every gate swung 286 to 291 mV at tt, and under mismatch one sample of 30 fell to 256.6
   mV (swing_mismatch bench, tt).
Cause
   Incomplete steering and the PMOS mirror's drain voltage take about 3 % off every gate
   against the replica.
Fix
   The divider's bottom bar is 4 % long, so the swing reference sits 3.4 % above VREF/8 and
   the gates swing 298 to 300 mV at tt. The 30 samples now lie within 266 to 332 mV at tt and
   ss_cold. A wider, longer OTA input pair (80/1.0) to halve its offset was also tried, and
   dropped: the phase margin fell to 35 deg at ss_cold.

OTA tail at the cold crossing
-----------------------------

Symptom
   With two units a side in the OTA tail, its VSD - VDSAT at ss, -40 C, 1.62 V with low
   passives fell to 44 mV (145 mV at ss_cold in the first cut).
Cause
   The input pair carries twice the current at the same size, so its VSG takes the
   headroom.
Fix
   None yet. The pair at twice the width kept 108 mV but cut the phase margin to 45 deg at ss,
   -40 C, 1.98 V, and one unit a side left the injector at 77 % of the OTA's sink, above the
   half that the start-up relies on. The tail stays in saturation at every corner and
   crossing run.

Unit tail as drawn
------------------

Symptom
   With the extracted slice every slice gate swung 3.5 % less than with its schematic, while
   the encoder, still a schematic, did not move (swing bench, tt).
Cause
   The layout draws a unit tail as two 6/0.3 fingers and the extraction writes them as two
   devices. The kit's models are binned by finger width (5 to 7 um and 7 to 100 um are
   different bins), and give two 6/0.3 devices 3.4 to 5 % less current than one 12/0.3
   device at the same gate voltage in the circuit (15 % at 0.75 V in a lone device), and
   the replica was written as 12/0.3.
Fix
   Every unit tail in every block, the replica's among them, is now written as the drawn
   device: 6/0.3 with ``m=2 mult=2``. ``m`` repeats the finger; ``mult`` is the kit's own
   parameter that scales mismatch by the area of all fingers (without it, two fingers of one
   instance share one draw at one finger's sigma: 2.9 % against 2.1 % for two instances, 200
   samples of a lone device at tt). The slice's other devices are written the same way, at
   their drawn finger widths. Swing at tt with the extracted slice is now 298 to 300 mV for
   every gate, as for the schematic encoder.

   An earlier try wrote each unit as two separate 6/0.3 instances; the swing_mismatch bench
   then gave a preamplifier sigma of 15.7 mV at tt. Two instances and ``m=2 mult=2`` have
   the same sigma in the 200-sample test above, and with the present form the bench gives
   8.2 to 10.4 mV at tt, so that earlier figure was not a property of the two-finger tail;
   its cause was not found.

Extracted slice too slow for the converter's runs
-------------------------------------------------

Symptom
   With signoff's flat extraction in all fifteen positions the swing bench at tt took 123 s
   against 28 s for the schematic slice (both with the KLU solver), and in an earlier run
   with the default solver a sine at tt was still going after 20 minutes.
Cause
   Magic writes every finger as a device: 168 devices for the slice's 46, about 2,500 in the
   converter, each a BSIM4 instance.
Fix
   ``make pex`` takes signoff's extraction and writes each group of fingers that share all
   four nets, width and length as one kit instance with ``m`` and ``mult`` set to the count
   (python/pex_merge.py); every extracted capacitor and resistor is kept. The slice becomes
   42 instances. The converter's configurations name that netlist as the slice's extracted
   netlist, which signoff matches to the schematic. With ngspice's KLU solver as well the
   swing bench takes 35 s at tt.

Encoder followers, XOR leakage and rank headroom
------------------------------------------------

Symptom
   With nfet_01v8 followers the XOR tails kept 53 mV of VDS - VDSAT at ss, -40 C, 1.62 V
   with low passives, against 85 mV for a rank tail, and the Gray XOR swung 271.6 mV at
   ff_hot against about 300 mV for the ranks (swing bench, schematic).
Cause
   The followers' VGS differed from the clock followers'. At ff_hot the off upper-quad
   device leaked about 1.5 uA and the off lower-pair device about 2 uA of a 153 uA tail,
   each counted twice in the differential output, and the follower passed only about
   275 mV (static operating point).
Fix
   The followers are nfet_01v8_lvt in an isolated p-well at the clock followers' 18 um a
   unit. The quad is 20/0.2 and the lower pair 48/0.2, since longer devices leak less and
   wider ones did not help. The rank clock pairs are 36/0.15: every micron there delays the
   CKE crossing by about 3 ps at ss_hot (48 um gave 46.6 ps against the 30 ps row), and 36
   um leaves the rank tails 102 mV at the cold crossing. The XOR now swings 282.6 mV at
   ff_hot against 298.1 mV at tt, and Gray bit 0 settles about 150 ps later at tt.

Encoder bench clock
-------------------

Symptom
   The encoder bench drove the ranks from an ideal pulse through 1 kOhm, about 0.95 V
   high, where the real CKE high was 0.91 V at ss_cold, so the rank tails' headroom read
   high.
Fix
   The bench runs the real clock buffer from its own bias block, with the slices' clock
   pairs and preamplifier tails lumped on CKS, VBN and VCAS. A short first run finds the
   corner's CKS falling crossing and the thermometer stimulus is moved onto it. Each tail
   is read 250 ps before the crossing that closes the rank its gate feeds.

Last bit at 1 GS/s after the wider clock pairs
----------------------------------------------

Symptom
   With the 40 um clock pairs and the extracted slice the ramp at 1 GS/s (tt) stopped with
   an undecided bit: bit 0 read 33.6 mV, 100 ps before the clock fell (CI run of the
   commit that widened the pairs). With 32 um pairs it read every code.
Cause
   The thirty clock pairs on each CKS line now load it with about 25 % more gate, and the
   drawn slice adds its own clock wiring, so CKS crosses later: CKE led CKS by 19.7 ps at tt
   against about 8 ps before. The binary XOR tree, the longest path, had that much less
   of its half period at 1 GS/s.
Fix
   The CKS followers are 30 units (540 um) in place of 24, so each line has 25 % more
   current for 25 % more load, at the same density and level. Bit 0 now reads at least
   157 mV at the same instant and every code is present at 1 GS/s (``signoff sim`` ramp1g,
   tt). The CKE lead grew to 23.2 ps at tt, because the wider followers load the slice line
   stage; CKE coming earlier shortens no hold path, and the row that bounds CKE's lag holds.

Sequencer flow corners
----------------------

Symptom
   The converter is specified from 1.62 to 1.98 V and -40 to 125 C, and the kit's
   sky130_fd_sc_hd Liberty reaches only 1.60 V, 1.95 V and 100 C.
Cause
   The kit characterises its standard cells at those points only.
Fix
   None possible in the flow. The flow's slow corner is ss_n40C_1v60 and its fast corner
   ff_n40C_1v95: on the routed sequencer OpenSTA gave 4.063 ns of setup slack with
   ss_n40C_1v60 against 4.654 with ss_100C_1v60, and 0.117 ns of hold slack with ff_n40C_1v95
   against 0.130 with ff_100C_1v95 (one run of each library). No Liberty covers 125 C.
   The worst hold path is the EN synchroniser's first flop to its second.

Flow figures not read
---------------------

Symptom
   signoff reported that no setup_slack_ns line was printed, although the flow bench printed
   flow.setup_slack_ns.
Cause
   signoff prefixes a command bench's figures with the bench's name itself.
Fix
   The flow bench prints setup_slack_ns, hold_slack_ns and violations.

Model thresholds from a DC sweep
--------------------------------

Symptom
   A .dc sweep of the slices on the ladder ran over 10 minutes, every point needing gmin and
   source stepping.
Cause
   L2 and the encoder's latches sit at their metastable balance in DC.
Fix
   A slow triangle transient with L1 tracking; each threshold is the mean of the up and down
   crossings, which cancels the lag (6 and 8 ns legs agree within 0.1 mV).

Model aperture
--------------

Symptom
   With the slices sampling at the CKS crossing the model's ENOB was close (3.88 at tt) but
   46 of 64 codes differed from the transistors'.
Cause
   Near Nyquist the decisions still follow the input about 90 ps after CKS crosses.
Fix
   The aperture comes from four staggered ramps at the sine's steepest slope, fitted on the
   model's own equations (389 ps from the clock pins' fall at tt); 60 of 64 codes now match.
   One first-order track filter fitted the crossing times badly (74 ps rms), so the
   preamplifier and L1 are each a clipped stage with its own pole (6 to 11 ps rms).

Swapped-tap fault that the encoder hides
----------------------------------------

Symptom
   Swapping adjacent taps brought the model's ENOB at tt only to 3.41 to 3.63, and swapping
   Tk with T16-k did not move it.
Cause
   Each slice compares VINP with tap k and VINN with tap 16-k, so the symmetric swap only
   exchanges which pair carries which tap; adjacent taps make a bubble of one LSB's width.
Fix
   The planted slip writes T11 and T13 in descending order in the ladder's port list; the
   model's ENOB falls to 3.0 to 3.1 at every corner.

Icarus traps in the sequencer bench
-----------------------------------

- ``$isunknown({pd, ready})`` returned 1 with both bits known; each signal is tested alone.
- ``logic rst_n = 1'b0`` gives no falling edge, so the asynchronous reset never acted; RST_N is
  driven low from the initial block through three SEQCLK edges.
- Verilator's ``$sscanf`` returns -1 on a partial read and Icarus lacks several
  SystemVerilog string features, so the model reads its parameter file character by
  character.

Simulator traps
---------------

- Parameters used inside ``.control`` must be passed with ``.csparam``.
- ngspice's vector minimum is ``vecmin``; ``min`` takes two arguments.
- A transient step limit of 20 ps lands next to a clock breakpoint and aborts the offset and
  ramp benches with "timestep too small". The limit was then 17 ps, off the period grid. On
  the ramp at tt this took a run from 330 s (10 ps limit) to 220 s, with the same codes.
- ``.tran TSTEP TSTOP`` without a TMAX caps every step at TSTEP, so the 17 ps output step was
  also the step limit. The converter benches now give TMAX = 60 ps (off the period grid) and
  let the error control set the step: at tt the ramp, sine, wake and offset runs gave the same
  codes, ENOB and offsets in a half to a fifth of the time (``signoff sim``, one bench at a
  time against the CI run before the change).
- Vectors made with ``let`` belong to the plot that is current, so a check made before
  ``linearize`` is lost after it.
- ``vlnggen`` names its library after the first ``.v`` file it is given; with
  SystemVerilog sources it writes ``.so``, which the Makefile renames.
- A power-down current of tens of nA is flagged by signoff as a possible unit error; the
  pd bench lists ``supply_ua`` as printed as it is.

Outer slices' cascodes
----------------------

Symptom
   With the input where slice 1 decides (-7 LSB, VINP 0.98 V) and at the lowest input of the
   full scale (-8 LSB), pair A's cascode in slice 1 keeps 38.4 and 27.7 mV of VDS - VDSAT at
   ss_cold, and at tt, ss_hot and ff_hot it sits in triode (-142, -74 and -262 mV at -7 LSB).
   The unit tails under it keep 124 to 327 mV (swing bench, extracted slice).
Cause
   VCAS is the lower-level clock high, VDD less an LVT follower's VGS, so that the replica's
   tails sit at the latch tails' drain voltage. Pair A's common source follows the input
   instead: 0.29 to 0.45 V at -8 LSB over the corners. Wherever VCAS less the cascode's VT
   lies above it, the cascode conducts as a switch and the tails take the common source's
   voltage. The margin is close to the common source less VCAS plus the cascode's VT, so the
   cascode's width hardly moves it.
Attempts
   - The VCAS follower at 10 um (from 18): 54.1 mV at -8 LSB at ss_cold, but the outer unit
     tails fell to 98.6 mV, under the 100 mV row. The hot corners were unchanged.
   - At 12 and 13 um: 58.8 and 56.2 mV at -7 LSB at ss_cold, 45.3 mV at -8 LSB with 13 um;
     tt still -128 mV.
   - At 24 um, which the cold crossing needs (below): 38.4 and 27.7 mV at ss_cold.
Result
   The target of 50 mV stays open in the pending list. A lower cascode gate for the
   preamplifier alone would hold its tails below the replica's VDS at mid-scale, where C1 was
   cured. With the cascode in triode the tails of pair A sit 0.1 to 0.4 V below the replica
   tail's drain and carry about 1 % less. The model bench's slices deck puts thresholds 1 and
   15 1.64 mV inside their ideal places at tt, and the references' 2 Ohm source resistors
   account for 1.75 mV of that (0.5 mA each), so the outer thresholds move by well under a
   millivolt.

Outer preamplifier tails at the cold crossing
---------------------------------------------

Symptom
   Read at -7 and -8 LSB, slice 1's unit tails kept 88.9 and 87.8 mV of VDS - VDSAT at ss,
   -40 C, 1.62 V with low passives, under the crossings' 90 mV row (swing bench, extracted
   slice). At mid-scale they keep over 110 mV.
Cause
   Low passives raise every tail current by about 20 %, so the follower that makes VCAS drops
   more and the cascode's source, the tails' drain, sits lower.
Fix
   The VCAS follower is 24 um (a third denser than the clock followers). The outer tails keep
   96.6 mV at that crossing and the replica 109.5 mV; the L1 and L2 tails rose to 102 mV.

BIAS_OK on a supply ramp
------------------------

Symptom
   With VDD ramping from 0 in 1 us and EN high from the start, a BIAS_OK taken from the
   start-up sensor alone rose with VDD at 0.91 V (ff_hot), 1.02 V (ss_hot), 1.16 V (tt) and
   1.32 V (ss_cold). READY followed two SEQCLK cycles later, and bits stayed undecided until
   VDD reached 1.07, 1.25, 1.23 and 1.36 V (wake_ramp bench, extracted slice).
Cause
   The sensor trips at 30 to 75 % of the unit current. After a power-down release the loop
   covers the rest in about 30 ns, but on a ramp the supply holds the current back, and below
   about 1.3 V the replica tail's VDS is too small for the gates to decide even where the loop
   has reached its current.
Attempts
   - A comparator of the replica tails' drain against VSW/2 alone passes at the release, while
     the current is still low, and fails again as the current comes up, so BIAS_OK and READY
     rose twice at every corner.
   - Adding a regulation check (Y against VSW/2) with the same pair as the OTA's (10 and 20 um)
     kicked VSW/2 by up to 50 mV as the comparators switched, and the bias took 12 ns longer
     to settle. A 46 kOhm resistor between VSW/2 and the comparators made it worse, because
     the comparators' own reference then rose to 0.59 V.
   - With the NOR's input on the sense node, the release at ss, -40 C, 1.98 V with high
     passives moved from 66.7 to 81 % of the unit current (row at most 75 %), because the
     weak pfet charges every gate on that node.
Fix
   BIAS_OK is the NOR of sleep, the injector's drive (inject_n inverted) and two small
   comparators (2 and 4 um pfet pairs on 5 uA): Y within about 25 mV of VSW/2, and the
   replica tails' drain above VSW/2. Weak pull-ups hold each comparator failing until it has
   current, and switches hold both failing in power-down. The sense node carries only the
   NAND, as before, and the bias settles as before. That circuit was replaced later (BIAS_OK
   under mismatch, on ramps and on supply dips).

Model loss at the slow corners
------------------------------

Symptom
   On the near-Nyquist sine record the transistors give 3.50 bit at ss_hot and never reach
   codes 0 and 15, while the model gave 3.87 (sine and model benches, extracted slice, ss_hot).
   The codes' fundamental lies 0.95 dB below the input on transistors and 0.52 dB below it in
   the model.
Cause
   The model's stages had been fitted where they do not work as they do in conversion. We found:

   - The ladder and the source take no part. With ideal taps in place of the ladder the sine
     deck gave the same 64 codes, although the outer taps move 7.4 mV peak to peak at twice the
     input frequency. With a 0.01 Ohm source it gave 3.52 bit (copies of the sine deck's run at
     ss_hot, extracted slice).
   - The preamplifier leaves full steering gradually and lags by a pure delay. On the sine
     deck at ss_hot a tanh limit, a 278 ps pole and 30 ps of delay follow six slices'
     preamplifier outputs within 7.1 mV rms where they pass within 150 mV of zero. The clipped
     pole fitted to crossing times with their mean delay taken out leaves 20.2 mV.
   - L1 tracks more slowly while the clock runs. Driven by the transistors' own preamplifier
     outputs, its pole fits 200 ps in the track phases at ss_hot against 153 ps with the clock
     held high (157 against 144 ps at tt, 142 against 113 ps at ss_cold, 165 against 131 ps at
     ff_hot).
   - From the transistors' preamplifier outputs, that L1 and a stop 180 ps after the slices'
     clock falls miss 2 of 408 decisions of the six slices at ss_hot, and none at tt and
     ss_cold. The rest of the loss therefore lies in the preamplifier near the peaks.
   - At the record's amplitude the peaks cost more. At ss_hot the codes' fundamental is 0.919,
     0.910 and 0.896 of the input at 0.45, 0.47 and 0.49 V (3.72, 3.63 and 3.50 bit), and the
     outer preamplifiers swing to 0.67 V on the sine against 0.60 V at the far end of the static
     triangle. At the peak samples L1 is within 20 mV of zero at the decision, about 7 mV at
     the input.
   - At ss_cold L1's static track gain is expansive, 0.95 at zero and 1.15 at 0.12 V of
     preamplifier output (the slices deck's triangle). A table of that curve in the model left
     its ENOB at 3.87.
Fix
   The model's preamplifier limits as tanh. The slices deck adds 32 clocked samples of the
   near-Nyquist sine, half a sample's phase step away from the record's. The preamplifier pole
   and its delay are fitted on those samples' waveforms, L1's pole on its track phases driven
   by the measured preamplifier outputs, and the aperture on all fifteen slices' decisions
   there and on the ramps. The model gives 3.94, 3.88, 3.74 and 3.96 bit against the
   transistors' 3.93, 3.73, 3.50 and 3.87 at tt, ss_cold, ss_hot and ff_hot (model and sine
   benches, extracted slice, ``signoff sim``). The slow corners stay 0.15 and 0.24 bit high,
   because their misses are marginal peak decisions that hinge on preamplifier errors below
   10 mV. The transistors' own loss at ss_hot is the preamplifier's pole and its limiting near
   the peaks; widening that path means a smaller pair or a lighter load, which the averaging
   network will change, so the 3.8 bit goal stays open.

Wake reference instant
----------------------

Symptom
   Taking each sample's ideal code from the input at the CKS fall, about 300 ps after the pins'
   clock, gave 7 samples off their exact code at tt although they lay more than 1/4 LSB from
   every threshold (wake bench, extracted slice). At the pins' clock the same record had none.
Cause
   The preamplifier and L1's track path delay the input on its way to the latch by about as
   much as the clock buffer delays the clock: the model bench fits 221 and 144 ps at tt. The
   input that the slices decide on is the one about 365 ps before CKS falls, close to the
   pins' crossing. Scanning the reference instant, every code of the record is exact from 570
   to 170 ps before the CKS fall.
Fix
   The wake post takes the input at the CKS fall less a track delay that it finds from the
   record (the delay with the least summed code error, the middle of its run), as a sine fit
   finds its phase, and prints it. A fixed delay is latency, not error, so this leaves every
   code error in. CI finds 279 to 366 ps over the corners.

Wake benches that could not see timing
--------------------------------------

Symptom
   The wake benches' 39 MHz, 0.45 V input moved at most 0.11 mV/ps, so their rows held for any
   sampling delay from 200 to 500 ps. A converter that sampled 150 ps late right after READY
   would have passed.
Cause
   A slow input hides timing, and judging codes against the ideal converter at a fast input
   would count the slow corners' known dynamic loss as a wake error.
Fix
   The wake benches now run 15 cycles in 32 samples (234 MHz, 0.66 mV/ps at most), so a sample
   taken 50 ps away from its steady instant is up to half an LSB off. The input repeats every
   32 samples, and the post judges every code after READY against the code of the same phase in
   the run's last record, which lies well after the bias has settled (wake and wake_ramp). The
   exact-code rows take every sample more than 1/8 LSB from the ideal thresholds. On a
   synthetic run whose samples after READY are taken 50 ps late, five of 42 codes move, and the
   post counts three to five of them (tests/test_post.py). The track delay is now fitted on
   the last record alone, where the converter has settled.

Power-down entry of BIAS_OK
---------------------------

Symptom
   The wake post read BIAS_OK at 1.66 V inside power-down at ss_cold (wake bench, an early cut
   of the new bias-good circuit).
Cause
   The run starts with PD low from the operating point, and PD rises about 1 ns in. BIAS_OK's
   first node was pulled up through 200 kOhm alone and took 1.9 ns to let BIAS_OK fall.
Fix
   A full NAND of the four terms, whose pfets pull that node up at once; BIAS_OK now falls
   0.6 ns after PD rises at ss_cold. The post reads BIAS_OK in power-down from 1 ns after each
   rise of PD.

A qualifying count that hid itself
----------------------------------

Symptom
   With a run counter that saturated at the qualifying count, a planted "run not cleared"
   fault also stopped READY from falling, so the fault never tested the qualification itself
   (sequencer bench).
Cause
   READY depended on bias_ok only through the counter.
Fix
   The run holds at QUALIFY_EDGES - 1 and READY also needs the synchronised bias_ok high, so
   the fault only makes short pulses add up. The bench catches it with 252 failures.

Model fitted on its own record
------------------------------

Symptom
   The model's preamplifier pole, delay and aperture were fitted on clocked samples of the
   same 242 MHz, 0.49 V sine that it was then compared on, so the 0.010 bit at tt was a fit.
   Where it was not fitted it read high: +0.15 bit at ss_cold, +0.24 at ss_hot and up to
   +0.31 under the three seeds at tt.
Cause
   The fitting stimulus was the compared record shifted by half a sample's phase.
Fix
   Every parameter now comes from block stimuli apart from both compared records (the table in
   python/model_fit.py): a slow triangle, ramps at 0.75 V/ns, steady levels near slice 8's
   threshold, staircases under mismatch, a power-down release, and 24 clocked samples of a
   full-scale sine at 211 MHz (27 cycles in 64). A second record, 13 cycles in 64 (102 MHz) at
   -3 dBFS, is kept out of every fit. The block sine's amplitude was chosen between 0.45 and
   0.5 V after both records had been compared at tt and ss_hot; 0.5 V, the full scale, brings
   the outer slices out of limiting at the peaks. With 0.45 V the differences were 0.026 and
   0.011 bit at tt and 0.221 and 0.035 bit at ss_hot on the two records.
   What the model still misses at the slow corners on the 242 MHz record are marginal peak
   decisions within a few mV of a threshold: at ss_hot the model reaches codes 0 and 15, which
   the transistors never do, because its one-pole L1 recovers from full swing faster than the
   outer slices' L1. A 250 ps L1 pole found from decisions removes codes 0 and 15 but moves
   the middle codes, so it was not kept.

Model offset sigma against the offset bench
-------------------------------------------

Symptom
   The model drew offsets of 3.35 to 4.00 mV sigma while the offset bench measured 5.26 to
   6.22 mV at slice 8 and 4.0 to 4.7 mV at slices 1 and 15.
Cause
   The two benches measure different things. The offset bench holds slices 1, 8 and 15 on
   the real ladder, bias and clock buffer and reads a rising staircase in 1 mV steps, so each
   reading carries half the slice's hysteresis as well as both preamplifier pairs and L1's
   and L2's clocked offsets. Slice 8 takes both pairs from tap 8, so the ladder's mismatch
   cancels there. The model's offsets deck holds all fifteen slices with the ladder, clock
   buffer and encoder, so it carries the ladder's resistor mismatch at each slice's two taps
   too. The old figure pooled all fifteen slices at two seeds that read low (3.43 mV, against
   4.11 mV at seeds 3 to 6). The inner slices other than slice 8 sit at about 3.9 mV; slice 8
   reads 5.0 mV over six seeds in the converter deck and 5.46 mV over the offset bench's 30
   samples at tt, one of which lies at -16.5 mV (about 3 sigma).
Fix
   The offsets deck runs its staircase up and then down, and each offset is the middle of the
   two thresholds, so hysteresis no longer enters the sigma (it is measured and modelled on
   its own: 1.4 to 2.9 mV). The model draws the inner slices with the sigma of the inner
   slices and slices 1 and 15 with their own (``offset_sigma_mv`` and
   ``offset_sigma_outer_mv``).

Marginal samples on the 102 MHz record
--------------------------------------

Symptom
   The model read 0.085 bit away from the transistors on the 102 MHz record at ss_hot.
Cause
   The slices have hysteresis (2.9 mV at ss_hot): L2's coupling into L1 moves the threshold
   toward the last decision.
Fix
   The offsets deck measures the hysteresis, and the model pushes L1 toward L2's state when it
   decides. The difference fell to 0.035 bit.

Regeneration from a very small level
------------------------------------

Symptom
   The seeds bench failed at one sample with "L1 started regenerating from a small level 0
   times".
Cause
   Slice 8's threshold sat at +4.16 mV, 0.84 mV from the 5 mV step, so L1 started at 0.075 mV.
Fix
   A start below a thirtieth of the lowest step is measured if L1 reaches the upper level
   within the window and left out otherwise. Any other start that stalls still fails.

BIAS_OK under mismatch, on ramps and on supply dips
---------------------------------------------------

Symptom
   Under fixed-seed samples at ss_cold, BIAS_OK never rose on 3 dice of 30 although the bias
   settled. On a 100 ns supply ramp it rose with VDD at 0.82 to 1.25 V while VBN was still at
   0, and on a 10 us ramp it was high with VBN at 0 for 10 ns (tt) to 138.5 ns (ss_cold)
   before its real rise. Its trip lay at 1.572 V at ss_cold with no hysteresis (startup bench
   under samples, the bias block alone on ramps and a DC sweep).
Cause
   - The regulation comparator's offset was a 2:1 width ratio in weak inversion, n Vt ln 2,
     only about 19 mV at -40 C, so random offset cancelled it.
   - Every input of the CMOS NOR read "good" at low supply: the comparators' outputs sat
     under the NOR's thresholds there, and pull-ups to "fail" had no supply to pull with.
   - The replica-drain comparator set the trip, had no hysteresis, and followed the corner.
Attempts
   - A pseudo-NMOS output with a pfet gated from VSS left its node floating at about 0.4 VDD
     between 0.5 and 0.86 V of supply (tt), so BIAS_OK read high with VBN at 0.
   - With the supply divider switched at the bottom, power-down current rose to 106 uA: the
     sense node sat at VDD and the reference tap at VREF, and current ran through the mirror
     diode and both pair devices into the sleep hold.
   - A 4/2 um pfet mirror in the supply comparator put its sense device in triode at ss_cold
     (a pfet threshold of about 1.1 V), a systematic 15 mV offset.
   - With one stage and its output on the VSW/2 side, the regulation term passed for about
     10 ns at every release, even with its offset reversed, while its mirror charged. A
     second stage alone did not cure it, because VSW/2 falls from VREF at release and dragged
     the pair's floating wells to about -0.4 V, so the drain junctions clamped the first
     stage's output low.
   - On the supply dip's 20 ns steps the integration rang at the release and showed a false
     BIAS_OK glitch there.
Fix
   BIAS_OK is now the NAND of four terms, each of which a working stage must drive high:
   active, the injector off, the regulation term and a supply term.

   - The regulation term's offset is the drop on the Y device's degeneration (two unit loads
     carrying half a tail of a fortieth of the replica current), a fixed share of VSW/2 at
     every corner. Its output is on the Y side and drives a second stage pulled up from the
     replica's diode, and about 1 uA of floor current lets the pair decide before the loop
     starts. In circuit the margin is 40.6 to 45.7 mV mean with 9.0 to 10.7 mV sigma over 30
     seeds a corner (a probe study of the bias block), so ss_hot has the fewest sigmas.
   - The supply term compares three fifths of VDD with the VREF divider's 0.90 V tap on a
     tail hung from VBN, so it has current only while the loop drives the tails. Passing, it
     shorts one unit load at the top of its divider, which gives about 36 mV of hysteresis.
     The divider's switch is at the top, so the divider falls to 0 V in power-down. The loop
     regulates down to 1.40 V at ss_cold, so this term sets the trip at every corner.
   - Weak pull-downs mirrored from the floor reference hold a comparator output failing until
     it has current, and sleep holds both outputs low in power-down.
   - An 8/0.5 pfet mirror keeps the supply pair's sense device in saturation at 1.52 V.
   - The dip's BIAS_OK falls are counted only from the dip's start; the release is judged on
     the fine steps of the first run.

   Below about 0.4 V no gate of the kit restores a level at ff_hot (an inverter with its
   input at VDD puts out 0.25 V of 0.3 V), so the bias benches read BIAS_OK as high only
   above half the supply of the same instant and with that supply above 0.5 V.
