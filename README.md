# frameflash

frameflash is a 4-bit, 500 MS/s flash ADC hard macro on SKY130 (sky130A), built in
current-mode logic for the receive path of a burst-mode optical link. It powers down between
bursts and wakes to valid codes within 200 ns, from -40 to 125 C and 1.62 to 1.98 V.

Every CML tail is cut in power-down and restored by a replica-bias loop. The loop's swing
reference is divided from a ground-referenced bench reference (VREF), so the swing does not
move with the supply. Every gate is built from whole numbers of one unit tail (50 uA) and one
unit load (6 kOhm of res_high_po), so each gate swings 300 mV wherever the replica does. Each
slice's preamplifier has two pairs, one comparing VINP with its own tap and one comparing VINN
with the mirrored tap, so there is no dead zone at the outer taps and the input common mode
cancels. Lower-level clocks and XOR inputs come from followers in an isolated p-well with the
body on the source. The replica's four unit tails sit under an LVT cascode whose gate (VCAS)
is held at the lower-level clock high, so they see the latch tails' drain voltage, and the
preamplifier and clock-buffer tails sit under cascodes on the same VCAS. Every tail therefore
runs at the replica's VDS, and the tails' output conductance does not move the swing. The
bias block raises BIAS_OK once its loop regulates and the supply stands above a trip set
against VREF with hysteresis, each term driven high only by a stage that has current. The
sequencer holds READY until its count is reached and BIAS_OK has been high on four SEQCLK
edges in a row, so a supply ramp with EN already high and VREF already at 1.2 V, or a short
BIAS_OK pulse, cannot raise READY before the converter decides.

```
 VINP/VINN ──┬───────────────────────────────────┐
 VREFT ── ladder, 16 segments ── VREFB            │
             │ taps k and 16-k                    ▼
             └──► slice k: preamp ─ L1 ─ L2 ──► T1..T15   (15 slices)
                                                  │
                  encoder: XOR to Gray ─ rank G ─ XOR to binary ─ rank B ──► DP/DN[3:0]
 CLKP/CLKN ── clkbuf ── CKS to L1 and L2, CKE to ranks G and B
 VREF ── bias: divider, replica, OTA, start-up, power-down ── VBN to every tail, BIAS_OK
 SEQCLK, RST_N, EN, WAKE_COUNT[3:0], BIAS_OK ── wake_seq ── PD to the bias, READY
```

## Results

Every figure below comes from the whole `signoff run` of CI on commit "Hysteresis fault on the
bias-good supply term; swapped-tap fault aimed at the model's typical row; pending list after
the CI run; BIAS_OK power-down entry read from 1 ns", which writes
`build/signoff/NAME/report.json` for each configuration. In every run the drawn slice's
extracted netlist fills all fifteen positions (see Slice layout); the ladder, bias, clock
buffer and encoder are simulated from their schematics with estimated wire loads. Mismatch
rows use 30 fixed-seed samples. Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 125 C) and ff_hot (1.98 V, 125 C).

| Row | Limit | Result | Worst corner |
|---|---|---|---|
| codes missing from the eighth-LSB ramp, 500 MS/s | 0 | 0, all sixteen codes at every corner | all |
| transition error, same ramp | at most 0.5 LSB | 0 (below the ramp's 1/16 LSB resolution) | all |
| ENOB, near-Nyquist sine (31 cycles in 64 samples) | at least 3.4 bit | 3.93 | tt only |
| active power at 500 MS/s | at most 40 mW | 32.93 | tt only |
| comparator offset, sigma of 30 samples (slice 8) | at most 10 mV | 3.79 | ff_hot |
| swing of every gate type | 255 to 345 mV | 282 to 306 | ff_hot, ss_cold |
| replica loop phase margin | at least 45 deg | 63.6 | ss_cold |
| bias start-up to 1 % | at most 180 ns | 71.8 | ss_cold |
| supply current in power-down | at most 50 uA | 2.81 | ff_hot |
| READY after EN, WAKE_COUNT 13 | at most 200 ns | 161.1 | ss_cold |
| code error after READY | at most 1 LSB | 0 | all |
| codes missing at 1 GS/s (stretch) | 0 | 0 | tt only |
| model ENOB, same sine record | at least 3.4 bit (3.7 stretch) | 3.66 to 3.94 | ss_hot |
| model ENOB against the transistors' at tt | within 0.3 bit | 0.010 | tt only |
| sequencer bench failures, reset test unknown outputs | 0, 0 | 0 of 23983 checks, 0 | none |
| sequencer setup and hold slack, violations | at least 0 ns, 0 | 4.710 and 0.121 ns, 0 | slow, fast |

The stretch row of 3.7 bit of model ENOB is missed at ss_hot (3.66 bit); it gates nothing.

The offset row is slice 8 alone on one set of 30 mismatch draws. In the same run slices 1 and
15 give 3.92 to 5.71 mV. The same bench gave 5.26 to 6.22 mV at slice 8 on other draws, in the
CI run of the commit "Model bench centres each offset staircase on the slice's own threshold,
so the swapped-tap fault is measured, not refused" (the bias block, which comes before the
slices in the netlist, has gained devices since).

