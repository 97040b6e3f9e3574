KUSL design review
=================

The plan was reviewed before any circuit existed, by reading it against the specification and working
concrete cases through it. A second reading of the plan found one more case (A1). A third reading, of
the first cut's figures and the plan for the drawn core, gave S1 to S6. A fourth, of the changes made
while drawing the core, gave D1 to D5. A fifth, by a reviewer given only the specification, the plan and
the proposal, worked cases through the energy change and a differential set and reset (E1, E2). A sixth
reading, of the drawn and extracted core, gave T1 to T10; the rows T1, T2, T4 to T6, T8 and T9 below are
those that the read path's redraw answers, and their figures come from the clean-clone CI run of commit
5c64575 on 2026-12-24 unless they say otherwise; T3, T7 and T10, on the screens and the decision's flip,
name their own run. A seventh reading, by a reviewer given only the specification, the plan and the
proposal for the flip and the screens, worked cases through that change (U1 to U4, in their own table
below). Each row gives the failing case, its severity, the fix, and the
run that shows the fix now. Rows R and A name the CI run of 2026-12-22 on the schematic; the figures of rows S and D come from
`signoff sim` runs of signoff/kusl.toml on 2026-12-23, on the extracted core, unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by, and result now
   * - R1
     - A plain inverter chain fires 2x earlier at ff_hot than at ss_cold, so either the margin halves
       (about 40 mV) or the read delay passes 2.5 ns.
     - High
     - FIRE is replica-timed: a copy of the reference branch fed from VBP and EN_B trips the delay chain.
     - Rows read_all, read_delay and sensing_margin at all five corners. Met (CI run of 2026-12-22): margin 84-142 mV, read delay 1.41-2.10 ns; FIRE 1.07-1.33 ns after the edge in the timing bench.
   * - R2
     - The converter latches before FIRE when its loop gain passes 1 at cold, and loses gain at 85 °C.
     - High
     - Loop gain set by the width ratio of the cross-coupled pair to the diode loads (1.5), at most 0.9
       at the highest-resistance read.
     - Row converter_loop_gain (frontend bench) at all five corners. Met (CI run of 2026-12-22): 0.70 (ff_hot) to 0.81 (ss_cold).
   * - R3
     - Reference switches on REF alone make REF slower than DEC, a wrong-way difference on P reads.
     - High
     - Legs and switches at the VSS end, an always-on copy of the bypass in the cells' source line, an
       off copy of the parallel leg on DEC.
     - Row reference_balance, C(REF) - C(DEC) from the schematic with estimated wires, and the four
       screen rows at all five corners. Met (CI run of 2026-12-22): -1.3 to -2.0 fF; every screen row met at all five corners. On the extracted core (2026-12-23): -2.9 to -4.2 fF, and every screen row met at the five corners.
   * - R4
     - RD is held, so a read of an equal bit, or the SR latch's power-up state, can pass without a read.
     - High
     - CLR holds RD at 0 until the first FIRE; skewed inverters before the SR latch; readall counts a read
       only when RD crosses in its own cycle, and checks the StrongARM's decision too.
     - The planted fault sr_set_cut (the SR latch's set path cut) must fail read_all. Met (CI run of 2026-12-22): with the fault read_all reads 0 bits at every corner; without it 32.
   * - R5
     - The wake time depended on where the bench put the first clock edge.
     - Medium
     - The wake bench steps the first edge on a 0.5 ns grid and needs an AP and a P cell right there and
       at the next two steps; IBIAS feeds a PMOS diode.
     - Row wake_time at all five corners. Met (CI run of 2026-12-22): 6.7-7.1 ns, first edge 3-3.5 ns after release.
   * - R6
     - A sequencer that moves A and SCR_* on the rising edge changes them inside the read.
     - High
     - Drive A and SCR_* on the falling edge, take Q at edge n + 2.
     - Not built yet: the sequencer is on the list of open items.
   * - R7
     - Decks that include the core's schematic keep simulating it after the core is drawn.
     - High
     - Once drawn, kusl_core is listed with its layout, its leaves leave the list, and the decks include
       only the tile.
     - Rows read_delay, sensing_margin and latch_offset_sigma name the extracted netlist in the sign-off
       report of 2026-12-23 (signoff/kusl.toml lists kusl_core, kusl_sa and kusl_sr with their layouts).
   * - R8
     - The converter pair's mismatch was in no budget and not in the model.
     - Medium
     - Converter pair at most 4 mV referred to DEC/REF, common-centroid; the model's offset is the decision
       path's, from a fixed-seed mismatch run.
     - Rows latch_offset_sigma (the StrongARM alone) and decision_offset_sigma (converter and StrongARM, 7.2 mV), and the model's offset_sigma_mv. After the converter pair and loads went to L 0.39 um: 5.59 mV sigma of 30 samples at tt, met; the StrongARM alone 5.08 mV (clean-clone CI run of 2026-12-23); the model's 8.5 mV comes from its own settled-precharge reads.
   * - R9
     - The energy budget missed the address lines and the replica branch.
     - Low
     - Budget revised.
     - Row energy_per_read at tt. Met (CI run of 2026-12-22): 1.00 pJ at tt.
   * - A1
     - The checkerboard cannot see swapped or reversed address lines: reordering address bits never changes
       the parity, so a tile that computes the wrong function reads 32 of 32. Read in address order, the
       parity also leaves RD still on five reads a pass.
     - High
     - readall reads in Gray order with a lead-in, so successive addresses differ in one bit and RD moves
       on every read; a typical-corner run reads four more tables (bit = A0, A1, A2, A3) and checks every
       value, and the checker decodes the address from the pins at each edge.
     - Row read_address_tables (addrmap bench) at tt. Met (CI run of 2026-12-22): 64 of 64.
   * - S1
     - Extraction eats the read-delay reserve: wire on the latch's inner nets and the replica node.
     - High
     - Tile wire estimates raised to the floorplan's before drawing (ss_cold 2.108 ns on the schematic,
       against the 2.1 ns aim); on the drawn core the replica re-timed twice, the clock buffers, SR
       latch and StrongARM sized for their drawn lines, and the SR latch redrawn shorter.
     - Row read_delay on the extracted core. Missed on the first drawn core (3.41 ns at ss_cold); met at
       every corner after the redraw of T1 (2.29 ns at ss_cold, CI run of 860b0d9).
   * - S2
     - The SR latch's skewed inputs sit near the StrongARM's common-mode plateau, so a small input can
       pulse both set and reset.
     - High
     - A latch bench at +-1, +-3 and +-10 mV at every corner and over 30 samples at tt counts such reads.
       The switching point was kept, with the skewed gates' devices scaled together.
     - Rows latch_small_inputs and latch_small_inputs_mismatch: 0 bad reads at all five corners, and in each of 30 samples at tt. The gap above the plateau is
       84 mV at tt and under 100 mV at ss_cold and fs_cold (finding D3), so the aim of 100 mV is not met.
   * - S3
     - The offset was taken at 0.25 V, not at the common mode of a read at FIRE.
     - Medium
     - The offset bench biases at 0.273 V, DEC and REF's mean at FIRE on a P read at tt, and prints the
       offset at 0.25 V beside it.
     - Rows latch_offset_sigma and latch_offset_sigma_cm025 (stretch): 4.5 mV sigma at 0.273 V and 4.8 mV at 0.25 V, 30 samples at tt; the StrongARM alone has -4 mV mean.
   * - S4
     - The first read after wake was slow and only loosely judged; VBP started wherever VDDG dragged it.
     - High
     - The wake check asks every read's limits of the first read; VBP is clamped to VSS in sleep and
       about 1 ns past release.
     - Row wake_time: on the first drawn core no first edge passed at ss_cold, fs_cold and sf_hot; after
       the redraw of T1 met at every corner (3.17 ns at tt, 10.48 ns at ss_cold, CI run of 860b0d9). At
       ss_cold the first edge must still wait 8 ns while VBP settles (finding D1).
   * - S5
     - The model's agreement would depend on the law chosen.
     - Medium
     - Fit over 4.47, 5, 7 and 8.4 kOhm and +-200 Ohm; compare only at 4 and 10 kOhm.
     - Not built yet: the model is on the list of open items.
   * - S6
     - After drawing, the front-end rows would stop running or stop seeing the layout.
     - High
     - The frontend bench runs on the drawn core with MTJs; a planted layout fault (REF detoured beside
       FIRE_B) must fail reference_balance.
     - Rows converter_loop_gain and reference_balance on the extracted core: loop gain 0.69 to 0.81 and C(REF) - C(DEC) -2.9 to -4.2 fF over the five corners. With the fault,
       reference_balance reads +8.0 fF at tt (signoff sim, 2026-12-23).
   * - D1
     - At ss_cold VDDG rises 0.7 V in 0.2 ns at release and couples VBP up through about 0.25 pF of mirror
       gate faster than the 0.5 um clamp can hold it; the first read then runs on a starved mirror
       (FIRE_B 3.9 ns after the edge, P margin 42 mV, one ngspice run of the reviewer's at ss_cold).
     - High
     - Proposed: soft-start the header (a small PMOS first), a wider clamp released after the header,
       and less gate on VBP. Not done yet.
     - Row wake_time at ss_cold, open in signoff/pending.
   * - D2
     - Energy per read: the source and the replica stay on for all of CLK high, and the drawn lines add
       charge (1.47 to 1.54 pJ at tt in runs of 2026-12-23 before the tile's double-counted wire loads
       were removed).
     - High
     - The source turns off once RUN (SETB AND RSTB) falls, and the replica once FIRED is held
       (E1). Reviewed before it was built.
     - Row energy_per_read: 1.485 pJ at tt after a third step that took gate and wire off EN_B (signoff sim energy, 2026-12-23).
   * - D3
     - The SR latch's switching point is 39 mV (ss_cold) and 56 mV (fs_cold) above the StrongARM's
       plateau, and the skewed set path costs about 1 ns of read delay at ss_cold.
     - Medium
     - Proposed: set and reset gated by the decision itself, which needs no skew.
     - Rows latch_small_inputs (no bad read at any corner) and read_delay (S1).
   * - D4
     - The tile still added the schematic's wire estimates on DEC, REF, the select lines and FIRE on
       top of the extracted core.
     - Low
     - The tile keeps estimates only on CLK and SL, outside the core.
     - spice/kusl_tile.spice; the figures of the sign-off run.
   * - D5
     - The wake bench slept only 2 ns, so the clamp's delay node was not charged as after a real sleep.
     - Low
     - The wake bench sleeps 12 ns before release.
     - benches/wake.sp.
   * - E1
     - With the source turned off mid-read, the reservoir node's step couples into VBP, which the replica
       shares, and VDDG dips; FIRE was held only by the replica node's level, so it could fall, reset the
       StrongARM, raise RUN, turn the source on again and fire a second decision on undischarged DEC and
       REF (a loop of 1 to 2 ns, several set or reset pulses in one read).
     - High
     - FIRED holds itself from the trip until CLK falls (clear only through an RST-gated stack, weak
       keepers on both sides), so the replica can be cut at FIRED and FIRE follows FIRE_B.
     - Rows latch_small_inputs, read_all and read_delay in the sign-off run; readall at tt on the
       extracted core: 32 bits, 2.19 ns (signoff sim, 2026-12-23).
   * - E2
     - A set gate whose pull-down NMOS has its source on OUTN would discharge the 25 fF set line into the
       StrongARM's losing output while it is still resolving, and nothing in the plan shows that it
       recovers the 0.9 to 1.3 ns that read_delay needs at ss_cold.
     - High
     - Not built; the skewed set and reset gates stay.
     - Row read_delay stays open in signoff/pending.
   * - T1
     - Extraction doubled every stage of the read: read_delay 3.67 ns at ss_cold on the extracted core
       against 1.75 ns on the schematic of the same netlist, with 25 to 50 fF of wire on each fast net,
       most of it inside the leaves, which had been drawn as separate blocks joined by long straps.
     - High
     - The core floorplanned along the read path: the timing block, StrongARM and SR latch abutting in
       the bottom row, the converter over the StrongARM, the trees straight above; the three fast leaves
       redrawn compactly. Core 7,419 to 3,986 um2; each fast net's wire before and after in Design
       failures ("Third pass"), from `make wirecap`.
     - Row read_delay on the extracted core: met at every corner in the clean-clone CI run of 5c64575: 1.37 ns at tt, 2.20 ns at ss_cold, 1.15 ns at ff_hot, 1.58 ns at sf_hot and 1.77 ns at fs_cold.
   * - T2
     - FIRE came 0.6 ns after the P read was ready at ss_cold: the trip followed REP's slow approach, and
       TRIPB, FIRED and FIRE_B added 0.5 ns.
     - Medium
     - With REP's wire cut from 12.5 to 4.3 fF and the timing block redrawn, FIRE_B falls within its
       1.35 ns budget at ss_cold; the replica current was then set to 35 uA, and to 33 uA once the
       StrongARM had become faster (T9), so that the P margin at FIRE_B is 65 mV or more at ss_cold. The trip stage and its held stage to FIRE_B were kept: the sharper
       trip with one stage was not needed for the budget and was not built.
     - readall's stage figures and row sensing_margin: FIRE_B falls 0.90 ns after the edge at tt and 1.35 ns at ss_cold; the P margin at FIRE_B is 66.0 mV at ss_cold and 60.5 to 87.3 mV over the five corners (same run).
   * - T3
     - The parallel screen passed a 5 kOhm cell in 1 of 30 mismatch samples at tt: its split lay 9.8 mV
       above zero against a decision that flipped at +8.2 mV, because the screen legs had been sized for a
       flip at R_ref (screen flips 4.89 and 9.05 kOhm at tt, model).
     - High
     - The screen legs sized through the actual decision, read after a lead-in: the series leg 8.7 um and
       the parallel leg 5 x 6.1 um, so the AP screen flips at 8.39 kOhm and the P screen at 4.42 kOhm at tt
       (flip bench); a count of wrong screen decisions over 30 fixed-seed samples at tt and at ss_cold.
     - Row screen_mismatch: no wrong decision in 30 samples at tt nor in 30 at ss_cold; row
       screen_cases_from_flip: each screen case 18.4 mV (4 kOhm, fs_cold) or more from its flip at every
       corner; rows screen_ap_flip and screen_p_flip: 8.10 to 8.60 and 4.28 to 4.52 kOhm (CI run of 1fc5f63).
   * - T4
     - The StrongARM's own threshold, +6 to +8 mV, was set by its layout, and the next redraw could move
       it either way.
     - High
     - The StrongARM redrawn mirrored about its middle, strap for strap, with shield bars beside the
       output, inner-node and input bars; then each mirrored net's wire to the supplies evened out (XP
       against XN weighed about 12 mV per fF, OUTP against OUTN about 8 mV per fF). With the input
       pair at L 0.16 um (T9) XN's balancing bar was lengthened.
     - Offset bench without mismatch (signoff sim offset --samples 0, 2026-12-24, on the netlist of the
       CI run): +0.66 mV at tt, +0.12 mV at ss_cold, +1.21 mV at ff_hot, from +6.05 mV before the redraw;
       decision bench over 30 samples at tt: sigma 5.66 mV; the model's decision threshold 2.09 mV with the converter's V0 of -5.06 mV, a normal-mode flip at 5.95 kOhm (CI run). The flip is now placed by a sized element and the screens centred on it (T3, T7, T10).
   * - T5
     - Energy per read was at its limit, 1.492 pJ at tt, much of it the clocked nets' wire.
     - Medium
     - The compact floorplan of T1; EN_B's bars in the current source shortened.
     - Row energy_per_read: 1.053 pJ at tt (same run), within the 1.35 pJ that the plan sets on the extracted core.
   * - T6
     - CI was over its 30-minute aim (35 min on 8 cores).
     - Low
     - The redrawn core's extracted netlist is smaller and its runs shorter. Then the benches whose
       figures did not need their length were shortened (Design failures, "Fourth pass"): the latch and
       decision benches at 20 ps steps, the latch's balance search to 14 halvings, the decision's search
       without its two end reads, the wake scan ended after five right points running.
     - The clean-clone run of 5c64575 (.ci/run with an empty HOME) took 22 min 35 s on 8 cores, the tile's spec check 1,084 s of it, against 35 min 10 s for 860b0d9.
   * - T7
     - The +-2 mV target could not be met by the StrongARM alone: V0, the split with equal legs, was -9.3
       mV, so even a perfect StrongARM left the flip at about 5.93 kOhm, and where it sat was nobody's
       choice.
     - Medium
     - The StrongARM's own threshold held within +-2 mV (T4); V0 printed by the core bench at every corner,
       both with the cell equal to the reference junctions and with equal paths (the cell carrying a copy of
       the trim), each with a budget (rows core_v0, -16 to -6 mV, and core_v0_paths, -10 to 0 mV); the
       normal-mode flip placed by a 180 Ohm rppd trim in series with the reference junctions at about
       1.07 R_ref, the model's failure rate beside it; every flip read after a lead-in read.
     - Core bench: V0 -8.7 to -11.7 mV and with equal paths -4.4 to -7.5 mV over the five corners; flip bench: the
       normal-mode flip 6.05 to 6.19 kOhm (row decision_flip); model at tt: 6.35 % per bit with the flip
       at 1.066 R_ref, 7.27 % were it at R_ref and 6.22 % at 1.1 R_ref (CI run of 1fc5f63).
   * - T8
     - The sensing margin was read at FIRE's rise, 0.17 to 0.25 ns after the StrongARM fires on FIRE_B's
       fall.
     - Medium
     - FIRE_B is a labelled port of the core, and every figure taken where the StrongARM fires (readall,
       screen, wake, core, decision, frontend, sweep and the model) is read at FIRE_B's 50% fall.
     - Rows sensing_margin and core_margin: sensing_margin 60.5 mV (fs_cold) to 87.3 mV, core_margin 60.8 to 87.8 mV (same run).
   * - T9
     - The stage budgets did not add up against the wire budgets, and the first read after wake also
       waits for CLRB.
     - Medium
     - Budgets of 0.25, 1.35, 0.45 and 0.45 ns at ss_cold, 2.25 ns in all; the nets held to their wire budgets
       where the drawing allowed. The clear stays in the timing block, and CLR runs under the StrongARM
       to the SR latch (15.8 fF against 10). The StrongARM's input pair, which starved it at L 0.26 um,
       at L 0.16 um and 8 um a side (the same gate area); the replica at 33 uA; the power-up clear's
       stack at 4 + 4 um and the FIRE inverter at 1 and 2 um, so that CLR clears sooner on the first
       read after wake (Design failures, "Fourth pass").
     - readall's stage figures at ss_cold: EN_B 0.21 ns, FIRE_B 1.35 ns, the winning StrongARM output 1.78 ns (0.43 after FIRE_B), SETB or RSTB 2.06 ns, RD 2.20 ns (0.43 after the StrongARM's output) (same run): every stage within its budget, 2.20 ns in all against 2.25 ns.
       On the first read after wake, at the first edge that wake_time takes (scratch copies of the wake
       deck that save CLRB, on the netlist of the CI run, 2026-12-24; the bench cannot save CLRB, whose
       name the extracted core and the schematic do not share), CLRB rises before the StrongARM's output
       crosses VDD/2 by 0.060 ns at tt, 0.071 at ff_hot, 0.001 at sf_hot, 0.101 at fs_cold and 0.118 ns
       at ss_cold: met, by 1 ps only at sf_hot.
   * - T10
     - A P screen centred at tt still kept only about 2 sigma at ss_cold: its 4-to-5 kOhm span at FIRE_B
       (36 to 39 mV at fs_cold, sf_hot and ss_cold) left about 18 mV a side at best, and the parallel
       leg's rppd moved the flip with the resistor corner.
     - Medium
     - A 2.6 um MIM capacitor joined to the replica node by a switch on SCR_P makes FIRE about 0.3 ns later
       in P screen only, which widens the span by 12 to 17 %; each screen case held 17 mV (3 sigma) from
       its flip at every corner by a row; the count over mismatch at tt and at ss_cold (T3). The leg does
       not cancel rppd's corner shift: the P-screen flip is 4.28 kOhm at ff_hot, under the plan's window
       (signoff/pending, p_screen_window).
     - Rows screen_cases_from_flip (18.4 to 23.1 mV over the corners, least at fs_cold) and
       normal_cases_from_flip (18.6 to 31.5 mV, least at sf_hot); row sensing_margin, whose P side the
       trim raised: 65.8 mV (fs_cold) to 93.6 mV (ff_hot), the AP side setting it at sf_hot (68.5 mV) (CI run of 1fc5f63).

