Design review
=============

The plan was reviewed once before any design work, by reading and arithmetic
without simulation, and fixed after the review. A second reading of the fixed
plan added rows 11 to 13. A review of the first circuit, run again in a clean
clone and read as netlists and waveforms, and of the plan for the drawn array
against the kit's files, added rows 14 to 26. A review of the drawn array, each
finding run on the merged extraction before it was kept, and of the plan for
its repairs and the matching bench added rows 27 to 37, and a review of the
switch-gate regulators that the repairs brought, by arithmetic and about 30
short simulations, added rows 38 to 41. Each row names the failing case, its severity, the
fix taken and the test or run that covers it. The last column says whether
that test or run exists in this project now, and "open" where it exists but
the case is not closed yet.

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
     - yes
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
     - project rows function_high_avdd, function_low_avdd, settling_high_avdd and
       settling_low_avdd
     - yes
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
     - in part: the Icarus reset case runs as row logic_reset; the function bench still holds tsel low from its own sources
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
     - yes
   * - 14
     - Every code of the unmerged DC sweep falls back on dynamic gmin stepping,
       single-bit codes included (codes 0 to 8 at tt took 4,822 Newton
       iterations and 90 s), so the 40 linearity runs cannot run in CI.
     - high
     - Mend the DC convergence at its cause, so that each code converges from
       the previous one in about 25 iterations, with no ideal source in place
       of a block. The sweep is now a stepped transient from the previous
       code with no gmin stepping, but it takes about 108 iterations a code,
       so the rows are still outside CI, where all 40 of their runs pass.
     - rows dnl and inl at four corners, the README's cost table
     - yes, open
   * - 15
     - The zout deck solves 256 operating points from scratch, each through
       gmin stepping, 350 to 475 s a corner.
     - medium
     - The same mend, each code from the previous code's solution. ngspice
       clears the solution between analyses, and Newton cannot settle the
       decoder's logic stages from another code's state, so each code still
       steps gmin, now with a factor of 5 (157 iterations a code instead of
       337). The drawn array's own zout bench starts every node from
       nodesets and takes 7 to 9 iterations a code. The converter's zout
       bench now simulates the 13 codes that give every segment, six check
       codes and the codes where their sum puts each output's extremes, 20
       codes at tt in 1.7 minutes (CI run of 916f911).
     - rows zout and zout_superposition, the cost table
     - yes
   * - 16
     - dac_array_mc gives every unit its own internal nodes, while the
       specification and the drawing share them within a segment.
     - medium
     - A segment's units share na, nc, nca and ncc in dac_array_mc. dac_unit
       brings them out as ports.
     - lvs of dac_array_mc against the drawing
     - yes
   * - 17
     - If the extraction of dac_array keeps the 2,550 drawn devices unmerged,
       every transient costs about three times as much.
     - medium
     - Count the devices of the merged view before building on it, and extract
       it merged from the same layout where the command does not.
     - the cost table, the device counts of both views
     - yes
   * - 18
     - In test mode an off TN holds outn on its drain with vlo on its gate,
       3.1 V of the 3.3 V limit, and the stress bench read only the function
       run.
     - medium
     - The stress bench reads the test-mode run too.
     - stress row at fast_cold
     - yes
   * - 19
     - vsh recovers with about 17.5 ns, so a full-scale step leaves a droop
       that depends on earlier codes, which the nominal SFDR does not show.
     - medium-low
     - The model carries the rail state where its agreement needs it. A smaller
       follower resistance or a faster pull-up is the circuit fix if a row
       moves.
     - row model_agreement at every corner
     - yes; the model leaves vsh out, because it agrees within 0.1 dB at tt without it
   * - 20
     - The README gave a CI time that a clean clone did not reproduce.
     - low
     - Every time in a document names the run that made it.
     - the README's cost table
     - yes
   * - 21
     - The output buses were estimated at 0.03 fF/um, against about 0.063 fF/um
       for a Metal4 line over field and 0.133 over Metal3 in the kit's
       extraction rules, so the extracted buses can take most of the settling
       margin at slow_hot.
     - medium-high
     - An outp and outn pair for every two columns with no Metal3 beneath,
       each thermometer column's branch nodes kept to its own column and led
       straight to its channel, and spaced branch straps. The estimated wire
       loads went once the rows moved onto the extraction.
     - row settling on the extracted array, wiring_fF of dac_array
     - yes
   * - 22
     - Magic extracts every finger as a device, so the unmerged view of the
       drawing holds far more devices than dac_array_mc, and dummies that abut
       the columns join their nodes.
     - medium-high
     - Every dummy terminal on vss, column straps across the ring on metal that
       touches no dummy, binary segments broken apart in the centre columns,
       fingers chosen with the device count in mind, and one linearity sample
       timed on the unmerged extraction before the 40 runs.
     - lvs in both views, the cost table
     - yes
   * - 23
     - A vss bus that collects distributed current bows by I R / 8 at its
       middle, and the 31 to 32 carry compares the centre with the edges, so a
       1.8 mV bow is 0.36 LSB of DNL before any mismatch.
     - medium
     - A vss network on which every segment sees the same drop, with its bow
       under 0.5 mV, and one resistance extraction of the unmerged view as a
       recorded make target.
     - dnl at slow_cold on a resistance extraction, recorded
     - yes, open (the extraction runs, its sweep has not been run)
   * - 24
     - The sfdr bench's tone phase sits on a peak of the ideal SFDR one grid
       step wide, so a model that makes its own tone can miss by 3.6 dB.
     - medium
     - The model replays the bench's code record and sample instants, and the
       sfdr command refuses a model record whose ideal SFDR differs from
       ideal_dbc. comp_gain_db is printed as computed.
     - rows model_agreement and comp_benefit
     - yes
   * - 25
     - SCA and SCB were drawn at 0.2 um, below the kit's 0.30 um minimum for
       sg13_hv_nmos.
     - low-medium
     - SCA and SCB at 0.3 um, SA and SB at 1.5 um to keep the current density,
       then zout and step run again.
     - lvs and the rows on the extracted array
     - yes
   * - 26
     - The bias writes single cap_cmim devices of 9.6 to 100 pF, while the
       kit's MIM PCell is limited to 8 pF a device.
     - low
     - The decoupling is written as arrays of MIM units of 8 pF or less.
     - the bias's own layout, when drawn
     - no (written as units, not drawn)
   * - 27
     - In normal mode every slice's XMTP had its gate on vls, 0.36 to 0.40 V
       below its source on vbt, so the pass PMOS conducted, and the selected
       slice's XMGP did the same in test mode. At ff, 125 C, AVDD 3.0 V and
       DVDD 1.08 V the leak took 72 mV from vbt and lifted vlo by 56 mV.
     - medium
     - The test mux's static shifters take their loads from vbt, so an off
       pass PMOS has its gate on its source. The comments on XMGP, XMTP and TT
       give the measured resistance, load and time.
     - rows mux_off_current, mux_off_gate and their crossing rows, stress
     - yes
   * - 28
     - At that crossing the function error was 0.62 LSB, because under
       sustained full-scale toggling the vsh and vsl followers let the
       switch-gate swing fall from 0.545 to 0.358 V, and it recovered over
       about 100 ns.
     - medium-high
     - vsh and vsl are regulators whose follower current steers a 1:16 mirror,
       vls keeps its follower (design failures, Switch-gate rails under
       sustained toggling). The crossing runs as project rows.
     - rows function_crossing, settling_crossing, switch_swing,
       switch_swing_crossing and the rails_damping rows
     - yes
   * - 29
     - A stiffer gn line (XMGP four times wider) cut gn0's dip at slow_hot from
       40 to 12 mV but lengthened settling from 3.23 to 3.74 ns. Run again on
       the present circuit: 43 to 16.7 mV, 3.236 to 3.723 ns.
     - medium (margin)
     - XMGP stays as drawn. The experiment is recorded in the design failures.
     - row settling
     - yes
   * - 30
     - No row used the block benches, so CI never ran them. array_dc read nodes
       that no longer existed, testmux_dc modelled TN at half its size, and the
       crossed-corner block table was made on the first circuit.
     - medium
     - Every block bench instantiates the present cells with the real bias
       block and runs in CI under a project row. TT stays at half of TN,
       which moves a segment's test current by at most 0.0012 %. The table is
       run again.
     - rows headroom, mux_off_current, mux_off_gate, testmux_change,
       decoder_hold, decoder_setup, driver_crossing, driver_skew and
       rails_damping, crossed-corner table
     - yes
   * - 31
     - The resistance view's code sweep was never finished, so the vss drop's
       effect on DNL is an estimate from sheet resistance.
     - low-medium
     - One sample at slow_cold on the resistance view with the stepped method,
       recorded beside the capacitance view's.
     - make rc-extraction, recorded
     - no (pending row array-rc-extraction)
   * - 32
     - The matching sweeps run on the schematic of dac_array_mc rather than on
       the unmerged extraction, and no CI run checks matching.
     - high
     - Mismatch runs on the unmerged extraction regrouped into the schematic's
       devices, the full sweep recorded outside CI, and a segment-current bench
       in CI at 10 samples and four corners with its superposition error as a
       project row.
     - make linearity, the segment bench's row
     - no (pending rows dnl, inl and linearity-extracted)
   * - 33
     - A headroom row written from @device values would fail, because the
       merged extraction renumbers its devices and signoff run has no
       schematic option.
     - high
     - The outputs are lowered from their lowest operating level until the
       full-scale differential current falls by 0.1 %, with each stage's vds
       from named nets.
     - row headroom
     - yes
   * - 34
     - The new rows add about 70 CPU minutes, and the 40 full sweeps would add
       120 more.
     - medium-high
     - zout first (20 codes a corner instead of 256), the locked matching rows
       in CI only if their sweeps fit, segment codes ordered to switch few
       segments a step.
     - the cost table from each landing's run
     - yes, open (the segment bench is not built)
   * - 35
     - An analog_dbc read from the transient's first clock edge includes code 0
       from the operating point and a window that is not periodic, 42.0 to
       46.3 dBc against 48.9 to 53.2 dBc from the record's first edge.
     - medium
     - The window is the 128 periods from the clock crossing at the record's
       first edge, a test refuses a window that includes edge 0, and one run at
       ngspice's default trtol at slow_hot records the difference.
     - the analog_dbc row and its tests
     - no (not built)
   * - 36
     - Codes 32 and 128 are basis codes of the segment bench, so as check codes
       they test nothing, and a quadratic error is largest where neither part
       is small.
     - low-medium
     - Check codes 31, 127, 159, 223 and 255 and an interior pattern, a basis
       code read twice from different histories, one run at reltol 1e-5.
     - superposition rows
     - yes for zout (check codes 31, 127, 159, 170, 223 and 255), no for the
       segment bench
   * - 37
     - zout solved 256 operating points at every corner, 41 of CI's 177 CPU
       minutes, while a code's output admittance is the sum of its segments'.
     - medium (cost)
     - The zout bench simulates the basis codes, check codes and the codes
       where the sum puts each output's extremes, and zout_superposition holds
       its method.
     - rows zout and zout_superposition, the cost table
     - yes
   * - 38
     - With 1:20 mirrors a mirror diode's threshold mismatch moves the ratio by
       3.6 % (XDH) and 7.6 % (XDL) a sigma, and at +3 sigma the regulators'
       impedance peaks reach 1.37 to 1.39 at fast_cold, past rails_damping's
       1.25. vsl fails from about 1.5 sigma.
     - medium
     - 1:16 mirrors, with vsl's diode resting at 16 uA. A row on the peak with
       10 fixed-seed mismatch samples and a row at the crossing.
     - rows rails_damping, rails_damping_crossing and rails_damping_mismatch
     - yes
   * - 39
     - One cascode unit (XCH) carrying up to 17 units of current pulled yh
       down, so XBH left saturation at 0.41 mA of load at the crossing, and vsh
       collapsed at 1.4 to 1.5 mA rather than the 2.7 mA that its comment gave.
     - low-medium
     - XCH is four units, which keeps XBH saturated to 1.9 mA of load.
     - rails_step's droop and swing figures, switch_swing
     - yes
   * - 40
     - The vls follower's 40 gates sat on vgsh, so a 0.5 mA step on vls dipped
       vgsh by 9.6 mV and vsh by 10.3 mV, and full-scale toggling dipped vgsh
       by 18 mV.
     - low
     - vls's follower takes its gate from its own copy of vgsh (XPGS, XM0G,
       XCGS), fed by one more XPS unit.
     - rails_step, switch_swing
     - yes
   * - 41
     - The XUH comment, the datasheet's power section and the rails_step
       bench still described earlier netlists.
     - low
     - Comments made true, the datasheet's power figures taken from the CI
       run of the final circuit.
     - the datasheet regenerated from CI
     - yes
   * - 42
     - The datasheet gave 0.1 % pad readings at 50 MHz tclk; vlo and vbt
       recover for longer than a slot, so b0 read alone fails 1 %.
     - medium
     - Datasheet corrected: hold tclk for settled readings.
     - testmux, testmux_dc
     - yes