The project's own rows, met in the same run:

- BIAS_OK (bias block alone, bias_good and bias_ramp benches): under 30 samples at ss_cold
  and ss_hot it rises exactly once in every sample, 67.9 to 88.7 ns after power-down release.
  On a slow supply dip it falls at 1.522 to 1.528 V and rises again at 1.559 to 1.565 V (36.0
  to 37.7 mV of hysteresis); under 30 samples at ss_cold the falling trip keeps 72.9 to
  104.1 mV under 1.62 V and the hysteresis is 34.3 to 40.4 mV. On supply ramps from 0 in
  100 ns and in 10 us, with VREF at 1.2 V from the start, it rises exactly once, with VBN at
  99.7 to 101.3 % of its final value. The regulation term keeps 30.0 to 37.2 mV of designed
  margin over the loop's error.
- Wake (wake bench, transistors with the sequencer in the simulator): BIAS_OK rises once,
  READY follows it by 41.8 to 77.2 ns, BIAS_OK stays at the supply from READY on and under
  0.4 mV in power-down. The input runs at 234 MHz (15 cycles in 32 samples), and every code
  after READY equals the code of the same input phase in the run's last record (0 LSB, no
  exact-code error). The bias settles within 86.1 ns on the converter's own VBN net (ss_cold).
- Supply ramp (VDD from 0 in 400 ns with EN and RST_N high and VREF at 1.2 V from the start,
  wake_ramp bench): BIAS_OK rises once, READY 41.8 to 47.4 ns later, and every later code
  equals its last-record code.
- Output timing (ramp bench, 20 fF on each DP and DN line): the four outputs leave 355 to
  461 ps and settle by 492 to 638 ps after the pin clock's falling edge, which leaves a common
  valid window of 91.2 to 93.8 % of the 2 ns period (row 60 %).
- Ramp and 1 GS/s ramp: no sample more than one code from its step's ideal code (sparkles).
- Outer slices: offset sigma of slices 1 and 15 is 3.92 to 4.69 mV and 4.68 to 5.71 mV.
  With the input at -7 and -8 LSB, slice 1's unit tails keep at least 124.5 mV of VDS -
  VDSAT (ss_cold).
- Tail headroom of at least 100 mV on every tail type (least 124.5 mV, ss_cold), each gate's
  swing within 8 % of its own tt value, and the CKS and CKE lines after their followers
  within 8 % of their tt value.
- ENOB of the same sine at every corner: 3.73 (ss_cold), 3.50 (ss_hot) and 3.87 bit
  (ff_hot), against the project's 3.4 bit. A second sine, 13 cycles in 64 samples (102 MHz)
  at -3 dBFS, gives 3.55 to 3.61 bit at every corner.
- Start-up release at 35.5 to 49.9 % of the unit current, CKE ahead of CKS, clock levels and
  encoder codes.

