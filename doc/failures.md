# Design failures

Each entry gives what failed, the cause and the fix. Figures name the run that showed them:
a block bench (`signoff sim signoff/kusl.toml BENCH --corner C`) or the whole sign-off.

## Front end (kusl_isrc, kusl_conv, kusl_tree, kusl_ref)

**IBIAS pin left open.** The first bias schematic gave the IBIAS pin and the VBP diode two labels on
one net. xschem kept one name and left the IBIAS port unconnected, so no bias current flowed.
Fix: a short rsil strap joins the IBIAS port to VBP, so both ports are real nets.

**Margin 24 mV (P) and 32 mV (AP) at tt.** frontend bench, first cut with 6 um tree devices and a
converter at L = 0.5 um. C(DEC) was 119 fF, and the RC of about 0.7 ns had not settled when FIRE
came at 1.1 ns. Fix: 4 um tree devices and a converter at L = 0.26 um, which brought C(DEC) to about 78 fF.

**Margin 41-50 mV at ss_cold, sf_hot and fs_cold.** frontend bench. The difference was still building
at FIRE, so more loop gain barely helped, and 60 uA broke both the 1.5 kOhm tree limit and the
150 mV source headroom. Fix: a 0.35 pF NMOS gate capacitor (MKICK) on the node between the mirror
and the EN_B switch. It charges to VDDG during precharge and dumps its charge into TAIL when EN_B
falls, so DEC and REF reach their common mode within about 100 ps and the rest of the window builds
the difference. The P margin became 73.5 mV at ss_cold, the worst corner.

**Switch headroom.** With the EN_B switch at 4 um it dropped 80 mV (about 1.1 kOhm at ss_cold). Fix: 12 um.

**Loop gain read 8.5.** frontend bench. The first measurement took the gm at the AP-screen read's
steady state, where the converter had saturated at 260 mV. Fix: gm is taken at the balance point,
with the cell at the AP-screen reference. A pair-to-load ratio of 1.75 latched at balance at
ss_cold, so the ratio is 1.5 (loop gain 0.70-0.81 over the corners).

## Timing (kusl_timing)

**Replica node never tripped.** 10 uA into a 120 um rppd with a 24 fF MIM capacitor left the replica
node at 0.55 V, below the trip point, because I R was too low. Fix: a longer resistor and less added capacitance.

**FIRE at 3.5 ns with 10 uA.** With the resistor's own capacitance the replica node held about 40 fF,
which 10 uA charged too slowly. Fix: 20 uA (mirror W = 4 um), about 10 fF added, R about 82 kOhm.

**FIRE spread 0.92-1.51 ns over corners.** timing bench with a MIM capacitor. The wcs corner raises R
and C together by about 10%, and at ss_cold the trip inverter switched late on the node's slow tail.
A low-threshold trip inverter made the spread worse, because it then follows the NMOS threshold.
Fix: an NMOS gate capacitor in place of the MIM capacitor, and a trip point near VDDG/2. The spread became 1.07-1.33 ns.

**FIRE_B lagged FIRE by 0.09-0.12 ns.** FIRE_B had one more inverter. Fix: a smaller FIRE inverter
and a stronger FIRE_B stage. The gap is now 6-22 ps with FIRE leading, so a margin taken at FIRE is slightly pessimistic.

**Wake took 11.8 ns at tt.** wake bench. The charge reservoir of the current source was refilled only
through the 40 uA mirror, which took about 9 ns after VDDG came up, so the first reads had too little
margin: the P cell's REF - DEC stayed under 50 mV until the first edge came 10 ns after release.
Fix: a 2 um PMOS (MPRE) refills the reservoir to VDDG while EN_B is high. The first edge can now come
3 ns after release and wake_time is 6.8 ns at tt; the second read of a pair no longer loses margin either.

## StrongARM and SR latch (kusl_sa, kusl_sr)

**SR path 0.72 ns at ss_cold.** latch bench, first topology, SR part 0.45 ns. The set went through four
gates, one of them a fall through three NMOS in series, and the skewed gate's NMOS was weak.
Fix: RD is a NAND copy of the latch node, so a set reaches RD in two gates; the reset pull-up was
made wider; the skewed gates became NAND2 gates gated by CLR. RD delay 0.58 ns, later 0.67 ns after the offset fix below.

**Wider cross-coupled NMOS did not lower the common-mode plateau.** At 2-3 um the plateau at ss_cold
moved from 0.547 V to 0.515 V only, as the NMOS threshold sets it, and every edge got slower. Rejected.

