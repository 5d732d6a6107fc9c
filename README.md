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

Every figure below comes from one CI run, `.ci/run` in a fresh clone of commit 975ef66 on 8 cores (`signoff run
signoff/tolvex.toml`, all four corners), unless the row says otherwise. The transistor rows simulate the merged
extraction of the drawn array with every other block on its schematic. signoff's table says "met on the schematic"
and its spec/values.csv "schematic" for these runs, because the converter as a whole has no layout yet, although the
netlist of each run holds the merged extraction of dac_array. The row on the drawn array alone comes from `signoff
run signoff/dac_array.toml` in the same run. Limits are the specification's.

| Row | Specification's limit | tt | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|
| function_typ, error against the line through codes 0 and 255 | at most 1 LSB | 0.175 | | | | met |
| function, the same at every corner | at most 1 LSB | 0.175 | 0.145 | 0.223 | 0.144 | met |
| function_supplies, AVDD 3.0 and 3.6 V | at most 1 LSB | | 0.145, 0.147 | | 0.145, 0.144 | met |
| settling, full-scale step to 0.5 LSB from the clk edge | at most 3.5 ns | 2.70 | 2.73 | 3.23 | 2.25 | met |
| settling_supplies, AVDD 3.0 and 3.6 V | at most 3.5 ns | | 2.73, 2.71 | | 2.26, 2.25 | met |
| zout, output impedance spread at 50 MHz, loads removed | at most 15 % | 0.67 | 0.75 | 0.86 | 0.61 | met |
| zout of the drawn array alone | at most 15 % | 0.66 | 0.70 | 0.82 | 0.60 | met |
| testmux, pad current against the TN current, worst segment | at most 1 % | 0.24 | 0.30 | 0.30 | 0.21 | met |
| sfdr, 60.5 MHz, 31 cycles in 128 samples | at least 48 dBc | 61.23 | 61.24 | 61.20 | 61.25 | met |
| power, both supplies, 60.5 MHz full-scale tone | at most 22 mW | 17.24 | | | | met |
| stress, largest hv gate-oxide voltage, function and test-mode runs | at most 3.3 V | | | | 2.963 | met |
| startup, worst bias output 5 us after an AVDD ramp | at most 1 % | 0.025 | 0.041 | 0.014 | 0.0009 | met |
| dnl, code sweep, unmerged array with mismatch, worst of 10 samples | at most 0.5 LSB | (0.151) | (0.168) | (0.119) | (0.178) | open, outside CI |
| inl, the same sweep, end-point fit | at most 1.0 LSB | (0.166) | (0.186) | (0.128) | (0.197) | open, outside CI |
| model_agreement, model against transistors | at most 3 dB | | | | | open, no model |
| logic_bench, logic_reset, flow_drc, flow_setup, flow_hold | 0, 0, 0, 0 ns, 0 ns | | | | | open, no sequencer |
| sfdr124 and comp_benefit (stretch) | 55 dBc, 8 dB | | | | | no model |

The dac_array configuration of that run ended `SIGNOFF PASS`, and the tolvex configuration `SIGNOFF OPEN` with only
the rows of signoff/pending failing. The b4 fault was caught.

function_supplies and settling_supplies are project rows. AVDD and DVDD vary independently, while the locked corners
pair them one way only. stress and startup are project rows too. The worst oxide voltage is on a test cascode in test
mode (tpad at 3.36 V against vlo on its gate), and the bias has no amplifier and no self-biased loop, so start-up is
shown by the ramp alone. The ideal record at the sfdr bench's fixed tone phase gives 61.32 dBc (ideal_dbc), so the
transistor figures sit within 0.13 dB of quantisation.

At slow_hot the step splits into 0.98 ns from the clk edge to the crossing of the t0 switch gates and 2.26 ns from
there to 0.5 LSB, with a vsh droop of 19.8 mV (same CI run). The down step is the slower one, because the top
cascodes' gates kick vbt, which its 39 pF of decoupling holds.

The dnl and inl figures in brackets are the worst of the 10 fixed-seed samples that the rows name (seeds 1 to 10) at
each corner, on the schematic of dac_array_mc. They come from the decks that `signoff sim signoff/tolvex.toml
linearity_sweep --corner C --samples 10` writes for commit 975ef66: samples 1 to 4 ran under signoff sim, and samples
5 to 10 ran the same decks through ngspice and the bench's post (python3 -m tolvex.linearity) after the CI run. A run
takes 17 to 21 minutes with eight side by side on 8 cores, so the 40 runs do not fit CI and the rows stay open in
signoff/pending. All 40 runs measured every code with no step failure. The worst dnl is 0.178 LSB (fast_cold, sample
4, at code 160) and the worst inl 0.197 LSB (fast_cold, sample 3, at code 102), against 0.5 and 1.0.

## The drawn array