Open in `signoff/pending`, each with its best figure and reason: the 3.8 bit ENOB goal at
ss_cold and ss_hot; the model's agreement with the transistors within 0.1 bit on the 242 MHz
record at ss_cold (0.172) and ss_hot (0.162); slice 1's cascode margin against a 50 mV target
(it runs in triode at tt and the hot corners, 38.4 mV at ss_cold, see the design notes); and
the faster mode, above 1 GS/s, where codes sparkle.

Active power at tt (sine bench, same run), counted as a user pays it: every source at the
power it delivers, with no credit for the power that VREFB absorbs.

| Block | Power (mW) |
|---|---|
| slices (15, every tail summed) | 13.39 |
| encoder (94 unit tails) | 8.74 |
| clock buffer (88 unit tails) | 8.69 |
| bias, with VREF's divider, and leakage | 1.35 |
| ladder, with the power VREFB sinks | 0.76 |
| total | 32.93 |

The clock buffer and encoder are counted as their unit tails at the current of one tail of
each kind in the same run, and the bias as what remains of VDD's current.

Swing under mismatch is held by the swing_mismatch bench (the real bias and clock buffer with
one gate of each type, the slice extracted): every one of 30 samples at tt and ss_cold lies
within 269.7 to 337.4 mV, with a sigma of 9.7 to 13.5 mV a gate type (same CI run).

The crossings of the specification's ranges that the locked corners do not reach run in CI as
`signoff/crossings.toml` (short benches, extracted slice): ss at -40 C with low passives at
1.62 V, ss at -40 C with high passives at 1.98 V, ff at 125 C and 1.62 V with low passives, and
tt with high and with low passives. In the same CI run every gate swings 288.7 to 308.1 mV
there, every tail keeps at least 96.6 mV of VDS - VDSAT (slice 1's unit tails at -8 LSB at
ss, -40 C, 1.62 V, low passives; row 90 mV), the bias settles within 59.2 ns, releases at 31.8
to 68.0 %, raises BIAS_OK within 63.6 ns, keeps 61.1 deg of phase margin, and the encoder
makes no wrong code.

The input common-mode range over which every transition of the eighth-LSB ramp stays within
0.25 LSB is 1.1 to 1.3 V (`make ramp-cm`, extracted slice, tt, run before the outer-slice and
BIAS_OK changes: 0.25 LSB at 1.1 V, 0.125 LSB at 1.3 V, 0.75 LSB at 1.4 V, 1.75 LSB at 1.0 V;
no code is missing at any of them). The ten-seed ramp under mismatch (`make ramp-mismatch`,
same earlier run) shows every code in every seed, with the worst transition 0.125 LSB in
nine seeds and 0.25 LSB in one. Neither study was run again on this commit.

The real-number model (rtl/frameflash_model.sv) takes its fifteen thresholds, track path, L1
regeneration and hysteresis, clock-to-output delay, bias settling and BIAS_OK release from
block benches of the extracted slices on the real ladder and of the bias block at the same
corner (the `model` bench, python/model.py). No parameter comes from a record that the model
is compared on: they come from a slow triangle, fast ramps, steady levels, staircases under
mismatch, a power-down release and a full-scale sine at 211 MHz (the table in
python/model_fit.py). In the same CI run the model gives 3.94, 3.90, 3.66 and 3.88 bit at tt,
ss_cold, ss_hot and ff_hot on the sine bench's 242 MHz record against the transistors' 3.93,
3.73, 3.50 and 3.87 (locked agreement at tt 0.010 bit, within 0.3), and 3.58, 3.58, 3.62 and
3.67 bit on the 102 MHz record against 3.55, 3.61, 3.59 and 3.58, which no fit has seen. Its
offset draws use the sigma that its offsets deck measures under mismatch at the same corner,
apart for the inner and the outer slices, with the hysteresis taken out. Under three mismatch
seeds at tt (seeds bench) the model given each seed's parameters agrees with the transistors
within 0.027 to 0.072 bit, on 96.9 to 98.4 % of codes. Two swapped ladder taps (a planted
fault) bring it to about 3.0 bit at tt. The sequencer's self-checking bench around the model
(rtl/tb_wake_seq.sv, Icarus) makes 23983 checks with no failure, with BIAS_OK before, with and
after the count, in pulses of one to four SEQCLK edges and falling during a burst; its reset
test leaves no unknown output, and the routed sequencer keeps 4.710 ns of setup and 0.121 ns
of hold slack at the kit's slow and fast corners with a 5 % derate, with no routing, antenna
or unrouted violation (`flow/run.sh`). The datasheet is doc/datasheet.rst.