**Offset 7.6 mV sigma, over the 6 mV budget of the StrongARM.** offset bench, 30 samples. Turning
mismatch off device by device (the kit's mm_ok = 0, in a side harness) gave: input pair 4.0 mV, cross
PMOS 3.9, cross NMOS 2.6, SR latch and flip-flop load 1.3, resets 0.4. The kit's length mismatch
(2 nm per device, which fingers do not reduce) weighs on L = 0.13 um devices, and the input pair's high
overdrive at 0.25 V common mode gives little gain ahead of the cross pair. A longer cross PMOS did not
help and slowed the decision. Fix: input pair 5 um at L = 0.26 um, cross PMOS 4 um, cross NMOS at
L = 0.2 um, tail 3 um. Result: 5.89 mV sigma, with the RD delay 0.67 ns at ss_cold.

**SR latch and RD over their 0.3 ns budget at ss_cold.** latch bench: 0.335 ns, with the StrongARM at
0.335 ns against its 0.4 ns, so the pair stays inside 0.7 ns. The skewed gate, with its high switching
point, takes most of the time. Open as a budget item; the read_delay row is met at every corner.

## Benches

**Per-read polarity taken from the cycle number.** latch bench. Odd cycles were assumed positive,
which broke once the sequence changed. Fix: separate lists of positive and negative cycles, and a
check that each measured delay is under 2 ns.

**Measures found no crossing.** Two block benches. ngspice reads `>` and `<` inside `let` as output
redirection, and unsaved vectors cannot be measured. Fix: `gt` and `lt`, and every measured vector saved.

**Stage figures made a planted fault count as not caught.** In the first clean-clone run of the redrawn
core (commit b56544c, 2026-12-23) the set-cut fault left RD still in every read, and readall's new stage
figures, which time the slowest read that moved RD, raised an error; a bench error under a fault is no
catch. Fix: a run in which no read moves RD gives no stage figures, and bits_ok judges it (test in
tests/test_readout.py); the fault is caught in the run of 860b0d9.

## Drawn core (layout/)

Figures in this section come from `signoff run signoff/kusl_core.toml --only drawn` for DRC and LVS, and
from `signoff sim` of the core bench with probes added (a scratch copy of benches/core.sp) at the corner
named, on the extracted core, during the drawing work of 2026-12-23.

**Leaves grew geometry between runs.** Magic's `load` read back the view that an earlier run had saved,
and the script painted over it, so DEC and REF shorted. Fix: the shared layout procedures delete the
cell's own views from the build folder before the script draws, and `make` deletes a stale GDS first.

**Gate widths of 0.12 um in the core.** The core first loaded its leaves from their .mag views, in which
Magic had saved the renamed device cells without their half-lambda scale, so 0.13 um gates were rounded.
Fix: the core script reads each leaf from its own GDS with `gds readonly true`, the views that DRC and
LVS already passed.

**rppd was no device in LVS.** Magic writes the kit's rppd without the EXTBlock layer. Fix:
layout/extblock.py adds EXTBlock over each resistor body after Magic writes a GDS, sized from the body,
since a box over the whole generated cell broke EXTB.b and EXTB.c between segments.

**DEC and REF coupled by 14.7 fF.** The converter's DEC and REF straps ran 0.24 um apart for 12 um and
their bars alternated in every band; the pair to the StrongARM ran at the minimum spacing too. Fix:
converter straps 1.64 um apart, at the tree's own pin pitch, bars ordered DEC, TAIL, REF, and the pair
routed 1.2 um apart: 5.6 fF.

**FIRE 2.6 ns after the edge.** The drawn replica node carried 10-14 fF of wire, and REP's bars and strap
ran beside TRIPB's, whose opposite swing added 7.4 fF of Miller coupling. Fix: REP's bars and strap kept
away from TRIPB's (0.9 fF left), the rppd placed beside the replica's devices, and the replica re-timed
twice on the drawn node: 110 um at 30 uA, then 80 um at 40 uA. A shorter resistor alone made FIRE later,
because IR fell towards the trip point. A replica mirror at L = 0.5 um, tried to cut VBP's capacitance,
also made FIRE later at typical (2.0 ns) and was withdrawn.

**Read delay 3.2 ns at tt and 4.4 ns at ss_cold on the extracted core.** The wire on the StrongARM's
outputs, the SR latch's set, reset and latch nodes (25-32 fF each) and the clock buffers' RST and
EN_B lines (24 and 57 fF) had not been in the estimates. Steps, each on the extracted core: replica
re-timed (2.66 ns at tt); StrongARM outputs brought to one side next to the SR latch, clock buffers
sized for their drawn lines (4.16 ns at ss_cold); SR latch drivers doubled (3.75 ns); StrongARM cross
pairs and tail enlarged (3.44 ns); SR latch drawn as two groups with shorter lines (3.28 ns); replica at
80 um and 40 uA (3.08 ns, 1.91 ns at tt in readall). A stronger trip inverter NMOS (2 um) moved FIRE
0.2 ns earlier at ss_cold but cost 5-8 mV of P margin and was not kept. The row stays open with its
best figure in signoff/pending; the remaining time is wire on the StrongARM's and SR latch's inner nodes.

**StrongARM offset 19 mV, then 103 mV, with no mismatch.** The first drawn StrongARM shared diffusions
so that one side's drains carried two edge columns and the other's one, and its bars reached the two
sides over different lengths (19 mV). Stretching the differential bars over the same span then put
OUTP's full-length bar beside FIRE_B's, whose edge kicked one output only (103 mV). Fix: input pair and
NMOS cross pair in mirrored single-finger halves, and bands ordered so that each output and inner node
has alike neighbours and FIRE_B none: -4.5 mV at tt (offset bench, no mismatch, wide search).

**First read after wake 2.7 ns to FIRE.** VBP rose with VDDG through the mirrors' gate capacitance at
release and was then pulled down only by the 10 uA bias sink, so the first reads ran on little current,
and the SR latch's small CLR inverter (0.3/0.15 um) released the set late. Fix: the VBP clamp is held
about 1 ns past release by an rppd and gate-capacitor delay, so VBP settles from below, and the CLR
inverter is 2/1 um. wake_time 7.97 ns at tt (first edge 5.5 ns after release).

**Narrow fingers misplaced.** The generator widens a finger narrower than 0.3 um around its contacts and
moves its gate pad, so the 0.15 um CLR inverter NMOS failed M1.b. Fix: the shared procedures place
columns and gate pads of narrow fingers as the generator draws them.

**Tree (drawn by a helper).** M1.e failed at a 1.85 um bit-line pitch, where risers ran 0.20 um apart over
more than 1 um; the pitch is 1.87 um. The dummy's R3 line first ran over the real N3_1 line with 2.0 fF
of coupling; it runs below the level-3 select lines now (0.26 fF).

**Reference and address drivers (drawn by a helper).** Tap contacts painted without diffusion around
them failed Cnt.c and Cnt.g2; each tap now has pSD or nSD 0.1 um around its contact. The parallel legs
are five 8 um rppd segments each; the extra contact heads make each leg about 2.7% higher than one
40 um piece (ngspice, resistor models only), alike on both legs.

## Second pass on the drawn core: offset, energy, delay

Figures in this section come from `signoff sim signoff/kusl.toml BENCH --corner C` runs of 2026-12-23 on
the extracted core, and from ngspice runs of those decks' own folders with more nodes saved.

**Decision offset 37 mV with no mismatch on the drawn core (8 mV on the schematic).** The decision bench
reads the first read after wake, in which CLR falls and CLRB rises just as the StrongARM decides. In the
SR latch's layout the CLR and CLRB bars ran beside the OUTP and OUTN bars (2.1 and 2.9 fF), and in the
StrongARM the XP strap ran beside FIRE_B's, OUTP's beside XN's, and the moving TAIL bar beside INP only.
Found by putting one extracted leaf at a time into the schematic core (flip point 5969 Ohm on the
schematic, 6072 with the extracted StrongARM, 7459 with the extracted SR latch) and by 2 fF probes on
each inner node (XP or XN about 6.5 mV per fF, OUTP or OUTN about 4 mV per fF). Fix: VDDG bars between
CLR/CLRB and the outputs in both gate bands of the SR latch; the StrongARM's straps in mirror order
XN OUTN OUTP XP, the TAIL strap on the FIRE_B side, a VDDG bar between TAIL and INP. 17 mV after, at tt
(decision bench, no mismatch); the rest is not yet explained.

**Energy, attempt 1: the source off once the SR latch has the read gave nothing (1.567 pJ).** RUN = SETB
AND RSTB from the SR latch gates EN_B, so the source and the replica stop after set or reset. On the drawn
core the decision comes about 2.5 ns after the edge at tt and EN_B rose 0.4 ns later, so the saving was
about 0.1 pC a read; the reservoir's refill only moved from CLK low into CLK high, and the new gates
and the 130 um RUN line took back the rest (charge per read 1.338 pC before, 1.334 pC after).

**Energy, attempt 2: the replica cut at FIRED (1.526 pJ, still over 1.5 pJ).** The replica needs current only
until the trip, so a PMOS gated by FIRED now sits in series with its switch, FIRED holds itself from the
trip until CLK falls (an RST-gated clear stack and two weak keepers), and RUN's pull-up on EN_B is
2 um. This is also what the review's E1 asked for: FIRE can no longer drop and re-fire within a read.
Cost: read_delay at ss_cold rose from 3.41 to 3.65 ns (REP 0.04 ns slower under the series switch,
FIRED and FIRE_B 0.1 ns slower under the new gates, set or reset 0.1 ns later under the RUN gate's load).

**Energy, attempt 3: less gate and wire on EN_B (1.485 pJ, met).** EN_B, switched in every read, carried
about 46 fF of drawn wire, the 12 um source switch and the NAND's 3 um stacks, and its bar ran across
the timing block only to gate the replica's switch. Fix: the source switch is 8 um (its drop at
ss_cold rises from about 30 to 45 mV), the EN_B stacks are 2+2 um, the replica's switch takes RST,
which is already beside it, and EN_B leaves the timing block at its own driver. read_delay at ss_cold
3.66 ns and sensing margin 80 mV there, as before (signoff sim readall, 2026-12-23).

**The first read never cleared CLR.** With the replica cut, REP decays right after the trip, and FIRE,
then taken from TRIPB, was a 0.5 ns pulse: too short for the power-up clear, so RD stayed at 0 (readall
0 bits at tt). Fix: FIRE is FIRE_B inverted, held with FIRED until CLK falls.

**CLR shorted to the clear latch's CLRB in the core.** The timing block grew by 0.5 um and its CLRB via
stack came under the core's CLR riser (LVS of the core, the leaf alone clean). Fix: the riser moved
0.6 um right; found from Magic's merge records of the core's extraction.

**Decision offset sigma 9.5 mV against 7.2 mV.** The converter pair and loads (0.78 and 0.52 um2 a
device) gave about 8.5 mV of it. Fix (drawn by a helper in its own copy): pair 4.52/0.39 um and loads
3/0.39 um, four fingers each, still 1.5 to 1, common-centroid with end dummies; about 10 fF more on DEC
and REF. 5.6 mV sigma over 30 samples at tt, read_delay at ss_cold 3.67 ns as before, sensing margin
77 mV at fs_cold (signoff sim decision and readall on a copy of the core with it, 2026-12-23).

**Decision bench: a valid level read as missing.** With the source off after the decision, the losing
StrongARM output ends at -28 uV, below the bench's "not found" sentinel of -1 V and its check for 0 V
or more. Fix: the sentinels are -100 V and the check is above -1 V.

**Frontend bench: a loop gain read with the source off.** With RUN gating the source, the bench's
balance points (DC, CLK held high) can settle with the StrongARM decided and the source off; the
clean design settled with the StrongARM balanced and 37-40 uA at all five corners, but under the
planted faults ref_detour and model_load_ratio the ff_hot point carried no current (clean-clone CI
run of 3bf469c, 2026-12-23). A bench error at such a point made those faults count as not caught,
and was taken back. Fix: the bench prints the source current at both balance points as
read_state_ua, held to at least 20 uA by row loop_gain_read_state (39.1-39.3 uA at tt, signoff sim
frontend, 2026-12-23). Still open: a balance point that cannot settle decided.

## Third pass: the read path redrawn

Figures in this section come from `signoff sim signoff/kusl.toml BENCH --corner C` runs of 2026-12-23 on
the extracted core, and from `make wirecap` (layout/wirecap.py: the sum of the extracted wire capacitors on
each net, capacitance only) on the core of the commit named.

**Extraction doubled every stage of the read.** The leaves had been drawn as separate blocks and joined by
long straps, and inside them the bars of the fast nets ran the leaves' whole width on a 0.5 um pitch, so the
nets that set the speed crossed the core twice. Wire on the fast nets of the drawn core before the redraw
(commit 671b5da):

| net | wire fF | budget fF | largest neighbour |
|---|---|---|---|
| OUTP, OUTN | 50.3, 48.3 | 10 | XP, XN 12.2 |
| StrongARM XP, XN, TAIL | 25.6, 25.1, 18.7 | 8 | OUTP, OUTN |
| SETB, RSTB | 30.0, 31.6 | 6 | each other 11.2 |
| latch Q, QB | 13.2, 17.3 | 6 | |
| FIRE, CLR, CLRB | 23.4, 27.2, 28.5 | 10 | CLK 7.3 on FIRE |
| FIRE_B, EN_B, RST | 34.4, 32.2, 29.5 | 15 | |
| TRIPB, FIRED, REP | 18.6, 23.2, 12.5 | 8 | |
| DEC, REF | 26.9, 24.1 | 20 | TAIL 9.5, 10.0 |

Most of it was inside the leaves (the StrongARM alone carried 40 fF on OUTP, the timing block 23 fF on
FIRE and 26 fF on RST). On the redrawn core (commit 860b0d9) the same nets carry: OUTP and OUTN 20.5
and 20.7 fF, XP, XN and TAIL 10.8, 10.9 and 5.4, SETB and RSTB 11.5 and 8.5, Q and QB 6.7 and 7.5, FIRE,
CLR and CLRB 4.6, 14.5 and 10.7, FIRE_B, EN_B and RST 21.0, 12.9 and 10.4, TRIPB, FIRED and REP 5.1, 9.2
and 4.3, DEC and REF 25.0 and 23.6. Those still over their budgets are on the list of open items
(wire_budgets): the StrongARM's output bars carry its pins and shields, its FIRE_B strap runs from the
tail to the resets, the SR latch's set line runs the cell's length, CLR crosses under the StrongARM, and
the converter's DEC and REF bars lie beside TAIL's (the converter leaf was kept). Fix: the core floorplanned along the read path, with the timing block, the
StrongARM and the SR latch abutting in the bottom row, the converter over the StrongARM and the trees
straight above it; the three fast leaves redrawn compactly by helpers in their own copies (timing 1,759 to
444 um2, StrongARM 480 to 249 um2, SR latch 702 to 316 um2), the other leaves kept. Core 7,419 to
4,050 um2, then 3,986 um2 with the rows closed up. read_delay at ss_cold 3.67 to 2.23 ns (readall,
first drawing of the redrawn core) and 2.29 ns in the clean-clone CI run of 860b0d9, after the replica's
re-timing below; stage times there at ss_cold: EN_B 0.21, FIRE_B 1.30, the StrongARM's winning output
1.82, SETB or RSTB 2.14, RD 2.29 ns. The StrongARM (0.52 ns) and the SR latch with RD (0.48 ns) stay
over their 0.45 ns budgets: on the list of open items as stage_budgets.

**EN_B's bars ran across the current source.** Its strap stood at the leaf's left edge and its pin at the
right, so both EN_B bars ran 23 um: 14.5 fF inside the leaf. Fix: the strap beside the pin, 4.5 fF.

**FIRE came too early on the redrawn core.** The replica node lost 8 fF of wire, so FIRE_B fell 0.75 ns
after the edge at tt and the P margin at FIRE_B dropped to 54.5 mV at fs_cold and 58.7 mV at tt. Fix: the
replica mirror from 8 to 7 um (40 to 35 uA), which raises the trip's share of the replica's RC: FIRE_B
1.29 ns after the edge at ss_cold, P margin 65.1 mV there and 59.4 mV at fs_cold, read_delay 2.32 ns at
ss_cold. A gate capacitor on REP would have done the same, but the drawn row had no room for it.

**The first core drawing left three VDDG islands.** The leaves' VDDG rails lie at different heights, and
the straps joined the timing block, current source and address drivers, the StrongARM, converter and
trees, and the SR latch and reference legs separately (LVS: the SR latch's and the StrongARM's N-wells
and the dummy tree's gates off VDDG). Fix: two more Metal3 straps, from the current source's VDDG bar to
the trees' rail and from the reference's rail to the trees'.

**CLR beside RUN, VBP beside EN_B.** CLR and RUN ran under the bottom row 0.6 um apart for 24 um (4.1 fF
between them), and VBP came down 0.55 um from EN_B over the current source (4.9 fF). Fix: RUN on Metal2
a layer below CLR's Metal4, VBP 1.9 um away with a short step onto its pin: CLR 17.7 to 14.4 fF, EN_B
15.2 to 13.0 fF.

**StrongARM leaf: its own threshold +6 to +24 mV while it was redrawn (drawn by a helper).** The offset
bench without mismatch moved from +24.3 to +7.1 mV over the balancing steps of the first redraw (unequal
INP and INN wire set about 2.6 mV of kickback). What was left came from each mirrored net's wire to the
supplies, not its total wire: XP carried 0.375 fF more than XN (about 12 mV per fF), OUTP 0.14 fF more
than OUTN (about 8 mV per fF), and FIRE_B coupled 49 aF to INP against 4 aF to INN. Fix: the cross row's
lower VDDG bar run out to the straps like the upper one, the VSS shield bar moved 40 nm, and XN's bar in
the NMOS row widened over the VSS rail to make up the rest: +0.82 mV at tt, +0.27 mV at ss_cold, +1.52 mV
at ff_hot (signoff sim offset --samples 0, 2026-12-23). The FIRE_B to INP coupling was not found, only
compensated. Not reached: 0.45 ns at ss_cold (0.52 ns in the tile), for which only a larger tail helped
(8% at 1.67 times, in a scaled copy of the extracted netlist) and does not fit its row; OUTP and OUTN
16.4 fF inside the leaf.

**Timing leaf (drawn by a helper).** Redrawn in two tiers beside the replica resistor (five 16 um
segments, one parameter at the top of the script): FIRE 23.1 to 4.6 fF, RST 25.7 to 7.6, REP 12.2 to
4.3, with REP kept away from TRIPB. More than five segments would overlap the logic and longer ones
run past the cell's height, so the replica is re-timed by its mirror instead (see "FIRE came too
early"). FIRED (9.2 fF) and CLR (8.9 fF inside the leaf) stay over 8 fF: FIRED's gate bar runs from the
replica's series switch to the FIRE_B driver.

**SR latch leaf: 0.85 ns from the StrongARM's output to RD at ss_cold, against 0.21 ns on the
schematic.** latch bench on the extracted leaves. The leaf's three groups ran their straps 15 um
high on a 0.5 um pitch, and long bars of SETB, RSTB and CLRB lay side by side: 29.9 fF on SETB,
31.6 on RSTB (11.2 of it to each other), 17.3 on QB. Fix: one row pair with the NMOS gate pads
facing the PMOS gate pads (the PMOS drawn with its pads below), so a gate input is one vertical
line across a channel of gate tracks; each bar only as long as its vias; drains meet on one strap
per gate; sources straight to the rails; SETB and RSTB two tracks apart. The set and reset gates
are one drawing shifted, every bar over them spans both, and a VDDG line stands beside each gate's
OUTP or OUTN line, so OUTP and OUTN carry 3.55 fF each. 316 um2; SETB 11.4 fF, RSTB 8.2, QB 7.3,
CLRB 10.5; 0.65 ns at ss_cold, 0.30 ns at tt (signoff sim latch, 2026-12-23). Still over: the
0.45 ns budget at ss_cold, and 6 fF on SETB, RSTB, Q and QB, which run the cell's length to the
DONE gate, the latch and the RD driver.

**SR latch sized for the old wire.** latch bench, ss_cold: 0.50 ns from the StrongARM's winning output
to RD (rd_delay_ns 1.026 less sa_delay_ns 0.525), set the slower edge, 0.38 ns of it in the skewed gate.
On the extracted leaf the skewed gates were not oversized: a smaller pair (3u/0.9u) gave 0.54 ns, as
their own drive sets the edge, not SETB's wire; a larger pair loads OUTP and slows the StrongARM, about
6 ps per 20% of width. Fix: skewed pull-ups 5.6 um and pull-downs 1.5 um, their CLRB NMOS 2.8 um, the QB
pull-up 4 um, the RD pull-down 2 um a finger (less gate on SETB). 0.47 ns (1.008 less 0.537), sr_gap_mv
34.8 against 33.6 before. Still open: the wire of SETB, RSTB, Q and QB, unchanged, as the DONE gate sits
inside SETB's and RSTB's runs already, and the 0.45 ns budget.

## Fourth pass: stage budgets, the first read's clear, CI time

Figures in this section come from `signoff sim signoff/kusl.toml BENCH --corner C` runs of 2026-12-24
on the extracted core (`--samples 0` unless a sigma is given), and from scratch copies of their run
folders where a device was resized in the extracted netlist to see its share (named so below).

**The StrongARM was slow because its input pair starved it.** The third attempt at the 0.45 ns budget
from FIRE_B's fall to the winning output at ss_cold (the first two were the redraw and the 1.67 times tail
of "Third pass"), a study on scratch copies of the extracted leaf (drawn by a helper in its own copy): at
L 0.26 um the pair sat in series with the tail and the PMOS cross pair and set the current that lifts both
outputs, which is why a larger tail gave only 8%. The output load was the other share (the leaf's own
16.4 fF of OUTP and OUTN wire is about 128 ps of the 0.53 ns); both cross pairs were already near their
best sizes. The SR latch with RD (0.46 ns) mostly waited for OUTP to climb through its skewed gate's
switching point, so it speeds up with the StrongARM. Fix, first cut: the pair at L 0.13 um and 8 um a
side in the same drawn row: 0.41 and 0.39 ns at ss_cold (latch bench), threshold +0.90 mV at tt. But its
gate area fell from 1.3 to 1.04 um2, and the decision bench over 30 fixed-seed samples at tt gave
7.42 mV sigma against the 7.2 mV row (its samples are drawn afresh when the netlist changes, and the old
pair gave 5.77 mV on the same bench). Fix: L 0.16 um and 8 um, the old pair's gate area, with the tail
halves 0.15 um closer to the dummies to keep the row's width: the StrongARM 0.43 ns and RD 0.43 ns after it
at ss_cold (readall), latch_offset_sigma 4.24 mV and decision_offset_sigma 6.00 mV over 30 samples at tt,
threshold +0.66 mV at tt (offset bench). The model's noise estimate (.noise at the StrongARM's balanced point) rose
from 4.2 to 7.2 mV rms with the shorter pair; the model's failure rate moved from 6.44 to 6.50 % against
6.37 % with an ideal comparator (model bench in the clean-clone CI runs of 860b0d9 and 5c64575). Not
looked into further: noise has no row of its own, and the margins are 60 mV or more.

