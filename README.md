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

Every figure below comes from the schematic (no block is drawn yet), simulated by `signoff run signoff/tolvex.toml`
at the corner named, with the kit's typical models and passives at tt. The linearity figures come from
two samples of `make linearity` at tt. Limits are the specification's.

| Row | Specification's limit | tt | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|
| function_typ, error against the line through codes 0 and 255 | at most 1 LSB | 0.070 | | | | met |
| function, the same at every corner | at most 1 LSB | 0.070 | 0.065 | 0.076 | 0.073 | met |
| settling, full-scale step to 0.5 LSB from the clk edge | at most 3.5 ns | 1.89 | 2.07 | 2.49 | 1.51 | met |
| zout, output impedance spread at 50 MHz, loads removed | at most 15 % | 0.88 | 0.88 | 1.39 | 0.72 | met |
| testmux, pad current against the TN current, worst segment | at most 1 % | 0.090 | 0.103 | 0.094 | 0.067 | met |
| sfdr, 60.5 MHz, 31 cycles in 128 samples | at least 48 dBc | 61.29 | 61.30 | 61.28 | 61.30 | met |
| power, both supplies, 60.5 MHz full-scale tone | at most 22 mW | 17.24 | (15.58) | (15.53) | (18.97) | met at tt |
| dnl, DC sweep, unmerged array with mismatch | at most 0.5 LSB | 0.111 | | | | open, outside CI |
| inl, the same sweep, end-point fit | at most 1.0 LSB | 0.124 | | | | open, outside CI |
| model_agreement, model against transistors | at most 3 dB | | | | | open, no model |
| logic_bench, logic_reset, flow_drc, flow_setup, flow_hold | 0, 0, 0, 0 ns, 0 ns | | | | | open, no sequencer |
| sfdr124 and comp_benefit (stretch) | 55 dBc, 8 dB | | | | | no model |

The ideal record at the sfdr bench's fixed tone phase gives 61.32 dBc (ideal_dbc), so the transistor figures sit
within 0.04 dB of quantisation. Power at the other corners is printed for information. The step bench splits the
settling at tt into 0.55 ns from the clk edge to the crossing of the t0 switch gates and 1.34 ns from there to
0.5 LSB, with a vsh droop of 14.1 mV. The function span at tt is 640.3 mV against 640 mV nominal.

The dnl and inl figures are the worse of two mismatch samples of the linearity deck at tt (the first two of
`make linearity`, schematic), which gave 0.060 and 0.111 LSB of DNL and 0.110 and 0.124 LSB of INL. The
sweep needs gmin stepping wherever Newton cannot cross a level-shifter flip in one step, so a sample takes 16 to 90
minutes, and the 40 runs that the rows ask for (10 samples at 4 corners) do not fit CI. The rows stay open in
signoff/pending until the sweep is fast enough to run there.

The CI run of this state took 42 minutes (2,510 s) of wall time on 8 cores (`.ci/run` in a fresh clone), of
which the specification rows took 32 minutes and the planted fault 9. Its last line was `SIGNOFF OPEN`.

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

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device; tolvex_top assembles them |
| benches/ | ngspice decks of the specification rows; benches/blocks/ holds the block benches |
| benches/stimulus/ | code records and data sources, generated by `python3 -m tolvex.stimulus` |
| tolvex/ | measurement code (spectrum, linearity, settling, function, test mux, output impedance) and the sfdr bench |
| tests/ | unit tests of the measurement code; tests/faults/ holds the planted faults |
| tools/array_mc.py | generator of cells/dac_array_mc.spice |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failures met |

## Use

| Command | What it does |
|---|---|
| `make` | regenerates the stimulus files and the unmerged array from their generators |
| `make sim` | runs the typical corner of every row bench and prints the results table |
| `make test` | unit tests, a check that generated files are current, and `signoff run` on each configuration |
| `make linearity` | the DC code sweep of the unmerged array with mismatch, 10 samples at tt (16 to 90 minutes a sample) |

The tools come with the design machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under $PDK_ROOT and
signoff. Python 3 with NumPy runs the measurement code, and pytest its tests.