Review of the flip and screen change
------------------------------------

The proposal: a series rppd trim in the reference to place the normal-mode flip near 1.1 R_ref; the
screen legs resized through the actual decision; flips read after a lead-in; a bench of the flips in the
three modes with each screen case's distance from its flip; a screen count over mismatch at tt and
ss_cold. The reviewer fitted the law to the five corners' screen-bench splits of the core before the
change and worked the cases through it by arithmetic (no simulation). Four findings held; U1 changed the
plan (a P-screen capacitor on the replica), U2 the trim's value.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by, and result now
   * - U1
     - With a plain rppd leg the P screen cannot keep 17 mV a side at every corner: the span between 4 and
       5 kOhm at FIRE_B was 36.3 mV at fs_cold and 36.7 mV at sf_hot, so a flip centred at each corner kept
       at most about 18 mV, and a shorter leg moves more with rppd (best single leg: 15.7 mV worst case).
     - Medium
     - The span widened in P screen only: FIRE later there (a switched MIM capacitor on the replica node,
       2.6 um square); the P screen judged by each case's distance from the flip, the kOhm window kept as a
       budget. A current boost in P screen was tried and gave 2 % (Design failures, "Fifth pass").
     - Row screen_cases_from_flip: 18.4 mV least (4 kOhm, fs_cold) (CI run of 1fc5f63). The P-screen flip at
       ff_hot, 4.28 kOhm, is outside the window (signoff/pending).
   * - U2
     - A trim for 1.1 R_ref leaves the 7 kOhm weak antiparallel case 13.7 mV from the flip at sf_hot in
       normal mode (2.4 sigma), and no row held the normal-mode cases.
     - Medium
     - The trim at 180 Ohm (flip about 1.07 R_ref); the 5 and 7 kOhm cases in normal mode held 17 mV from
       the flip by a row.
     - Row normal_cases_from_flip: 18.6 mV least (7 kOhm, sf_hot); model at tt: 6.35 % per bit against
       6.22 % at 1.1 R_ref (CI run of 1fc5f63).
   * - U3
     - Thirty samples with no failure cannot show 3 sigma (a 2 sigma case passes all 30 half the time), and
       tt and ss_cold are not the corners where the P screen is thinnest.
     - Low
     - The count stays as the plan asks, and the 17 mV rows hold every corner on the nominal netlist; the
       datasheet gives each case's sampled mean and sigma at tt and ss_cold.
     - Row screen_mismatch: no wrong decision in 60 samples; the screen reads' splits have a sigma of 4.8 to 6.6 mV (datasheet,
       "Production screens").
   * - U4
     - V0 with the trim mixes the designed shift with the layout's own imbalance, so a new 3 mV asymmetry
       would hide inside the trim's corner spread.
     - Low
     - The core bench prints V0 twice: with the cell equal to the reference junctions, and with the cell
       carrying a copy of the trim (the layout's own imbalance), each with its budget.
     - Rows core_v0 and core_v0_paths (CI run of 1fc5f63).
