# Tolvex

Tolvex is an 8-bit, 250 MS/s differential current-steering transmit DAC on IHP SG13G2 for the baseband I/Q path of a
low-power radio. Every unit carries a complementary source of one fifth of its main current, switched opposite to the
main source, so each output sees exactly one conducting branch per unit at every code and the output impedance does
not follow the code. The main sources total 2.0 mA and the complementary sources 0.4 mA, so the differential output
spans plus and minus 1.6 mA into 200 ohm of rppd per output, with 0.5 pF of next-stage load.

```
 d[7:5] --> decoder 3 to 7 -----+
 d[4:0] --> delay-matched bufs --+--> 12 latches --> 12 level shifters --> unit array --> outp, outn
 clk, ten -> clock gating -------+    DVDD 1.2 V     swing vsl..vsh        7 x 32 + 16,8,4,2,1   200 ohm rppd to AVDD
 iref 100 uA --> bias: vbn vbc vbt vlo vsh vls vsl ----------------------^                        + 0.5 pF next stage
 tclk trst_n ten --> sequencer --> tsel[11:0] --> test mux (gn, gt) --> array test cascodes --> tpad
```

The sequencer is not built yet, so the transistor top (tolvex_top) brings tsel[11:0] out as pins and the benches drive
them.

## Results

Every figure below comes from one CI run, `.ci/run` in a fresh clone of commit 2d310da on 8 cores (`signoff run
signoff/tolvex.toml`, all four corners). Only the planted b4 fault's patch and the documents changed after that
commit. The figures are on the schematic of every block, with the array's wire loads estimated
from the kit's capacitance per length for the drawn floorplan. The row on the drawn array comes from
`signoff run signoff/dac_array.toml` in the same run, on its extraction. Limits are the specification's.

| Row | Specification's limit | tt | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|
| function_typ, error against the line through codes 0 and 255 | at most 1 LSB | 0.092 | | | | met |
| function, the same at every corner | at most 1 LSB | 0.092 | 0.092 | 0.483 | 0.090 | met |
| function_supplies, AVDD 3.0 and 3.6 V | at most 1 LSB | | 0.092, 0.091 | | 0.089, 0.090 | met |
| settling, full-scale step to 0.5 LSB from the clk edge | at most 3.5 ns | 2.59 | 2.73 | 3.53 | 2.01 | missed at slow_hot |
| settling_supplies, AVDD 3.0 and 3.6 V | at most 3.5 ns | | 2.73, 2.71 | | 2.02, 2.01 | met |
| zout, output impedance spread at 50 MHz, loads removed | at most 15 % | 0.69 | 0.70 | 1.15 | 0.56 | met |
| zout of the drawn array alone (extracted) | at most 15 % | 1.43 | 1.47 | 1.78 | 1.33 | met |
| testmux, pad current against the TN current, worst segment | at most 1 % | 0.090 | 0.102 | 0.097 | 0.069 | met |
| sfdr, 60.5 MHz, 31 cycles in 128 samples | at least 48 dBc | 61.29 | 61.29 | 61.24 | 61.29 | met |
| power, both supplies, 60.5 MHz full-scale tone | at most 22 mW | 17.24 | | | | met |
| stress, largest hv gate-oxide voltage, function and test-mode runs | at most 3.3 V | | | | 2.978 | met |
| startup, worst bias output 5 us after an AVDD ramp | at most 1 % | 0.0002 | 0.0003 | 0.0002 | 0.0003 | met |
| dnl, DC sweep, unmerged array with mismatch | at most 0.5 LSB | (0.111) | | | | open, outside CI |
| inl, the same sweep, end-point fit | at most 1.0 LSB | (0.124) | | | | open, outside CI |
| model_agreement, model against transistors | at most 3 dB | | | | | open, no model |
| logic_bench, logic_reset, flow_drc, flow_setup, flow_hold | 0, 0, 0, 0 ns, 0 ns | | | | | open, no sequencer |
| sfdr124 and comp_benefit (stretch) | 55 dBc, 8 dB | | | | | no model |