![Ramp at tt](doc/ramp_tt.png)

`doc/ramp_tt.png` is written by `make demo` (python/demo.py) from the ramp run at tt.

## Slice layout

![Slice layout](doc/slice_layout.png)

The comparator slice is drawn by `layout/slice.tcl` in Magic from the kit's device generators
(`make layout` builds it into `build/layout`, and `make layout-png` draws the picture above). The
cell is 48.32 um wide and 20.18 um high (975.1 um2), so fifteen slices stack at a 20.2 um pitch;
the converter's wire-load estimates follow that pitch. The preamplifier's pairs are
common-centroid rows with a dummy at each end, L1's data and cross-coupled devices share one
interdigitated diffusion, the load bars alternate sides, the ten unit tails stand in one row,
and every device has its own guard ring tied to the one VSS.

`signoff run signoff/slice.toml` checks DRC (the kit's KLayout deck and Magic's full rules), LVS
by netgen, and the preamplifier's gain on the extracted slice at tt, ss_cold and ff_hot (at
least 2; 2.42 at worst in the CI run above). The extraction carries 261.9 fF of wiring
capacitance. A via left out of the VBN column is caught by LVS as a planted fault.

The converter's runs simulate the extracted slice in all fifteen positions. `make pex` takes
signoff's extraction of the slice (`signoff extract`, which matches it to the schematic) and
writes each device's fingers, which share all four nets, width and length, as one kit instance
with `m` and `mult` set to the finger count (python/pex_merge.py): 168 extracted devices become
42, and every extracted capacitor is kept. A merged device whose nets are all labelled is named after them
(gate, drain, source), so benches can probe the slice's devices by name. `mult` is the kit's parameter that scales mismatch by
the whole area of the fingers. signoff/frameflash.toml and signoff/crossings.toml name that
netlist as the slice's extracted netlist; with Magic's finger-by-finger netlist a converter run
took about four times as long. The schematics write every unit tail, the replica's among them,
as the drawn device (two 6/0.3 fingers), since the kit's models give two 6 um fingers less
current than one 12 um device.

## Getting started

