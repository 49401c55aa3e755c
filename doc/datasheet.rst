frameflash: 4-bit 500 MS/s CML flash ADC with fast power-down
============================================================

General description
-------------------

frameflash is a 4-bit flash analog-to-digital converter hard macro on SKY130 (sky130A), built
in current-mode logic for the receive path of a burst-mode optical link. It converts at
500 MS/s and powers down between bursts; a wake-up sequencer on a 100 MHz clock releases its
bias and raises READY when codes are valid, within 200 ns over -40 to 125 C and a 1.62 to
1.98 V supply. A replica-bias loop sets every CML tail from a ground-referenced swing
reference, so the 300 mV swing holds over supply and temperature without trim.

- 4 bits, 1.0 V peak-to-peak differential full scale (62.5 mV LSB), 50 ohm source
- 500 MS/s; every code present at 1 GS/s at typical (stretch figure)
- ENOB 3.9 bit at near-Nyquist input, typical (3.5 bit at the slow, hot corner)
- about 33 mW at 500 MS/s, under 3 uA in power-down
- READY 151 to 161 ns after EN with the count used in test (13), and never before the bias
  block's BIAS_OK has held for four SEQCLK edges, so a supply ramp with EN already high and
  VREF already at 1.2 V cannot raise it early
- outputs valid for over 90 % of the 2 ns period at every corner, with 20 fF on each DP and
  DN line
- one comparator slice 48.32 x 20.18 um, fifteen on a 20.2 um pitch

Every figure in this datasheet comes from simulation; nothing has been measured on silicon.
Unless a line says otherwise, figures come from the whole ``signoff run
signoff/frameflash.toml`` of CI named in the README's results, at the four corners tt
(1.80 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V, 125 C, high passives)
and ff_hot (1.98 V, 125 C, low passives). Transistor runs simulate the drawn slice's extracted
netlist in all fifteen positions and the other analog blocks as schematics with estimated wire
loads; model figures come from the real-number model with parameters taken from the blocks
at the same corner.

Block diagram
-------------

::

    VINP/VINN ──┬─────────────────────────────────┐
    VREFT ── ladder, 16 segments ── VREFB          │
                │ taps k and 16-k                  ▼
                └──► slice k: preamp ─ L1 ─ L2 ──► T1..T15   (15 slices)
                                                   │
                     encoder: XOR to Gray ─ rank G ─ XOR to binary ─ rank B ──► DP/DN[3:0]
    CLKP/CLKN ── clock buffer ── CKS to L1 and L2, CKE to ranks G and B
    VREF ── bias: divider, replica, OTA, start-up, power-down ── VBN to every tail
    SEQCLK, RST_N, EN, WAKE_COUNT[3:0] ── wake_seq ── PD to the bias, READY

Each slice's preamplifier compares VINP with tap k and VINN with tap 16-k in two pairs whose
drains cross, so the input common mode cancels and the outer taps have no dead zone. L1
tracks while the clock is high and regenerates from its falling edge; L2 holds it for the
encoder. The encoder turns the thermometer code into Gray code with XOR gates, latches it in
rank G, turns it into binary and latches it in rank B.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - single supply
   * - VINP, VINN
     - input
     - common mode 1.1 to 1.3 V, 1.0 V peak-to-peak differential
     - analog input
   * - VREFT, VREFB
     - input
     - 1.45 V, 0.95 V
     - ladder ends; the bench references are switched off in power-down
   * - VREF
     - input
     - 1.2 V
     - swing reference and BIAS_OK's supply trip; must stand at 1.2 V before VDD ramps
   * - CLKP, CLKN
     - input
     - CML, 300 mV single-ended, high at VDD - 0.15 V
     - sampling clock, 500 MHz
   * - SEQCLK
     - input
     - CMOS
     - sequencer clock, 100 MHz
   * - RST_N
     - input
     - CMOS
     - sequencer reset, asynchronous assert
   * - EN
     - input
     - CMOS, asynchronous
     - burst enable; low powers the converter down
   * - WAKE_COUNT[3:0]
     - input
     - CMOS, static while EN is high
     - SEQCLK cycles from bias release to READY
   * - READY
     - output
     - CMOS
     - codes are valid
   * - DP[3:0], DN[3:0]
     - output
     - CML, 300 mV
     - binary code, MSB first, 1.5 clock periods after sampling; changes while the clock
       is low and holds while it is high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Input common mode (every transition within 0.25 LSB)
     - 1.1
     - 1.2
     - 1.3
     - V
   * - Sampling clock
     -
     - 500
     -
     - MHz
   * - SEQCLK
     -
     - 100
     -
     - MHz

Electrical characteristics
--------------------------

Limits are the specification's and the project's own rows; min and max are taken over the
corners at which the row runs, and the tt column is the typical corner's value (a range where
one run prints several values, such as one swing for each gate type). The table is written by
``make datasheet`` (python/datasheet.py) from the CI run's ``spec/values.csv``.

.. include:: datasheet_table.rst

Notes on the table:

- The comparator offset is slice 8 alone on one set of 30 mismatch draws. In the same run
  slices 1 and 15 give 3.92 to 5.71 mV. The same bench gave 5.26 to 6.22 mV at slice 8 on
  other draws, in the CI run of the commit "Model bench centres each offset staircase on the
  slice's own threshold, so the swapped-tap fault is measured, not refused" (the bias block,
  which comes before the slices in the netlist, has gained devices since).
- The transition error of 0 LSB means that every transition lies within the ramp's 1/16 LSB
  resolution of its ideal place.
- The code error after READY is each code against the code of the same input phase in the
  run's last record, long after the bias has settled (wake bench, 234 MHz input).
- The sequencer's slacks are at the kit's slow (ss, -40 C, 1.60 V) and fast (ff, -40 C,
  1.95 V) standard-cell Liberty, the nearest the kit has to the specified range; no Liberty
  covers 125 C.

Wake-up timing
--------------

.. image:: wake_tt.png

EN is synchronised in two SEQCLK flops; PD falls straight from the second, 20 to 30 ns after
EN rises, and the bias starts. The bias block raises BIAS_OK once the start-up has released,
the loop regulates (Y within about 40 mV of VSW/2, the replica at about 78 % of its current or
more) and the supply stands above its trip. BIAS_OK rises 41.9 to 77.1 ns after release (88.7
ns at worst over 30 mismatch samples at ss_cold) and falls within 0.6 ns of PD rising. READY
rises WAKE_COUNT SEQCLK cycles after PD falls or on the fifth SEQCLK edge after BIAS_OK rises,
whichever is later, and falls with EN.

.. list-table::
   :header-rows: 1

   * - Condition
     - READY
     - PD
   * - BIAS_OK high before the count ends
     - rises WAKE_COUNT cycles after PD falls (with PD for a count of 0)
     - follows EN
   * - BIAS_OK high after the count ends
     - rises on the fifth SEQCLK edge after BIAS_OK rises, once four edges in a row have
       found it high after its synchroniser
     - follows EN
   * - BIAS_OK high for fewer than four edges
     - stays low
     - follows EN
   * - BIAS_OK falls while EN is high
     - falls on the second SEQCLK edge after it, and rises again on the fifth edge after
       BIAS_OK returns; the count keeps running
     - stays low
   * - BIAS_OK never rises
     - stays low
     - follows EN
   * - EN falls
     - falls on the edge on which PD rises
     - rises on the second SEQCLK edge after EN falls
   * - EN low for one cycle while waking, or RST_N low
     - low; the count restarts
     - high for that time

A BIAS_OK low shorter than a SEQCLK cycle that falls between two edges is not seen. A change
of BIAS_OK inside a flop's setup window can move READY by one cycle.

The wake bench (transistors, the sequencer's logic in the simulator) runs with WAKE_COUNT 13
and a 234 MHz input (15 cycles in 32 samples): READY comes 151.0 to 161.1 ns after EN, BIAS_OK
having risen 41.8 to 77.2 ns before it, and every code after READY equals the code of the
same input phase in the run's last record at every corner. CKS falls about 300 ps (387 ps
at ss_hot) after the pins' clock, and the slices decide on the input 237 to 277 ps before CKS
falls (the track delay, fitted on the last record as a sine fit finds its phase). Output
timing and the aperture delay at each corner:

.. include:: datasheet_timing.rst

Clock-to-output and the valid window are taken on the eighth-LSB ramp with 20 fF on each DP
and DN line; a heavier load slows the outputs' edges, so it delays them and narrows the window.
Clock-to-output runs from the pin clock's falling edge to each output standing beyond half its
settled level (max), and from the next edge to the first output leaving that level (min).
From the wake runs, the least count after which every later sample is within 1 LSB:

.. include:: datasheet_wake.rst

Because READY also waits for BIAS_OK, a count below the recommended one cannot raise READY
before the bias regulates. 13, the count that CI runs, leaves the bias settled within 1 %
before READY at every corner and is the recommended setting.

Supply ramp
-----------

BIAS_OK's supply term compares three fifths of VDD with the 0.90 V tap of VREF's divider, so
its trip is a supply voltage only while VREF stands at 1.2 V. With VREF at 1.2 V, BIAS_OK
trips on the supply with hysteresis: it falls as VDD drops through 1.522 to 1.528 V and
rises again at 1.559 to 1.565 V (36 to 38 mV of hysteresis; bias_good bench, every corner).
Under 30 mismatch samples at ss_cold the falling trip stays 72.9 to 104.1 mV under the 1.62 V
floor and the rising one at or under 1.584 V. On supply ramps from 0 in 100 ns and in 10 us
with the block enabled and VREF at 1.2 V from the start, BIAS_OK rises exactly once, with VBN
at 99.7 to 101.3 % of its final value (bias_ramp bench). With EN and RST_N high and VREF
already at 1.2 V while VDD ramps from 0 in 400 ns, the converter raises BIAS_OK once, READY
follows 41.8 to 47.4 ns later, and every code after it equals the code of the same phase in
the run's last record (wake_ramp bench, every corner). A supply ramp with EN already high
therefore cannot raise READY early only with VREF already at 1.2 V: with VREF rising with VDD,
three fifths of VDD stays above the tap, so BIAS_OK can rise below the 1.62 V floor and does
not hold READY low. No bench ramps VREF.

