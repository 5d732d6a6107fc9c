Design failures
===============

Each failure met while the first cut was built, with its cause and the fix.
Figures are from the schematic, simulated by
``signoff sim signoff/tolvex.toml BENCH --corner CORNER`` with the bench and
corner named beside them.

Complementary current 6.3 % low
-------------------------------
A one-finger 6 um M0 against a 1.2 um MC0 gave a complementary current 6.3 %
below one fifth (array_dc, tt), because narrow devices carry less current per width.
M0 is now drawn as five 1.2 um fingers, and the ratio is 0.2000.

Wire loads that did not follow m
--------------------------------
The kit's cparasitic ignores the instance multiplier of the subcircuit around
it, so the branch and gate wire loads of a 32-unit segment were those of one
unit. Every wire load in dac_unit carries m explicitly.

Unit multiplier lost with both arrays in one deck
-------------------------------------------------
With dac_array and dac_array_mc in one deck, the second definition of
dac_unit made ngspice drop the instance multiplier. dac_unit now declares m
as a parameter and passes it to every device.

Main currents 1 % low from a plain replica
------------------------------------------
A diode-connected M0 replica sat at Vds = Vgs (0.94 V) while M0 in the unit
sits near 0.58 V, so the array carried 1 % less than the reference (array_dc, tt). The bias
replica is cascoded like the unit.

Cascode margin at slow_hot
--------------------------
With vbt at 2.4 V, vsh at 2.0 V and vbc 0.6 V above vbn, M1 kept only 70 mV
above saturation (array_dc, slow_hot). vbc 0.58 V above vbn and the switch level
0.6 V higher raised it to 130 mV.

Level-shifter inputs too weak
-----------------------------
hv NMOS inputs driven from dvdd had 0.27 V of overdrive at the slow corners,
so the cross-coupled stage did not flip at slow_cold and took 2.25 ns at tt
(driver_tran).
The inputs are thin-oxide NMOS under hv cascodes whose gates sit on vsl,
which gives the hv device about 1.4 V of drive. The crossing is 0.37 ns after
the latch clock at tt.

Latch too slow
--------------
Latch input inverters of 0.3/0.6 um could not charge the storage node through
the pass gate quickly, and clock to output was 0.5 ns at slow_cold (driver_tran). At 1/2 um
it is 0.25 ns. The first netlist also had the pass gates' gate and source
swapped, which let q creep for 1.5 ns.

Level-shifter charge on vls
---------------------------
A first stage twice its final size took 11.8 fC a unit from vls on each
transition (driver_tran, tt). A third smaller, it takes 9 fC with the same delay. Even so the
stages draw 0.6 mA from vls with every segment toggling at 250 MS/s, while
the vls follower carried 0.19 mA. The follower now carries 1.26 mA, twice the
worst average draw.

Slow test-mode change
---------------------
A long 0.3/1 um PMOS in the test mux's static shifter made a mode change take
4.6 to 6 ns (testmux_dc). A 0.6/0.5 um PMOS with a 4 um NMOS takes 1.6 to 2.6 ns at tt.

Hold margin and delay cells
---------------------------
With data launched at the falling clock edge and only a buffer after the
gating in each path, x changed 5 ps after lclk fell at fast_cold
(decoder_tran, hold_ns), so a register's clock-to-output delay was all the
hold margin the user had. Eight buffers in each path gave 223 ps (decoder_tran, fast_cold) but added
288 transistors, which cost every transient. One sg13g2_dlygate4sd3_1 and a
buffer in each path give 209 ps at fast_cold and a setup margin of 1.33 ns at
slow_cold.

Decoder skew
------------
The three-high stacks of nor3 and nand3 set a skew of 114 ps at tt across
the twelve outputs (decoder_tran). Stronger gates brought it to 85 ps at tt and 154 ps at
slow_cold.

Operating point failing on floor()
----------------------------------
The DC benches build the code bits with floor() of a swept source. At an
integer argument the derivative of floor is undefined, so every operating
point at a code other than 0 ended in NaN and a failed transient fallback.
The benches read the code 0.001 high, so floor never sits on an integer.

Sparse solver on the unmerged array
-----------------------------------
With every unit its own instance the circuit has 22,700 equations, and the
default sparse solver did not finish one operating point of the linearity deck at tt in 5 minutes. KLU
takes 34 s, and all benches use it.

Time step capped by tstep
-------------------------
ngspice caps the transient step at tstep, so a tstep of 10 ps made the
function and sfdr transients take over 40 minutes at tt. The benches use a
tstep of 100 ps and let the truncation error control set the step at edges.

Transient start at the dc value
-------------------------------
When a PWL source also has a dc value, ngspice starts the transient from the
dc value. The generated data sources therefore take the first code as their
dc value, and the step bench sets them back to code 0 after its two
operating points.

