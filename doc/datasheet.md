# Tolvex datasheet

Tolvex is an 8-bit, 250 MS/s differential current-steering transmit DAC for the baseband I/Q path of a low-power
radio, on IHP SG13G2. Each of its 255 units carries a cascoded main source and a complementary source of one fifth of
its current, switched opposite to each other, so each output sees exactly one conducting branch per unit at every code.
The outputs are currents into 200 ohm of on-chip rppd per output, for a next stage of about 0.5 pF. A test mode routes
the main current of one segment at a time to a pad, stepped by an on-chip sequencer on the tester clock.

All figures are untrimmed. Unless a figure says otherwise, it comes from the CI run named under Electrical
characteristics, with the unit array as the merged extraction of its drawn layout and every other block on its
schematic. Figures from the model or from a run outside CI say so.

## Block diagram

```
 d[7:5] --> decoder 3 to 7 -----+
 d[4:0] --> delay-matched bufs --+--> 12 latches --> 12 level shifters --> unit array --> outp, outn
 clk, ten -> clock gating -------+    DVDD 1.2 V     swing vsl..vsh        7 x 32 + 16,8,4,2,1   200 ohm rppd to AVDD
 iref 100 uA --> bias: vbn vbc vbt vlo vsh vls vsl ----------------------^                        + 0.5 pF next stage
 tclk trst_n ten --> sequencer --> tsel[11:0] --> test mux (gn, gt) --> array test cascodes --> tpad
```

The three upper code bits drive seven thermometer segments of 32 units (t0 to t6) and the five lower bits drive binary
segments of 16, 8, 4, 2 and 1 units (b4 to b0). Each segment's latch and level shifter drive its switch gates between
vsl and vsh, about 0.6 V apart, so that one switch of each pair is always on. The bias block regulates vsh and vsl, so the swing
stays within 0.1 V of its rest level under sustained full-scale toggling (0.46 V at the least, at fast_cold).

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| d0 to d7 | input | DVDD | code, offset binary; 255 gives the most positive outp minus outn current |
| clk | input | DVDD | sample clock, 250 MHz; the array switches on its rising edge |
| outp, outn | output | AVDD | current outputs, each with 200 ohm of rppd to AVDD inside the IP |
| iref | input | AVDD | reference current, 100 uA sourced into the pin from AVDD |
| tpad | inout | AVDD | test pad, held by the tester at AVDD - 0.24 V |
| tclk | input | DVDD | tester clock of the sequencer, 50 MHz at most |
| trst_n | input | DVDD | sequencer reset, asynchronous, active low |
| ten | input | DVDD | test enable, with an on-chip pull-down |
| avdd, dvdd, vss | supply | | analog and digital supplies, one ground |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD | 3.0 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Sample rate | | 250 | 250 | MS/s |
| iref | | 100 | | uA |
| Load on each output, besides the internal 200 ohm | | 0.5 | | pF |
| tclk | | | 50 | MHz |

AVDD and DVDD may take any values in their ranges independently. The corners of the characterization are:

| Corner | Devices | AVDD | DVDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.2 V | 27 C | typical |
| slow_cold | slow | 3.0 V | 1.08 V | -40 C | worst case |
| slow_hot | slow | 3.0 V | 1.08 V | 125 C | worst case |
| fast_cold | fast | 3.6 V | 1.32 V | -40 C | best case |

## Electrical characteristics

The table below is doc/datasheet/characteristics.md, which `make datasheet` wrote from the CI run of commit 2fc9f56
(`.ci/run` in a fresh clone on 8 cores, `signoff run signoff/tolvex.toml` at the four corners and the crossing). Each row names its
limit in the README's table of results. Rows from transistors simulate the merged extraction of the drawn array with
every other block on its schematic. dnl and inl are not in it, because they run outside CI (Static linearity).