**FIRE_B then came a little early.** With the faster StrongARM the P margin at FIRE_B's fall was
64.1 mV at ss_cold, under the plan's 65 to 75 mV at the slowest corner. Fix: the replica mirror from 7 to
6.6 um (35 to 33 uA): FIRE_B 1.35 ns after the edge at ss_cold, P margin 65.9 mV, read delay 2.20 ns
(readall). 6.8 um gave 65.0 mV.

**On the first read after wake CLRB reached the SR latch after the StrongARM's output.** A scratch copy of
the wake deck that saves the SR latch's CLRB (the extracted core's name for it, which the schematic does
not have, so the bench itself cannot save it): at sf_hot, at the first edge that wake_time takes, CLRB
rose 0.07 ns after the winning output crossed VDD/2, so the first set waited for the clear. Cause: CLR is
cleared by FIRE over CLK through a 2 + 2 um NMOS stack that fights the latch's 1 um PMOS and discharges
CLR's power-up MIM capacitor (and about 15 fF of wire), and FIRE came from a half-size inverter; the
slow NMOS at sf_hot is the worst case. Attempts on scratch copies of the extracted netlist at sf_hot, with the StrongARM as it was: the CLRB inverter in the SR latch at twice its width moved CLRB 0.04 ns earlier, still 0.03 ns late; the clear stack at 4 + 4 um put CLRB 0.09 ns ahead, and was drawn (by a helper). With the faster StrongARM above, CLRB was 0.05 ns late again. Then: the clear stack gated by FIRED instead of FIRE put it 0.09 ns ahead, but FIRE_B fell 19 ps later, as FIRED drives the FIRE_B driver; the FIRE inverter at 1 and 2 um instead of 0.5 and 1 um put it just ahead, for 2 ps on FIRE_B. Fix: the 4 + 4 um stack and the 1 and 2 um FIRE inverter. At the first edge that wake_time takes, CLRB now rises 0.060 ns before the StrongARM's output at tt, 0.071 at ff_hot, 0.001 at sf_hot, 0.101 at fs_cold and 0.118 ns at ss_cold (scratch wake runs of the final netlist). sf_hot is met by 1 ps only; a 3 and
1.5 um FIRE inverter gave 0.027 ns there, but FIRE_B fell 4 ps later on the first read at ss_cold, which
would put readall's FIRE_B (1.349 ns) over its 1.35 ns budget (estimated, not run).