Pad leakage in test mode
------------------------
At slow_hot each off test cascode leaks about 5.6 nA into tpad (testmux_dc), so twelve
of them give about 67 nA against the 78 nA that 1 % of b0 allows. The
testmux measurement takes the pad current of the all-off slot off the pad
current of each segment's slot, as a tester does.

Heavy wiring in the first drawing
---------------------------------
The first drawing carried the TP and TN drains 25 um on Metal1 and packed the
segment straps at 0.6 um pitch. Its extraction gave 566 fF on outp, 437 fF on
bp0 and 414 fF on s0 (``signoff extract signoff/dac_array.toml``). The
switches and top cascodes now sit beside the output lane, and the straps and
channel tracks are spaced wider, which gives 457, 213 and 212 fF. Spreading nc
and ncc took nc0 from 364 to 232 fF.

b0 behind a long bypass
-----------------------
With b0 in the middle of the centre columns its branch nodes ran past eight
rows of other segments and carried 88 fF on bp11, a pole of about 2 ns at
its complementary current (estimate). b0 and b1 now sit at the ends of the
centre columns and reach their channel directly, and bp11 carries 17 fF.

Via arrays against the spacing rules
------------------------------------
The kit's DRC deck refused via arrays larger than 3 by 3 at the minimum
spacing (V2.b1 to V4.b1), via pads of 0.4 um beside neighbouring straps (M2.b)
and a lane bus that ended short of its Via4 cuts (V4.c1). The drawing script
spaces large arrays at 0.29 um, trims the pads and extends the buses.

Settling of the drawn array
---------------------------
On the merged extraction of the drawn array the full-scale step settles in
3.54 ns at tt and 4.66 ns at slow_hot (``signoff sim`` of the step bench with
the array's layout key, extracted array), against 1.95 ns at tt on the
schematic with the first wire estimates. The clock-to-crossing part grows
only from 0.56 to 0.68 ns at tt. The rest is two tails. After a down step,
bp rises by about 160 mV to the level that TP needs at complementary current,
and TP, in moderate inversion at 1.57 uA a unit, charges it slowly: bp0 carries
213 fF of wiring, 45 fF of it to bn0, so the tail has a time constant of about
0.7 ns at slow_hot. A second, smaller tail of the opposite sign follows the
vsh droop, which grows from 14 to 21 mV with the extracted gate lines.

Three changes were tried on the extracted netlist at slow_hot (settle_down
and settle_up from the step bench's record, extracted array):

* level-shifter drive doubled: 4.54 ns, because the crossing moves by 0.1 ns
  only and the tail stays;
* TP and TN at 3 um: 4.30 ns after the down step, 3.9 ns after the up step;
* branch-node wiring halved: 3.90 ns after the down step, 4.04 ns after the up
  step, because the opposite tail is no longer cancelled.

No single change closes the gap, so the transistor rows stay on the schematic,
whose wire estimates from the kit's capacitance per length give 2.59 ns at tt
and 3.53 ns at slow_hot. The row settling stays open with these figures, and
the drawn array needs its branch wiring and the vsh decoupling reworked
before the rows move onto its extraction.

DC sweep convergence
--------------------
Every fallback of the linearity deck costs 400 to 560 Newton iterations,
because ngspice's dynamic gmin stepping starts from zero rather than from the
previous code. The kit's PSP103 model has no voltage limiting, so a code step
that flips a chain of about 15 saturated stages (decoder, delay cell, buffer,
latch, level shifter, switches) moves nodes by tens of volts in the first
Newton steps, and the matrix goes singular at nodes that do not float.
Four routes were tried on codes 0 to 16 at tt (unmerged array, seed 1,
schematic), against 5 fallbacks, 3,881 iterations and 179 s as landed:

* itl2 of 60: 7 fallbacks, 6,140 iterations, 209 s, because failed steps
  cycle rather than converge slowly;
* gshunt of 1e-9 and 1e-11: 16 and 8 fallbacks, 10,727 and 6,398 iterations,
  412 and 247 s, because XRSL's internal node goes singular;
* keeper variants in the latch (keeper stack nodes held through 100 Mohm as a
  diagnostic, a shared-tail keeper, clocked hold devices): 3, 8 and 16
  fallbacks, 89 to 305 s, and no clean circuit form was robust;
* Gray order, one bit a step: 3 fallbacks, 2,707 iterations, 122 s on 17
  codes, but a full sweep at seed 2 reached 147 fallbacks after 44 CPU
  minutes.

None reaches the 2 CPU minutes a sample that the 40 runs in CI need, so dnl
and inl stay open. A continuation that starts its fallback from the previous
solution, or a MOS model with voltage limiting, is what the sweep needs.

Fragile first operating point
-----------------------------
A version of the linearity deck that computed the code through one more
B source, electrically the same circuit, failed its first operating point at
two mismatch seeds after 103,817 iterations (``signoff sim signoff/tolvex.toml
linearity_sweep --corner tt --samples 2``, schematic). The landed deck finds
it, but at other corners or seeds it may not.
