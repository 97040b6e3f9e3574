KUSL design review
=================

The plan was reviewed before any circuit existed, by reading it against the specification and working
concrete cases through it. A second reading of the plan found one more case (A1). Each row gives the
failing case, its severity, the fix, and the run that shows the fix now. Figures come from the
sign-off run named in the last column (schematic with estimated wires; the core is not drawn yet).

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
       screen rows at all five corners. Met (CI run of 2026-12-22): -1.3 to -2.0 fF; every screen row met at all five corners. The extracted figure waits for the drawn core.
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
     - Not built yet: the drawn core is on the list of open items.
   * - R8
     - The converter pair's mismatch was in no budget and not in the model.
     - Medium
     - Converter pair at most 4 mV referred to DEC/REF, common-centroid; the model's offset is the decision
       path's, from a fixed-seed mismatch run.
     - Not built yet: the model is on the list of open items. The latch alone: row latch_offset_sigma. Met (CI run of 2026-12-22): 5.9 mV sigma of 30 samples at tt. The converter pair's share is not measured yet.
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