**CI took 35 minutes.** The spec check of the clean-clone run of 860b0d9 spent 14,100 s of run time
on 8 cores: latch 4,620, decision 3,130, wake 2,480, offset 920, readall 900, frontend 470, model 460,
addrmap 440 s, the rest less. None of the long ones needed its length:
- latch: steps of at most 20 ps instead of 10 ps (sa_delay_ns and rd_delay_ns within 0.3% at tt and 0.2%
  at ss_cold, bad_reads equal, rd_glitch_mv within 0.6 mV), and its balance search 14 halvings of 80 mV
  instead of 30 (a 5 uV bracket). A run takes 74 s instead of 138 s at tt.
- decision: steps of at most 20 ps (offset_mv at tt moved 0.002 mV, flip_ohm not at all), and no reads
  at the two ends of its search range, which told nothing that an unmoved end of the bracket does not:
  65 s a run instead of 107 s, and over 30 samples at tt the same 5.77 mV sigma on the old StrongARM.
- wake: the scan ends once five grid points running look right in the deck; readout.py still judges
  every point that ran, and a grid that ends before three right points running gives no figure (a test
  holds it): 81 s instead of about 500 s at tt, wake_ns unchanged at tt (3.17 ns) and ss_cold (10.48 ns).
The spec check of the whole configuration then took 8,700 s of run time (a local run of 2026-12-24), and
the clean-clone CI run of 5c64575 took 22 min 35 s on 8 cores, 1,084 s of it the tile's spec check.