Power-down entry and exit
-------------------------

EN low drops READY and raises PD together, on the second SEQCLK rising edge after EN falls
(EN passes the same two synchroniser flops). PD pulls every tail gate (VBN) to VSS, opens the
swing divider, turns the start-up, the OTA's floor and the bias-good comparators off and
holds BIAS_OK low; only leakage remains (0.22 uA at tt, 2.81 uA at ff_hot). The ladder's bench references are
switched off by the system. EN low for one cycle during a wake restarts the count, and so
does a reset. On exit the start-up injects current into the replica until it carries 30 to
75 % of its final value, then releases; the loop settles within 1 % in at most 71.8 ns on
the bias block alone and 86.5 ns on the converter's own VBN net.

Power
-----

Active power is every source's delivered power at 500 MS/s, with no credit for the power that
VREFB absorbs: 32.9 mW at tt (sine bench). By block at tt:

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
   * - slices
     - 13.39
   * - encoder
     - 8.74
   * - clock buffer
     - 8.69
   * - bias, with VREF's divider
     - 1.32
   * - ladder, with the power VREFB sinks
     - 0.76

The slices' tails are summed one by one; the encoder and clock buffer count their unit tails
at the current of one tail of each kind, and the bias takes what remains of VDD's current.

Input common mode
-----------------

Both pairs of a slice see the input common mode, and the cascoded tails hold their currents,
so the thresholds move little with it. The eighth-LSB ramp at tt (``make ramp-cm``, extracted
slice) keeps every transition within 0.25 LSB from 1.1 to 1.3 V: 0.25 LSB at 1.1 V and
0.125 LSB at 1.3 V, against 0.75 LSB at 1.4 V and 1.75 LSB at 1.0 V, with no missing code at
any of them.

Spectrum
--------

.. image:: spectrum_tt.png

The 64-sample record of the near-Nyquist sine at tt (transistors, extracted slice), and the
model's 4096-sample record of the same frequency (1983 cycles) at tt.

.. image:: transfer_tt.png

The transfer curve, INL and DNL of the eighth-LSB ramp at tt (transistors, extracted slice)
and of the model's 1/64-LSB ramp at tt. The model's ramp gives DNL and INL within 0.031 LSB
at every corner (model bench, signoff sim at each corner).

Using the model
---------------

The real-number model, rtl/frameflash_model.sv, sits beside wake_seq in a SystemVerilog
testbench as the two sit on the chip (the README shows the instances). Its equations:

- the differential input passes the preamplifier, a stage that limits as tanh with its own
  pole and a short pure delay, and L1 while the clock is high, a clipped stage with its own
  pole; both poles come from a clocked full-scale sine at 211 MHz at the corner, apart from
  every record the model is compared on;
- each slice samples a fixed aperture after the clock falls and compares with its own
  threshold, taken from the transistor ladder and slices at the same corner;
- L1 leans toward L2's last decision by the slice's hysteresis, measured on staircases up
  and down;
- L1 regenerates with its time constant (80 to 150 ps) and must reach its decision level in
  the half period it has; a decision that does not is late or wrong, as on transistors;
- the thermometer code passes the XOR encoder's Gray and binary equations with its ranks, so
  a single bubble gives the transistor encoder's answer; the code is out 1.5 periods after
  sampling;
- after PD falls the codes are unknown until the bias settling time of that corner, and the
  output bias_ok rises at the corner's BIAS_OK release time, as the bias block's does.

Parameters: ``+model_params=FILE`` (the file that the ``model`` bench writes at each corner;
without it the typical figures), and ``+offset_sigma=VOLTS +seed=N`` for random slice offsets,
off by default, with ``+offset_sigma_outer=VOLTS`` for slices 1 and 15. The model's figures at
each corner are in the characteristics table and in the model bench's output (``make model``).
Its ENOB over 100 offset draws uses the sigma that its offsets deck measures under mismatch at
the same corner, with each offset taken between a rising and a falling staircase: 5.36 to
6.71 mV for the inner slices and 5.77 to 6.35 mV for slices 1 and 15 in the CI run. Over the
draws the mean is 3.61 bit at ss_hot and 3.82 to 3.85 bit elsewhere, and the least 3.46 bit
(ss_hot). On the second record (102 MHz, -3 dBFS), which no fit has seen, the model lies
within 0.025 to 0.093 bit of the transistors at every corner.

Layout
------

.. image:: slice_layout.png

The comparator slice, drawn in Magic from the kit's device generators: 48.32 x 20.18 um
(975.1 um2), 261.9 fF of extracted wiring capacitance, clean in DRC (the kit's KLayout deck and
Magic's full rules) and LVS.