The tools the project needs are ngspice 45 with XSPICE, Verilator 5, Magic with the kit's
sky130A set-up, Python 3.11 and `signoff`, the project's sign-off command, which holds every figure to the specification.
The last line of `signoff run` gives the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make demo    # the whole converter at tt on a built-in ramp: prints codes, writes build/demo.png
make test    # Python packages, the sequencer library for d_cosim, and the Python tests
make model   # the model bench at tt (block benches, parameters, the model's records)
make datasheet  # the datasheet's table and plots, from the last whole signoff run
```

`.ci/run` installs what it uses, builds everything from source, runs `make test`, draws and
extracts the slice (`make pex`), runs `signoff run` on every configuration in `signoff/` and prints
`signoff/pending`. On the commit named under Results, crossings and slice end in SIGNOFF PASS
and frameflash in SIGNOFF OPEN, on the pending rows alone (under Results). On 8 cores, on a
clean clone with an empty HOME and nothing else running, it took 16.6 minutes of wall time and
111.7 CPU-minutes (user and system). That is within the 20 minutes of wall time aimed at, and
over the 100 CPU-minutes aimed at, so a machine 1.7 times slower would take about 28 minutes.
A second clean-clone run, on the commit that added these figures, took 17.8 minutes and 117.6
CPU-minutes and ended the same way.
The list `signoff/pending` keeps that as its row ci-cpu-time. What each bench costs in the
same run, as the wall time of its runs (eight runs sharing the cores; the model and seeds
benches run two simulations at once, so they cost more CPU than their wall time):

| Bench | Runs | Time a run (s) | Summed (min) |
|---|---|---|---|
| offset | 30 samples at 4 corners | 7 to 13 | 17 |
| wake_ramp | 4 corners | 171 to 219 | 13 |
| crossings (swing, startup, stability, clocks, encoder) | 5 corners | | 13 |
| wake | 4 corners | 126 to 166 | 9 |
| model | 4 corners | 110 to 140 | 8 |
| ramp | 4 corners | 77 to 106 | 6 |
| seeds | 3 samples at tt | 124 to 139 | 6 |
| bias_good | 30 samples at ss_cold and ss_hot, and 4 corners | 4 to 7 | 4 |
| clocks | 4 corners | 63 to 78 | 4 |
| sine, sine_low | 4 corners each | 40 to 58 | 5 |
| encoder, swing, startup | 4 corners each | 28 to 42 | 5 |
| ramp1g, flow, swing_mismatch, pd, bias_ramp, stability, seq | | | 3 |
| five planted faults | their rows' corners | | 98 s of wall time |

## The model in a system testbench

rtl/frameflash_model.sv has the core's pins: VINP and VINN as reals, the sampling clock, PD,
the four output bits and BIAS_OK. Put it beside wake_seq as on the chip, with wake_seq's PD
on the model's PD and the model's BIAS_OK on wake_seq's:

```systemverilog
real vinp, vinn;
logic clk, seqclk, rst_n, en, pd, bias_ok, ready;
logic [3:0] code;
wake_seq        u_seq (.seqclk, .rst_n, .en, .bias_ok, .wake_count(4'd13), .pd, .ready);
frameflash_model u_adc (.vinp, .vinn, .clk, .pd, .d(code), .bias_ok);
```

With no plusarg it runs with the typical figures of the model bench; `+model_params=FILE`
takes a corner's parameters (the `model_params.txt` that the model bench writes in its run
folder), and `+offset_sigma=0.005 +seed=N` draws random slice offsets
(`+offset_sigma_outer=VOLTS` gives slices 1 and 15 their own sigma). BIAS_OK rises at the
corner's release time after PD falls. Codes are 4'bx (0 in Verilator) until the bias has
settled after PD falls, and follow the sample 1.5 clock periods later. It runs in Icarus (`iverilog -g2012`) and Verilator.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | single supply |
| VINP, VINN | input | CM 1.2 V, 1.0 Vpp differential | analog input |
| VREFT, VREFB | input | 1.45 V, 0.95 V | ladder ends, off in power-down |
| VREF | input | 1.2 V | swing reference and BIAS_OK's supply trip; must stand at 1.2 V before VDD ramps |
| CLKP, CLKN | input | CML | sampling clock |
| SEQCLK | input | CMOS | 100 MHz sequencer clock |
| RST_N | input | CMOS | sequencer reset, asynchronous assert |
| EN | input | CMOS, asynchronous | burst enable, low powers down |
| WAKE_COUNT[3:0] | input | CMOS, static | SEQCLK cycles from bias release to READY; READY also waits for BIAS_OK on four edges in a row |
| READY | output | CMOS | codes are valid |
| DP[3:0], DN[3:0] | output | CML | binary code, valid 1.5 clock periods after sampling |

## Files

| Folder | Contents |
|---|---|
| spice/ | leaf cells ladder, slice, encoder, clkbuf, bias; parents frameflash_core and frameflash |
| rtl/ | wake_seq, its d_cosim wrapper, the real-number model, the sequencer's bench and reset test |
| benches/ | ngspice decks, one a bench; benches/model holds the model bench's deck templates |
| layout/ | the slice's Magic script and the script that draws its picture |
| python/ | codes, DNL, INL and ENOB, the benches' post scripts and the studies' summaries |
| studies/ | the configuration of the studies outside CI (ramp at other common modes, with mismatch, at the crossings) |
| signoff/ | the configurations (converter, crossings, slice), the locked limits and the pending list |
| tests/ | Python tests, their inputs (tests/cases) and planted faults |
| flow/ | the sequencer's OpenROAD flow script, configuration and constraints |
| doc/ | design review, design notes and plots |