| Row | Min | Typ (tt) | Max | Unit | Source | Corners |
|---|---|---|---|---|---|---|
| zout | 0.6197 | 0.6824 | 0.8669 | % | transistors, extracted array, other blocks schematic | tt, slow_cold, slow_hot, fast_cold |
| settling | 2.194 | 2.649 | 3.196 | ns | transistors, extracted array, other blocks schematic | tt, slow_cold, slow_hot, fast_cold |
| sfdr | 61.27 | 61.29 | 61.3 | dBc | transistors, extracted array, other blocks schematic | tt, slow_cold, slow_hot, fast_cold |
| testmux | 0.09169 | 0.1093 | 0.1093 | % | transistors, extracted array, other blocks schematic | tt, slow_cold, slow_hot, fast_cold |
| power | 16.03 | 16.03 | 16.03 | mW | transistors, extracted array, other blocks schematic | tt |
| function_typ | 0.1029 | 0.1029 | 0.1029 | LSB | transistors, extracted array, other blocks schematic | tt |
| function | 0.1029 | 0.1029 | 0.1818 | LSB | transistors, extracted array, other blocks schematic | tt, slow_cold, slow_hot, fast_cold |
| model_agreement | 0.01709 | 0.02399 | 0.02971 | dB | model against transistors | tt, slow_cold, slow_hot, fast_cold |
| logic_bench | 0 | 0 | 0 |  | RTL in Icarus | tt |
| logic_reset | 0 | 0 | 0 |  | RTL in Icarus | tt |
| flow_drc | 0 | 0 | 0 |  | routed sequencer | tt |
| flow_setup | 6.959 | 6.959 | 6.959 | ns | routed sequencer | tt |
| flow_hold | 0.1202 | 0.1202 | 0.1202 | ns | routed sequencer | tt |
| sfdr124 | 61.83 | 62.86 | 63.47 | dBc | model with mismatch | tt |
| comp_benefit | -0.04864 | -0.04769 | -0.03076 | dB | model | tt, slow_cold, slow_hot, fast_cold |
| stress | 2.947 |  | 2.947 | V | transistors, extracted array, other blocks schematic | fast_cold |
| function_high_avdd | 0.123 |  | 0.123 | LSB | transistors, extracted array, other blocks schematic | slow_cold |
| function_low_avdd | 0.1123 |  | 0.1123 | LSB | transistors, extracted array, other blocks schematic | fast_cold |
| settling_high_avdd | 2.662 |  | 2.662 | ns | transistors, extracted array, other blocks schematic | slow_cold |
| settling_low_avdd | 2.209 |  | 2.209 | ns | transistors, extracted array, other blocks schematic | fast_cold |
| function_crossing | 0.119 |  | 0.119 | LSB | transistors, extracted array, other blocks schematic | fast_cold |
| settling_crossing | 2.945 |  | 2.945 | ns | transistors, extracted array, other blocks schematic | fast_cold |
| switch_swing | 0.464 | 0.5185 | 0.5727 | V | transistors, extracted array, other blocks schematic | tt, slow_cold, slow_hot, fast_cold |
| switch_swing_crossing | 0.4656 |  | 0.4656 | V | transistors, extracted array, other blocks schematic | fast_cold |
| startup | 0.002292 | 0.04213 | 0.04919 | % | transistors, extracted array, other blocks schematic | tt, slow_cold, slow_hot, fast_cold |
| zout_superposition | 0.002365 | 0.003066 | 0.003508 | % | transistors, extracted array, other blocks schematic | tt, slow_cold, slow_hot, fast_cold |
| headroom | 1595 | 2031 | 2438 | mV | transistors, extracted array, other blocks schematic | tt, slow_cold, slow_hot, fast_cold |
| decoder_hold | 209.1 | 307.1 | 493.1 | ps | transistors, schematic | tt, slow_cold, slow_hot, fast_cold |
| decoder_setup | 1103 | 1434 | 1625 | ps | transistors, schematic | tt, slow_cold, slow_hot, fast_cold |
| mux_off_current | 6.053e-08 | 0.0003901 | 0.08101 | nA | transistors, extracted array, other blocks schematic | tt, slow_cold, slow_hot, fast_cold |
| mux_off_current_crossing | 0.6696 |  | 0.6696 | nA | transistors, extracted array, other blocks schematic | fast_cold |
| mux_off_gate | -0.0005252 | -3.82e-06 | -3.78e-08 | mV | transistors, extracted array, other blocks schematic | tt, slow_cold, slow_hot, fast_cold |
| mux_off_gate_crossing | -0.006344 |  | -0.006344 | mV | transistors, extracted array, other blocks schematic | fast_cold |
| testmux_change | 2.772 | 3.609 | 5.301 | ns | transistors, extracted array, other blocks schematic | tt, slow_cold, slow_hot, fast_cold |
| driver_crossing | 59.42 | 59.78 | 60.05 | % | transistors, extracted array, other blocks schematic | tt, slow_cold, slow_hot, fast_cold |
| driver_skew | 10.38 | 26.05 | 44.48 | ps | transistors, extracted array, other blocks schematic | tt, slow_cold, slow_hot, fast_cold |
| rails_damping | 1.028 | 1.033 | 1.039 |  | transistors, extracted array, other blocks schematic | tt, slow_cold, slow_hot, fast_cold |
| rails_damping_crossing | 1.039 |  | 1.039 |  | transistors, extracted array, other blocks schematic | fast_cold |
| rails_damping_mismatch | 1.032 | 1.033 | 1.036 |  | transistors, extracted array, other blocks schematic | tt |

