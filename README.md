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
body on the source.

```
 VINP/VINN ──┬───────────────────────────────────┐
 VREFT ── ladder, 16 segments ── VREFB            │
             │ taps k and 16-k                    ▼
             └──► slice k: preamp ─ L1 ─ L2 ──► T1..T15   (15 slices)
                                                  │
                  encoder: XOR to Gray ─ rank G ─ XOR to binary ─ rank B ──► DP/DN[3:0]
 CLKP/CLKN ── clkbuf ── CKS to L1 and L2, CKE to ranks G and B
 VREF ── bias: divider, replica, OTA, start-up, power-down ── VBN to every tail
 SEQCLK, RST_N, EN, WAKE_COUNT[3:0] ── wake_seq ── PD to the bias, READY
```

## Results

Every figure below comes from the schematic (no block is drawn yet), in the whole
`signoff run signoff/frameflash.toml` of CI, which writes `build/signoff/frameflash/report.json`.
Mismatch rows use 30 fixed-seed samples. Corners are tt (1.80 V, 27 C), ss_cold (1.62 V,
-40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C).

| Row | Limit | Result | Worst corner |
|---|---|---|---|
| codes missing from the eighth-LSB ramp, 500 MS/s | 0 | 0, all sixteen codes at every corner | all |
| transition error, same ramp | at most 0.5 LSB | 0 (below the ramp's 1/16 LSB resolution) | all |
| ENOB, near-Nyquist sine (31 cycles in 64 samples) | at least 3.4 bit | 3.96 | tt only |
| active power at 500 MS/s | at most 40 mW | 28.3 | tt only |
| comparator offset, sigma of 30 samples | at most 10 mV | 5.8 | ff_hot |
| swing of every gate type | 255 to 345 mV | 257 to 338 | ff_hot, ss_cold |
| replica loop phase margin | at least 45 deg | 62.9 | ss_cold |
| bias start-up to 1 % | at most 180 ns | 82.5 | ss_cold |
| supply current in power-down | at most 50 uA | 1.16 | ff_hot |
| READY after EN, WAKE_COUNT 13 | at most 200 ns | 151.1 | ss_cold |
| code error after READY | at most 1 LSB | 1 | tt |
| codes missing at 1 GS/s (stretch) | 0 | 0 | tt only |

The code errors of 1 LSB after READY are decisions on samples within about 0.1 LSB of a threshold,
at the peaks of the test sine. The project holds further rows of its own (tail headroom, bias
settling to 100 ns, clock levels and lag, encoder codes, and each gate's swing against its
own typical value). The model, the sequencer's bench, reset test and flow, and the slice
layout are not built yet. `signoff/pending` lists every open row and part with its reason.

![Ramp at tt](doc/ramp_tt.png)

`doc/ramp_tt.png` is written by `make demo` (python/demo.py) from the ramp run at tt.

## Getting started

The tools the project needs are ngspice 45 with XSPICE, Verilator 5, Python 3.11 and
`signoff`, the project's sign-off command, which holds every figure to the specification.
The last line of `signoff run` gives the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make demo    # the whole converter at tt on a built-in ramp: prints codes, writes build/demo.png
make test    # Python packages, the sequencer library for d_cosim, and the Python tests
```

`.ci/run` installs what it uses, builds everything from source, runs `make test`, runs
`signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | single supply |
| VINP, VINN | input | CM 1.2 V, 1.0 Vpp differential | analog input |
| VREFT, VREFB | input | 1.45 V, 0.95 V | ladder ends, off in power-down |
| VREF | input | 1.2 V | swing reference |
| CLKP, CLKN | input | CML | sampling clock |
| SEQCLK | input | CMOS | 100 MHz sequencer clock |
| RST_N | input | CMOS | sequencer reset, asynchronous assert |
| EN | input | CMOS, asynchronous | burst enable, low powers down |
| WAKE_COUNT[3:0] | input | CMOS, static | SEQCLK cycles from bias release to READY |
| READY | output | CMOS | codes are valid |
| DP[3:0], DN[3:0] | output | CML | binary code, valid 1.5 clock periods after sampling |

## Files

| Folder | Contents |
|---|---|
| spice/ | leaf cells ladder, slice, encoder, clkbuf, bias; parents frameflash_core and frameflash |
| rtl/ | wake_seq and its d_cosim wrapper |
| benches/ | ngspice decks, one a bench |
| python/ | codes, DNL, INL and ENOB, and the benches' post scripts |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | Python tests and planted faults |
| doc/ | design review, design notes and plots |