function_supplies and settling_supplies are project rows. AVDD and DVDD vary independently, while the locked corners
pair them one way only. stress and startup are project rows too. The worst oxide voltage is on a test cascode in test
mode (tpad at 3.36 V against vlo on its gate), and the bias has no amplifier and no self-biased loop, so start-up is
shown by the ramp alone. The ideal record at the sfdr bench's fixed tone phase gives 61.32 dBc (ideal_dbc), so the
transistor figures sit within 0.09 dB of quantisation.

The settling row misses by 34 ps at slow_hot, where the step splits into 0.90 ns from the clk edge to the crossing of
the t0 switch gates and 2.63 ns from there to 0.5 LSB, with a vsh droop of 16.8 mV (`signoff sim
signoff/tolvex.toml step --corner slow_hot`, schematic). The function error at slow_hot (0.48 LSB) was not traced
further. That bench samples 3.5 ns after each edge, which at slow_hot falls inside the step's tail.

The dnl and inl figures in brackets are the worse of two mismatch samples of `make linearity` at tt with the first
circuit (schematic, before the segment's units shared their internal nodes). The sweep falls back on gmin stepping at
many codes, so a sample takes 16 to 90 minutes, and the 40 runs that the rows ask for do not fit CI. The rows stay
open in signoff/pending.

## The drawn array

The unit array is drawn by tools/draw_array.py with the kit's PCells (`make layout`, into build/layout): 16 columns of
16 units, 29.5 by 23.45 um each, inside a ring of dummy units whose terminals are all on vss, 579.5 by 538.2 um
(0.3119 mm2) in all. Each thermometer segment fills the column pair c and 15 - c, and the binary segments share the
centre pair, b0 and b1 at its ends. Within a column the units of a segment share na, nc, nca, ncc, bp and bn by
abutment. The two columns of a thermometer segment keep their own internal and branch nodes, so each column's branch
straps run straight to its own test cascode and branch-P dummy in the segment's channel and only its switch gates and
gn join the other column there. The schematics say the same: dac_array writes each thermometer segment as two column
halves of 16 units. Every pair of columns has its own Metal4 outp and outn buses with no Metal3 beneath, and vss runs
down each column on Metal2 to TopMetal1 trunks.

![unit array](doc/array_layout.png)

signoff/dac_array.toml judges the drawing alone: zero DRC errors, an LVS match for dac_array (segments with m) and
dac_array_mc (every unit an instance), the open-strap fault caught by lvs, and the row zout on the drawn array alone.
The command's own extraction keeps every finger, 7,638 devices (1,518 of them dummy fingers with every terminal on
vss) and 2,403 capacitors, so `make layout` merges the parallel fingers of that extraction into the 228 devices of
dac_array (tools/merge_extracted.py), which signoff checks against the schematic.

The transistor rows of signoff/tolvex.toml simulate that merged extraction of the array, with the other blocks on
their schematics. The linearity sweep still runs on the schematic of dac_array_mc, because the unmerged extraction
would make each of its 40 runs about three times as long (signoff/pending). `make rc-extraction` extracts the unmerged
view with resistance as well and runs the array's own code sweep at slow_cold on both views, to show what the drop on
the vss network does to dnl.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). `make test` runs
the unit tests of the measurement code and then `signoff run` on each configuration in signoff/. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, the
list of rows, cells and faults not met or not built yet, each with its reason. CI prints that list.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| d0 to d7 | input | DVDD | code, offset binary, 255 gives the most positive outp minus outn current |
| clk | input | DVDD | 250 MHz sample clock, the array switches on its rising edge |
| outp, outn | output | AVDD | current outputs, each with 200 ohm rppd to AVDD inside the IP |
| iref | input | AVDD | 100 uA reference current, sourced into the pin from AVDD |
| tpad | inout | AVDD | test pad, held by the tester at mid-scale (AVDD - 0.24 V) |
| ten | input | DVDD | test enable with an on-chip pull-down, forces code 0 and transparent latches |
| tsel0 to tsel11 | input | DVDD | segment select in test mode, driven by the sequencer once it exists |
| avdd, dvdd, vss | supply | | 3.0 to 3.6 V and 1.08 to 1.32 V, independently, one ground |

