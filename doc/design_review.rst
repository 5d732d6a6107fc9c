Design review
=============

The plan was reviewed once before any design work, by reading and arithmetic
without simulation, and fixed after the review. A second reading of the fixed
plan added rows 11 to 13. Each row names the failing case, its severity, the
fix taken and the test or run that covers it. The last column says whether
that test or run exists in this project now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 1
     - At fast_cold (AVDD 3.6 V) full-swing cross-coupled level shifters put
       3.6 V on hv gate oxides, and off cascodes with their gates at vss see
       3.36 V from tpad. The process limits VGS of the hv devices to 3.3 V.
     - high
     - No gate swings from vss to AVDD. The switch drivers run from vls and
       vsh, off cascode gates rest at vlo (about 0.5 V), and hv devices with
       more than 3 V across them are drawn at L of 0.6 um or more.
     - stress bench at fast_cold printing the largest gate-oxide voltage over
       the function run, held to 3.3 V by a project row
     - no
   * - 2
     - The CI estimate left out fault reruns at every corner, the model bench
       and the reltol of 1e-4 that SFDR needs, so on 2 cores CI neared its
       120 minutes.
     - high
     - Cost table with reltol 1e-4, every fault aimed at a short bench,
       sfdr124 samples at tt only.
     - CI wall time recorded in the README beside the results
     - yes
   * - 3
     - M0 sized for 1.4 % unit spread at 27 C grows to about 2 % at -40 C,
       where the mirror holds the current while mobility rises, so 10 to 16 %
       of seed sets miss DNL at that corner.
     - medium-high
     - M0 at 25 to 30 um2 of gate and about 0.3 V overdrive at 27 C, unit
       spread held at 1.4 % where gm/I is highest, headroom rechecked at
       slow_hot.
     - rows dnl and inl at four corners with 10 samples
     - bench only: the sweep runs as make linearity, outside CI
   * - 4
     - The settling budget left out the branch-node pole at complementary
       current and took the latch path too short, so the margin to 3.5 ns is
       0.4 ns or less.
     - medium-high
     - Budget redone with both poles and Liberty delays, TP and TN sized for
       gm at complementary current, short branch wiring.
     - row settling, the step bench printing clock to crossing, crossing to
       settled and the vsh droop
     - yes
   * - 5
     - An inverter between vsl and vsh cannot pull a switch gate down, because
       its NMOS needs about 2.9 V on its gate.
     - medium
     - The output stage pulls up to vsh and down to vsl with hv PMOS devices,
       fed from a cross-coupled stage on vls.
     - rows settling and function at slow_cold and slow_hot
     - yes
   * - 6
     - vsh cannot come from an NMOS follower, and a PMOS follower with only
       its bias current leaves a 7 ns tail after a full-scale step.
     - medium
     - vsh and vls from PMOS followers with current-source pull-ups of at
       least twice the worst average draw, decoupled for under 0.1 LSB at the
       sample. The step reference is an operating point at the final code.
     - step bench (settle_ns, vsh droop) and row sfdr
     - yes
   * - 7
     - The locked corners pair the supplies, but they vary independently. At
       ss, -40 C, 3.6 V and 1.08 V a cross-coupled stage on AVDD can fail to
       flip.
     - medium
     - Switch drivers run from vls, which does not follow AVDD. Project rows
       for function and settling at slow_cold and fast_cold with AVDD at 3.0
       and 3.6 V.
     - project rows function_supplies and settling_supplies
     - no
   * - 8
     - With clk stopped low the latches keep the last code, so a faulty source
       reads 0 % error, and one-hot stepping without an all-off slot gives a
       wrong reference from t1 on.
     - medium
     - ten forces code 0 and transparent latches in the front end, an all-off
       slot comes before each segment, and a pad current more than 20 % from
       nominal gives no value.
     - testmux bench entered after a nonzero code with clk stopped low
     - yes
   * - 9
     - Sequencer registers power up at random with trst_n inactive, and a set
       tsel bit steers a segment to tpad in normal mode.
     - medium
     - tsel is the register ANDed with ten, and ten has an on-chip pull-down.
     - Icarus case with trst_n inactive and ten low, and the function bench
       with the sequencer present
     - no
   * - 10
     - The ideal 8-bit 31/128 record gives 57.4 dBc at the planned phase, and
       every bin aliases some harmonic, so a 54 dBc circuit spur and the
       quantisation spur can sum to 49.5 dBc.
     - low-medium
     - The bench fixes a tone phase whose ideal record reaches 60 dBc and
       prints ideal_dbc. Circuit spurs are budgeted at 60 dBc.
     - sfdr bench, ideal_dbc beside transistor_dbc
     - yes
   * - 11
     - Data launched on the falling clock edge by a register with 0.15 ns
       clock-to-output delay reaches the latches while they are still
       transparent, because their clock comes through gating and buffers. The
       next code then reaches the array about 2 ns early.
     - high
     - The decoder delays the data ahead of the latches so that the hold time
       after the falling edge at the pins is zero at every corner, and the
       benches change d exactly at that edge.
     - function, step and sfdr benches with d changing at the falling edge,
       decoder bench printing the hold margin at the latches
     - yes
   * - 12
     - In a segment's test slot, a TN that keeps 10 % of the main current
       lowers both the pad current and the fall of the outn current by the
       same amount, so comparing the two reads 0 % error.
     - medium
     - The normal-mode reference is the segment's TN drain current in the
       all-off slot before, and the pad current is compared with it.
     - testmux bench and its measurement test with a TN left 10 % on
     - yes
   * - 13
     - A model that has the complementary sources only as currents and output
       R and C shows no gain from them, because the effect they improve (the
       slow turn-off of a top cascode with no standing current) needs a
       branch-node state.
     - medium
     - Each segment's two branch nodes get a voltage state in the model, with
       capacitance and a current-dependent cascode characteristic from block
       simulations with and without the complementary sources.
     - sfdr command figures nocomp_dbc and comp_gain_db (row comp_benefit)
     - no
