Crossed corners
===============

The locked corners pair slow devices with AVDD at 3.0 V and fast devices with
3.6 V, with the passives following the devices. The cases below cross those
pairings. Each block's shortest bench ran once at each case, outside CI, on
the schematic with the wire estimates of the drawn floorplan.

========  ==========================================================
Case      Conditions
========  ==========================================================
a         ss, -40 C, AVDD 3.6 V, DVDD 1.08 V
b         ff, 125 C, AVDD 3.0 V, DVDD 1.08 V
c         ss with rppd and MIM at bcs, -40 C, AVDD 3.0 V, DVDD 1.08 V
d         ff with rppd and MIM at wcs, -40 C, AVDD 3.6 V, DVDD 1.32 V
========  ==========================================================

Cases a and b ran as ``signoff sim signoff/tolvex.toml BENCH`` at slow_cold
and fast_cold with ``--at`` for vdd, temp and dvdd, split by bench because the
command refuses a supply that a deck does not use. Cases c and d ran on a
configuration with the two extra corners that was not committed, because the
locked corners stay as they are. step and function stand in for the blocks
that have no bench of their own at AVDD.

.. list-table::
   :header-rows: 1

   * - Case
     - array_dc
     - bias_op
     - testmux_dc
     - driver_tran
     - decoder_tran
     - step
     - function
   * - a
     - saturation margin 0.235 V, zout spread 0.43 %
     - switch swing 0.644 V
     - enter 1.92 ns, leave 2.94 ns
     - 0.46 / 0.44 ns
     - hold 0.380 ns, setup 1.334 ns
     - 2.712 ns
     - 0.0911 LSB
   * - b
     - 0.136 V, 1.06 %
     - 0.546 V, vsh 1.84 V
     - 1.88 ns, 2.94 ns
     - 0.40 / 0.39 ns
     - 0.373 ns, 1.449 ns
     - 2.848 ns
     - 0.349 LSB
   * - c
     - 0.235 V, 0.64 %
     - 0.532 V
     - 1.89 ns, 2.88 ns
     - 0.457 / 0.435 ns
     - 0.379 ns, 1.335 ns
     - 2.367 ns
     - 0.0911 LSB
   * - d
     - 0.263 V, 0.46 %
     - 0.640 V
     - 1.11 ns, 1.82 ns
     - 0.278 / 0.272 ns
     - 0.210 ns, 1.672 ns
     - 2.371 ns
     - 0.0895 LSB

Every block works at every case, and every figure that a row judges stays
within the specification's limit, so no case became a row of its own. Case b
is the weakest. Its function error is four times its fast_cold value and its
settling takes 2.85 ns, and the same step at ff and 125 C with the corner's own
supplies takes 2.75 ns, so the cause is temperature rather than the supply
pairing. The step leaves a tail with a time constant of about 0.5 ns after
the switches cross, whose cause was not traced at this case.

On the drawn array
------------------

After the transistor rows moved onto the merged extraction of the drawn array,
with TP and TN widened and the vbt decoupling raised, step and function ran
again at every case, outside CI (``signoff sim signoff/tolvex.toml step
function`` at slow_cold with ``--at vdd=3.6`` for case a and at fast_cold with
``--at vdd=3.0 --at temp=125 --at dvdd=1.08`` for case b, and the uncommitted
configuration with the two extra corners for cases c and d, each with the
array's layout key). The block benches were not run again at these cases,
so the table above stands for them as it was, on the first circuit.

.. list-table::
   :header-rows: 1

   * - Case
     - step settle_ns
     - step split (clock to crossing, crossing to settled)
     - vsh droop
     - function error_lsb
   * - a
     - 2.710 ns
     - 0.817 ns, 1.893 ns
     - 18.8 mV
     - 0.147 LSB
   * - b
     - 3.023 ns
     - 0.777 ns, 2.246 ns
     - 21.0 mV
     - 0.620 LSB
   * - c
     - 2.496 ns
     - 0.792 ns, 1.704 ns
     - 20.0 mV
     - 0.150 LSB
   * - d
     - 2.487 ns
     - 0.555 ns, 1.931 ns
     - 18.8 mV
     - 0.145 LSB

Every case meets the specification's limits of 3.5 ns and 1 LSB, so again no
case became a row. Case b stays the weakest: its function error is three to four times
that of the locked corners (0.14 to 0.22 LSB in the CI run of the same
circuit) and its settling is second only to slow_hot (3.23 ns). Its cause was
not traced.