Min and max are taken over every corner, supply condition and mismatch sample of the run. Typ is the value at tt with no condition changed, or the mean of its samples there.

## Dynamic performance

The spectrum below is that of the 128 samples of the sfdr bench at tt, 31 cycles of a full-scale tone (60.5 MHz)
taken 3.5 ns after each clk edge, from the transistors and from the model on the same record. The ideal 8-bit record at
the bench's tone phase gives 61.32 dBc, so the transistor figures of 61.27 to 61.30 dBc over the corners lie within
0.06 dB of quantisation. The samples are taken once the output has settled, so they do not show a transition that
differs between rising and falling codes, and they are not what a spectrum analyser sees of the continuous output.

A full-scale step settles to 0.5 LSB within 2.19 to 3.20 ns of the clk edge over the corners, the slowest at
slow_hot, where 0.98 ns pass from the clk edge to the crossing of the switch gates. The plot shows
the step at each corner and its error against the final level.

![spectrum](datasheet/spectrum.png)

![full-scale step](datasheet/step.png)

## Output impedance

With the loads removed and both outputs held at AVDD - 0.24 V, each output's impedance at 50 MHz is about 4.3 kohm,
mostly the capacitance of the top cascodes' drains and the output buses. Because every unit conducts into both outputs
at every code, it varies by 0.62 to 0.87 % across codes over the corners. The bench simulates the codes that give
every segment's admittance, checks their sum at six codes (within 0.004 %) and simulates the codes where the sum puts
each output's extremes. The plot shows the sum for every code and the simulated codes as dots.

![output impedance](datasheet/zout.png)

## Static linearity

DNL and INL come from a stepped code sweep of the whole converter, each code settled for 50 ns with the clock
high, on the schematic of dac_array_mc, the array with every unit its own instance and its own mismatch draw, and an
end-point fit. The sweep runs outside CI. Over the 10 fixed-seed samples at each corner (commit 975ef66, before the switch-gate rails became regulators) the worst
DNL is 0.178 LSB and the worst INL 0.197 LSB, both at fast_cold. The plot shows the worst of the three samples of
`make linearity LINEARITY_SAMPLES=3 LINEARITY_CORNER=fast_cold` on commit 63b9e08 (DNL 0.141 LSB, INL 0.196 LSB).

![dnl and inl](datasheet/linearity.png)

## Timing at the pins

Data is launched on the falling edge of clk and may change exactly at that edge. The decoder delays it ahead of the
latches, so that it reaches them only after their clock has fallen there. The data must be stable from 1.0 ns before
each rising edge of clk until the falling edge that follows it.

| Parameter | Min | Unit | Run |
|---|---|---|---|
| Setup of d to the clk rising edge | 1.0 | ns | `signoff sim signoff/tolvex.toml decoder_tran --corner slow_hot`, schematic: the latches' inputs settle 1.22 ns before the latch clock rises and the latch needs 124 ps, so d may arrive 0.90 ns before the edge at the pins; 1.0 ns keeps 0.1 ns in hand |
| Hold of d after the clk falling edge | 0 | ns | `signoff sim signoff/tolvex.toml decoder_tran --corner fast_cold`, schematic: 209 ps of margin at the latches |

## Test mode

With ten high, the front end forces code 0 and holds the latches transparent, so test mode depends on neither clk nor
d, and every main current flows into outn. The sequencer then selects one segment a tclk period. In the selected
segment's slot the test mux turns its TN top cascodes off and its test cascodes on, so its main current flows into
tpad while its complementary current stays in outp.