Data is launched on the falling edge of clk and may change exactly at that edge. The decoder delays it by a delay cell
and a buffer in each path, so that it reaches the latches only after their clock has fallen there (209 ps of margin at
fast_cold from `signoff sim signoff/tolvex.toml decoder_tran --corner fast_cold`, schematic). It must then be stable
0.9 ns before the next rising edge at the pins, because at slow_cold the decoder outputs settle 1.33 ns before the
latch clock rises (same bench) and the latch needs 0.19 ns of setup.

## Simulation cost

CPU time of one run at tt, each from `signoff sim signoff/tolvex.toml BENCH --corner tt -j 1` (schematic, one ngspice
thread), except where the table names another run. The machine was shared with other simulations while these ran, so
the times are up to twice those of a quiet machine. They are a recorded benchmark, not a timed test.

| Bench | CPU a run | Runs in CI | Target |
|---|---|---|---|
| function, 64 periods | about 14 min (two runs in 28 min) | 4, its supply pairs 4, and the function_typ fault at tt | 4 min |
| step | 1.9 min (three runs in 5 min 43 s) | 4 and its supply pairs 4 | 1 to 3 min |
| zout, 256 codes | 15.2 min | 4 | 2 min |
| testmux | 8.0 min | 4 | 1 to 3 min |
| sfdr, 132 periods | 23.1 min | 4 | 8 min |
| stress, function and test-mode runs | 6.0 min (`signoff sim signoff/tolvex.toml stress --corner fast_cold,tt`, analysis time from `rusage all`) | 1 | 1 to 3 min |
| powerup | 0.7 min (analysis time from `rusage all`) | 4 | 1 to 3 min |
| linearity_sweep, one sample | 16 to 90 min (`make linearity`), 179 s for codes 0 to 16 | none, outside CI | 2 min |
| dac_array: DRC, LVS in both views, extraction, zout on the drawn array | DRC 109 s, LVS 40 s, extraction 40 s, zout 211 s for the four corners (signoff's times in the CI run) | 1, zout 4 | 10 min |

The CI run of this state (`.ci/run` in a fresh clone, 8 cores) took 56 minutes until the planted b4 fault, whose patch
no longer applied after the array's ports changed and was mended after that run, so a whole run is about 68 minutes
with one more function run at tt. Other simulations shared the machine for the first 35 minutes of that run. The
specification rows of tolvex took 3,067 s of it. This is past the 30 minutes that CI aims at, and on 2 cores it would
exceed the 120 minutes that CI allows, so the cost stays open in signoff/pending.

zout and linearity pay for gmin stepping that ngspice starts from zero at every operating point it cannot reach
directly, and function and sfdr are long transients of the whole converter. The design failures (DC sweep
convergence) record what was tried. signoff/pending keeps the cost open.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device; tolvex_top assembles them |
| benches/ | ngspice decks of the specification rows; benches/blocks/ holds the block benches |
| benches/stimulus/ | code records and data sources, generated by `python3 -m tolvex.stimulus` |
| tolvex/ | measurement code (spectrum, linearity, settling, function, test mux, output impedance, oxide stress) and the command benches sfdr, testmux and stress |
| tests/ | unit tests of the measurement code; tests/faults/ holds the planted faults |
| tools/array_mc.py | generator of cells/dac_array_mc.spice |
| tools/draw_array.py | the drawing of the unit array, both views, and its plot in doc/ |
| tools/merge_extracted.py | merges the parallel fingers of the unmerged extraction into the merged view |
| signoff/ | the sign-off configurations (tolvex for the converter, dac_array for the drawn array), the locked limits and the pending list |
| doc/ | the design review table, the design failures met, the crossed corners and the layout plot |

## Use

| Command | What it does |
|---|---|
| `make` | regenerates the stimulus files and the unmerged array from their generators |
| `make layout` | draws the unit array into build/layout, extracts it and writes its merged view |
| `make sim` | runs the typical corner of every row bench but the linearity sweep and prints the results table |
| `make test` | unit tests, a check that generated files are current, the layout, and `signoff run` on each configuration |
| `make linearity` | the DC code sweep of the unmerged array with mismatch, 10 samples at tt (16 to 90 minutes a sample) |
| `make layout-png` | the layout plot in doc/ |

The tools come with the design machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT,
KLayout's Python module (in $PYTHON_EXE), Magic and netgen, and signoff. Python 3 with NumPy runs the measurement code,
and pytest its tests.
