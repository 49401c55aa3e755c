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

Simulator traps
---------------

- Parameters used inside ``.control`` must be passed with ``.csparam``.
- ngspice's vector minimum is ``vecmin``; ``min`` takes two arguments.
- A transient step limit of 20 ps lands next to a clock breakpoint and aborts the offset and
  ramp benches with "timestep too small". The limit is 17 ps, off the period grid. On the
  ramp at tt this took a run from 330 s (10 ps limit) to 220 s, with the same codes.
- Vectors made with ``let`` belong to the plot that is current, so a check made before
  ``linearize`` is lost after it.
- ``vlnggen`` names its library after the first ``.v`` file it is given; with
  SystemVerilog sources it writes ``.so``, which the Makefile renames.
- A power-down current of tens of nA is flagged by signoff as a possible unit error; the
  pd bench lists ``supply_ua`` as printed as it is.