| Slot | tsel | Pad current |
|---|---|---|
| 0, 2, 4 ... 22 | all low | none |
| 2k + 1, k = 0 to 6 | tsel[k] | main current of t_k, 251 uA |
| 15, 17, 19, 21, 23 | tsel[7] to tsel[11] | main current of b4 to b0, 125.5 to 7.8 uA |
| 24 and later | all low | none, until ten falls |

Procedure:

1. Hold tpad at AVDD - 0.24 V and keep iref at 100 uA.
2. With ten low, clock tclk once or pulse trst_n low, so that the sequencer starts from slot 0.
3. Raise ten. The first tclk rising edge with ten high enters slot 0.
4. On each later tclk rising edge the sequencer enters the next slot. Read the outn current at the end of each all-off
   slot and the tpad current at the end of the slot after it. A segment's normal-mode current is the fall of the outn
   current between the two.
5. Lower ten to return to normal mode. tsel is low whenever ten is low.

With the sequencer's RTL stepping the slots inside the transistor simulation, the pad current of each segment, less
that of the all-off slot before it, lies within 0.09 to 0.11 % of the segment's TN current in that all-off slot over
the corners. Selected alone from settled bias lines, b0 and t0 enter and leave test mode within 5.3 ns of their tsel
edges at every corner (testmux_dc). In the sequencer's order each mode change leaves vlo and vbt recovering for longer
than a 20 ns slot, so at a tclk of 50 MHz the readings of step 4 are not settled, and b0's pad current read alone
against its normal-mode current fails the 1 % limit. Where settled readings are needed, hold tclk between edges until
they settle.

## Power

With a full-scale 60.5 MHz tone at 250 MS/s the IP draws 16.03 mW from both supplies at tt, 14.53 to 17.55 mW
over the corners (sfdr bench in the CI run named under Electrical characteristics). The main and complementary
sources draw 2.4 mA through the loads (7.9 mW at 3.3 V). Most of the rest goes to the switch-gate rails: 1.26 mA for
the vls follower and 0.51 mA for the vsh and vsl regulators at rest, by design.

## Layout

The unit array is drawn in common centroid with IHP's PCells: 16 columns of 16 units, 29.5 by 23.45 um each, in a
ring of dummy units, 579.5 by 538.2 um (0.3119 mm2) in all. Each thermometer segment fills a column pair mirrored about
the centre, and the binary segments share the centre pair. The array is DRC clean and matches both of its schematics
in LVS (`signoff run signoff/dac_array.toml`). The decoder, latches, level shifters, bias and test mux are not drawn
yet.

The sequencer, taken through the kit's OpenROAD flow, is 92 cells on a core of 3,266 um2 in a die of about 93 by
93 um. It routes with no violation, and timed alone at the slow and the fast corner with a 5 % derate it has a worst
setup slack of 6.96 ns and a worst hold slack of 0.12 ns at tclk of 50 MHz.

![unit array](array_layout.png)

## Model

model/tolvex_model.sv is a timed real-number model of the converter for Icarus. Each segment steers its main and
complementary current at its own switching instant into two branch nodes, each a voltage state with its capacitance
and its top cascode's current-dependent characteristic, and each output is a parallel R and C whose capacitance and
conductance follow the number of units that conduct main current into it. Every parameter comes from block
simulations at the corner in hand: the bias block's levels, the array's segment currents at the codes that give each
segment, the top cascode's characteristic and branch capacitance from a current injected into a branch node, the
outputs' admittance, and each segment's switching delay and transition from a full-scale step of the whole converter.
On the sfdr bench's own codes and sample instants it gives
61.30 to 61.32 dBc, within 0.11 dB of the transistors at every corner.

Without the complementary sources the same model gives 61.34 to 61.37 dBc, so the comparison shows no benefit in
the sampled SFDR (-0.03 to -0.05 dB). The samples are taken 3.5 ns after the edge, once the slow turn-off of a top
cascode without standing current has decayed to a tail that is linear in the code step, and that makes no harmonic.
The benefit of the complementary sources is the code-independent output impedance above, which the sampled record
barely sees. At 124.0 MHz, 127 cycles over 256 samples, the model with the segment currents of 10 mismatch samples of
dac_array_mc gives 61.83 to 63.47 dBc (ideal record 63.20 dBc).