## Fifth pass: the decision's flip and the screens

Figures in this section come from `signoff sim signoff/kusl.toml flip` (and readall, screen, core) runs of
2026-12-24 on the extracted core, and from scratch copies of the flip bench's run folder in which the
reference legs, the trim or the replica were changed in the extracted netlist (named so below).

**The normal-mode flip sat where the layout had put it.** On the core of the read-path redraw the decision
flipped at 5.90 kOhm at tt (1.03 R_ref, the flip bench, read after a lead-in), set by V0 (-5 mV, the
converter's, trees' and wiring's own imbalance) and the StrongARM's +1 mV; no element sized it. The model
gives a per-bit failure rate over the MTJ spread of 7.2 % with the flip at R_ref and 6.2 % at 1.08 R_ref,
lowest near 1.10 to 1.12 R_ref (the geometric mean of 4 and 10 kOhm is 1.107 R_ref). Fix: a 180 Ohm rppd
trim (w 2 um, l 1.1 um) in series with the reference junctions in every mode; the flip is 6.05 to 6.19 kOhm
(1.06 to 1.08 R_ref) over the corners. Not 1.1 R_ref: with a 255 Ohm trim (scratch) the 7 kOhm weak
antiparallel case in normal mode came within 17.5 mV of the flip at sf_hot (the review's U2).

**A first read from the operating point flips higher than a read after a read.** On the core before the
trim, single reads from the settled precharge state flipped at 5,956 Ohm at tt, reads after a 10 ns lead-in
read at 5,902 Ohm and after a 6 ns lead-in at 5,897 Ohm (scratch copies of the flip deck). Holding the
power-up clear released by a nodeset moved nothing, so the read's history, not CLR, makes the 54 Ohm. Fix:
every flip is read after a lead-in read (the flip bench at the 10 ns clock, the model at 6 ns, which saves
0.3 of its time).

**The screens' legs were sized for a flip at R_ref.** Before, the AP screen flipped at 8.64 kOhm and the P
screen at 4.74 kOhm at tt (flip bench); the 5 kOhm case in P screen lay 9.5 mV from the flip. Fix: the
series leg 10.5 to 8.7 um and the parallel leg 5 x 8 to 5 x 6.1 um: 8.39 and 4.43 kOhm at tt.

**The P screen's 4 to 5 kOhm span was too narrow for 17 mV on each side.** It was 36.3 mV at fs_cold and
36.7 mV at sf_hot (screen bench before), so even a flip centred at each corner kept about 18 mV, and the
parallel leg's rppd moves the centre by 2 to 4 mV over the resistor corners. Attempts on scratch copies:
a source 3 um wider in P screen only widened the span by 2 %; a 2 um by 0.5 um MOS capacitor switched
onto the replica node REP in P screen widened it by 9 % at ss_cold but 26 % at ff_hot, where the flip
then sat 21 mV off centre (the gate's inversion charge follows Vth); capacitors switched at their source
and drain (NMOS or PMOS) slowed the normal-mode reads as well. Fix: a 2.6 um square MIM capacitor joined
to REP by a 0.5 um NMOS switch gated by SCR_P (drawn by a helper): the span widens by 12 to 17 %, the
least distance of a screen case from its flip is 18.4 mV (4 kOhm, fs_cold). FIRE comes later in P
screen; the screen bench prints the P-screen read's RD delay.

**The switch's junction on REP slowed FIRE in normal mode too.** REP's wire rose from 4.27 to 4.81 fF,
and FIRE_B fell 1.381 ns after the edge at ss_cold, over its 1.35 ns budget (readall). Fix: the replica's
MOS capacitor from 1.5 to 1.2 um (1.3 um gave 1.355 ns): 1.343 ns, read delay 2.19 ns at ss_cold. The
trim then went from 204 to 180 Ohm, as the earlier FIRE had brought the 7 kOhm case in normal mode to
18.2 mV from the flip at sf_hot: 18.5 mV.

**The P-screen capacitor's node floated in normal mode, and the DC operating point failed.** With SCR_P
low, the node between the switch and the MIM had no DC path; the frontend bench's operating point with
CLK held high (AP screen, 8.4 kOhm) failed at ss_cold (gmin and source stepping both failed) in the CI
run of 3019360, and the rows converter_loop_gain, loop_gain_read_state and reference_balance had no value
there. A 1 GOhm resistor from that node to VSS in a scratch copy of the run let it converge. Fix (drawn
by a helper): an inverter on SCR_P and a 0.5 um NMOS that holds the node at VSS while SCR_P is low; REP's
wire grew by 0.06 fF.

**The P-screen flip leaves its window at ff_hot.** 4.28 kOhm, under the plan's "about 4.40 to 4.55 kOhm at
every corner": ff_hot takes the kit's res bcs, which lowers the parallel rppd by 10 %, and no resistor of
this kit moves the other way at that corner. Not fixed; open in signoff/pending (p_screen_window). The 4
kOhm case keeps 19.7 mV from the flip there (flip bench, clean-clone CI run of 1fc5f63).

**The decision bench and the model measured the same offset twice.** Both ran 30 fixed-seed flip searches
of the same core at tt. The row decision_offset_sigma now takes the model's sigma, and the decision bench
is gone (CI time). The screen bench runs at 20 ps steps: every split within 0.04 mV of 10 ps steps, the
flags equal (signoff sim screen --samples 0 at tt).

**At the crossing corners the P screen's 4 kOhm case comes too close to its flip.** `make crossings` on the
extracted core (2026-12-24, outside CI; "Crossing corners") met every row but screen_cases_from_flip:
the 4 kOhm case in P screen kept 15.7 mV from the flip at ff_hot_lv and 11.9 mV at ss_cold_bcs, whose
P-screen flips are 4.33 and 4.25 kOhm. Both corners take res bcs, where the parallel rppd leg is low, as
at ff_hot; the 4-to-5 kOhm span there is 44.4 and 45.3 mV, as wide as at the locked corners, so the flip's
place, not the span, makes the miss. The cause is the one of the
window miss above; not fixed, open in signoff/pending (p_screen_window). In the same run two reads of the
flip search at ss_cold_bcs, within 0.5 mV of the flip, had not resolved 2 ns after FIRE_B's fall
(undecided_reads); the flip is found all the same, since the search only needs the sign.

**The crossing run's latch bench printed nothing.** benches/crossings.toml listed the latch bench without
its post script, so the bench ran and no figure came back; its row had no value at any corner. Fix: the
post script named as in signoff/kusl.toml; the latch met its row at all six crossing corners.