The unit array is drawn by tools/draw_array.py with the kit's PCells (`make layout`, into build/layout): 16 columns of
16 units, 29.5 by 23.45 um each, inside a ring of dummy units whose terminals are all on vss, 579.5 by 538.2 um
(0.3119 mm2) in all. Each thermometer segment fills the column pair c and 15 - c, and the binary segments share the
centre pair, b0 and b1 at its ends. Within a column the units of a segment share na, nc, nca, ncc, bp and bn by
abutment. The two columns of a thermometer segment keep their own internal and branch nodes, so each column's branch
straps run straight to its own test cascode and branch-P dummy in the segment's channel and only its switch gates and
gn join the other column there. The schematics say the same: dac_array writes each thermometer segment as two column
halves of 16 units, and the drawing labels each half's internal and branch nodes with their schematic names (na0a,
bn6b and so on), so the extraction keeps them. Every pair of columns has its own Metal4 outp and outn buses with no
Metal3 beneath, and vss runs down each column on Metal2 to TopMetal1 trunks.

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
the vss network does to dnl. Its extraction has run (19 CPU minutes, 63,409 resistors and 12,034 capacitors), but its
sweep has not, because the array's DC sweep still falls back on gmin stepping at many codes, nodesets on every node
of the array included (signoff/pending).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). `make test` runs
the unit tests of the measurement code and then `signoff run` on each configuration in signoff/. The configurations run
side by side, and each prints its whole output when it ends. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, the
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

Time of one run at tt in the CI run named under Results, from the times of its run folder's first and last files. Each
run is one ngspice thread. The two configurations ran side by side, so eight to ten runs shared the 8 cores and these
times are close to CPU time. They are a recorded benchmark, not a timed test.

| Bench | One run at tt | Runs in CI | Target |
|---|---|---|---|
| function, 64 periods | 4.9 min | 4, its supply pairs 4, and the b4 fault at tt | 4 min |
| step | 2.2 min | 4 and its supply pairs 4 | 1 to 3 min |
| zout, 256 codes | 10.3 min | 4 | 2 min |
| testmux | 2.3 min | 4 | 1 to 3 min |
| sfdr, 132 periods | 9.5 min | 4 | 8 min |
| stress, function and test-mode runs | 3.6 min (fast_cold, its only corner) | 1 | 1 to 3 min |
| powerup | 0.7 min | 4 | 1 to 3 min |
| linearity_sweep, one sample | 17 to 21 min with eight side by side on 8 cores (25,500 to 31,400 iterations, `signoff sim signoff/tolvex.toml linearity_sweep --samples 10`, schematic) | none, outside CI | 2 min |
| dac_array: DRC, LVS in both views, extraction, zout on the drawn array | DRC 118 s, LVS 33 s, extraction 33 s, zout 85 s for the four corners, 0.9 min a run (signoff's times in the CI run) | 1, zout 4 | 10 min |

The whole CI run took 1,630 s on 8 cores (`.ci/run` in a fresh clone of 975ef66), with 156 minutes of user CPU time, so
on 2 cores it would take about 80 minutes against the 120 that CI allows. The tolvex specification rows took 1,290 s
of it and its fault 306 s, and the dac_array configuration ran beside them. zout still steps gmin at every code,
because ngspice clears the previous solution between analyses and Newton cannot settle the decoder's logic stages
from another code's state, and function and sfdr are long transients of the whole converter whose steps are held at
100 ps by the settling tails that their samples read. The linearity sweep spends about 108 Newton iterations a code
and would need about 4 CPU hours for its 40 runs even at the floor of the method, so it stays outside CI. The design
failures (Operating points of the zout bench, Time steps of the transient benches, Test-mode slots read as a plain
mean, DC sweep convergence) record what was tried, and signoff/pending keeps the cost open.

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
| tools/view_config.py | writes the configurations of make rc-extraction: the resistance extraction of dac_array_mc, and a copy of the tolvex configuration that simulates a given extraction of it |
| signoff/ | the sign-off configurations (tolvex for the converter, dac_array for the drawn array), the locked limits and the pending list |
| doc/ | the design review table, the design failures met, the crossed corners and the layout plot |

## Use

| Command | What it does |
|---|---|
| `make` | regenerates the stimulus files and the unmerged array from their generators |
| `make layout` | draws the unit array into build/layout, extracts it and writes its merged view |
| `make sim` | draws and extracts the array, runs the typical corner of every row bench but the linearity sweep and prints the results table |
| `make test` | unit tests, a check that generated files are current, the layout, and `signoff run` on each configuration |
| `make linearity` | the stepped code sweep of the unmerged array with mismatch, 100 samples at tt unless LINEARITY_SAMPLES (2 or more, as signoff sim refuses 1) and LINEARITY_CORNER say otherwise (17 to 21 minutes a sample with eight side by side on 8 cores) |
| `make rc-extraction` | the unmerged array extracted with resistance, and the array's own code sweep at slow_cold on it and on the capacitance-only view |
| `make layout-png` | the layout plot in doc/ |

The tools come with the design machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT,
KLayout's Python module (in $PYTHON_EXE), Magic and netgen, and signoff. Python 3 with NumPy runs the measurement code,
and pytest its tests.
