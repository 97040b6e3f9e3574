# KUSL datasheet

KUSL is a nonvolatile 4-input look-up-table tile for the wake-up pattern matcher of a duty-cycled
radio, on IHP SG13G2 (sg13_lv MOS). Sixteen magnetic tunnel junctions (MTJs) hold the table; a
voltage-sensing read path (NMOS selection tree, cross-coupled PMOS current-to-voltage converter,
StrongARM latch, SR latch) gives a registered bit every 10 ns clock and a valid bit within 15 ns of
power-gate release at the corners where the results below say so. Two tester pins shift the reference
for production screens of marginal junctions. The MTJ is a bench model: 4 kOhm parallel (bit 0) and
10 kOhm antiparallel (bit 1), with the specification's oxide-thickness and radius spread.

Every figure below names its source: the extracted layout of the core (capacitance only) with the kit's
cells from their own layout, the schematic, or the read-error model. The runs are `signoff sim` or
`signoff run` of `signoff/kusl.toml` on 2026-12-23 unless a figure says otherwise; open rows are on the
project's list of open items (`signoff/pending`).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| SLEEP | in | 1 opens the header power gate: VDDG collapses; RD and Q are not valid. While high, the pin carries the gate leakage of the clamp's delay capacitor, which standby_current does not count |
| IBIAS | bias | the system sinks 10 uA from it while awake, 0 in sleep |
| CLK | in | read clock, 10 ns period, 50 % duty; held low in sleep |
| A3..A0 | in | cell address; change only while CLK is low, at least 2 ns before the rising edge |
| SCR_AP | in | 1 raises the reference: a cell reads 1 above about 8.4 kOhm (antiparallel screen) |
| SCR_P | in | 1 lowers the reference: a cell reads 1 above about 4.4 kOhm (parallel screen); FIRE comes later |
| RD | out | read data, written by every read |
| Q | out | RD registered on the next rising CLK edge (sg13g2_dfrbpq_1 behind the power gate) |

Both screen pins high is not a use: the tile then reads against about 5.5 kOhm (computed from the legs, not simulated) and nothing is harmed.

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -40 to 85 °C |
| bias sink on IBIAS | 10 uA while awake |
| read clock | 10 ns, 50 % duty |
| CLK edge behind read_delay | driven through 200 Ohm from a 100 ps ramp onto the tile's 15 fF wire estimate; read_delay counts from CLK's 50 % point at the pin. Slower clock edges lengthen the read delay, and at ss_cold a slow enough edge takes it past 2.5 ns |
| corners signed off | tt (1.2 V, 27 °C), ss_cold (1.08 V, -40 °C, wcs passives), ff_hot (1.32 V, 85 °C, bcs passives), sf_hot (1.08 V, 85 °C), fs_cold (1.08 V, -40 °C) |

## Read cycle

```
            read n                      read n+1
CLK      ___/‾‾‾‾‾‾‾‾‾‾‾‾\______________/‾‾‾‾‾‾‾‾‾‾‾‾\____
A, SCR_* ==X===== stable (set while CLK low, >= 2 ns before the edge) ===X====
DEC,REF  ___/‾‾‾\_____ (rise to the common mode, split by the cell, decay once the source is off)
FIRE_B   ‾‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾‾‾‾‾‾  (replica-timed, held until CLK falls; the StrongARM fires as it falls)
RD       ========X=========================X==========  (read n, then read n+1)
Q        ==========================X====================  (read n, after edge n+1)
```

While CLK is low, DEC and REF are held at VSS and the StrongARM is reset. At the rising edge the
clocked source drives about 40 uA, topped up by a charge reservoir, into the converter, which splits
DEC and REF by the difference between the selected cell and the reference. A replica of the reference
branch fires the StrongARM as FIRE_B falls (about 0.90 ns after the edge at tt, 1.35 ns at ss_cold), the SR
latch writes RD,
and once it has done so the source turns off for the rest of CLK high. Q shows read n after edge n+1;
a sequencer that drives A on the falling edge takes read n's Q at edge n+2.

![two reads](read_tt.png)

Two reads at tt on the extracted core (reads 7 and 8 of the readall bench's checkerboard, from the energy
bench's waveforms in the clean-clone CI run of 1fc5f63, 2026-12-24; drawn by `doc/read_plot.py`).

![DEC - REF against the cell](margin_corners.png)

DEC - REF at FIRE_B's fall against the read cell's resistance at the five corners, on the extracted core
(`make curves`: the sweep bench on commit 1fc5f63, the core of the CI run above, 2026-12-24).
The curves cross zero near 6 kOhm, below the normal-mode flip by the decision's own threshold (about
1 mV of split; the flips are in "Production screens"). The row sensing_margin takes the lesser side.

## Wake sequence

```
SLEEP    ‾‾‾‾‾‾‾‾\___________________________________
VDDG     ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ (header on, rises within 1 ns)
VBP      ________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ (clamped about 1 ns past release, then rises and settles)
CLK      ______________________/‾‾‾‾‾\_____/‾‾‾‾‾\___ (first edge T after release)
RD       ____ 0 (CLR) ______________X=================  (first read's bit)
         |<------ wake_ns = T_min + first read's RD delay ------>|
```

While the tile sleeps, the header is off and every node of the core collapses. When SLEEP falls, CLR
holds RD at 0 until the first read fires, VBP is held at VSS for about 1 ns and then rises and settles,
and the first rising edge may come at T_min after release: the earliest point of a 0.5 ns grid
at which the first read of an antiparallel and of a parallel cell gives what every read gives (the right
bit within 2.5 ns of the edge, |DEC - REF| of 50 mV at FIRE_B's fall), with the next two grid points right too.
At tt the first edge may come 1.5 ns after release and the bit is at RD 3.11 ns after release; at
ff_hot 2.44 ns, at fs_cold 4.93 ns, at sf_hot 5.38 ns and at ss_cold 8.98 ns (wake bench in the
clean-clone CI run of 2026-12-24). At ss_cold the first edge must wait 6.5 ns: once its clamp lets go,
VBP rises past its settled level and comes back down from above, so the first reads fire late and their
RD comes more than 2.5 ns after the edge until then.

These T_min hold under the wake bench's conditions: VDD up and SLEEP high for 12 ns before release, IBIAS
sunk by an ideal source that reaches 10 uA 0.1 ns after release with nothing else on the net, RD loaded
by the tile's own flip-flop alone, and the CLK edge of "Operating conditions". With a shorter
sleep, a sink that turns on more slowly, capacitance on the IBIAS line, a heavier load on RD or slower
CLK edges, the first read at T_min still gives the right bit, but RD can come later than 2.5 ns after
the edge and DEC - REF can split by less than 50 mV at FIRE_B's fall.

## Results

| row | limit | unit | tt | ss_cold | ff_hot | sf_hot | fs_cold | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| read_all_typical | ≥ 32 | bits | 32 |  |  |  |  | extracted | met |
| read_all | ≥ 32 | bits | 32 | 32 | 32 | 32 | 32 | extracted | met |
| read_delay | ≤ 2.5 | ns | 1.372 | 2.199 | 1.148 | 1.589 | 1.771 | extracted | met |
| sensing_margin | ≥ 50 | mV | 74.46 | 72.32 | 93.59 | 68.51 | 65.76 | extracted | met |
| latch_offset_sigma | ≤ 10 | mV | 4.236 |  |  |  |  | extracted | met |
| wake_time | ≤ 15 | ns | 3.114 | 8.982 | 2.443 | 5.382 | 4.932 | extracted | met |
| energy_per_read | ≤ 1.5 | pJ | 1.054 |  |  |  |  | extracted | met |
| standby_current | ≤ 50 | nA |  |  | 20.73 |  |  | extracted | met |
| screen_ap_weak | ≥ 1 |  | 1 | 1 | 1 | 1 | 1 | extracted | met |
| screen_ap_good | ≥ 1 |  | 1 | 1 | 1 | 1 | 1 | extracted | met |
| screen_p_weak | ≥ 1 |  | 1 | 1 | 1 | 1 | 1 | extracted | met |
| screen_p_good | ≥ 1 |  | 1 | 1 | 1 | 1 | 1 | extracted | met |
| model_margin_agreement | ≤ 15 | % | 0.3191 |  |  |  |  | model on the extracted core | met |
| model_fail_rate | ≤ 10 | % | 6.35 |  |  |  |  | model on the extracted core | met (stretch) |
| scan_bench | ≤ 0 |  | 0 |  |  |  |  | RTL in Icarus | met |
| scan_reset | ≤ 0 |  | 0 |  |  |  |  | RTL in Icarus | met |
| scan_routed | ≤ 0 |  | 0 |  |  |  |  | routed, OpenROAD | met |
| scan_setup_slack | ≥ 0 | ns | 2.067 |  |  |  |  | routed, OpenROAD | met |
| scan_hold_slack | ≥ 0 | ns | 0.0892 |  |  |  |  | routed, OpenROAD | met |
| read_address_tables | ≥ 64 | bits | 64 |  |  |  |  | extracted | met |
| converter_loop_gain | ≤ 0.9 |  | 0.7333 | 0.82 | 0.6916 | 0.7244 | 0.7952 | extracted | met |
| loop_gain_read_state | ≥ 20 | uA | 39.18 | 37.33 | 39.89 | 38.72 | 37.87 | extracted | met |
| latch_small_inputs | ≤ 0 |  | 0 | 0 | 0 | 0 | 0 | extracted | met |
| latch_small_inputs_mismatch | ≤ 0 |  | 0 |  |  |  |  | extracted | met |
| decision_offset_sigma | ≤ 7.2 | mV | 5.537 |  |  |  |  | extracted | met |
| decision_flip | ≥ 5950 and ≤ 6300 | Ohm | 6101 | 6101 | 6048 | 6194 | 6077 | extracted | met |
| normal_cases_from_flip | ≥ 17 | mV | 23.01 | 23.48 | 31.47 | 18.61 | 21.56 | extracted | met |
| screen_ap_flip | ≥ 7000 and ≤ 10000 | Ohm | 8389 | 8600 | 8096 | 8541 | 8342 | extracted | met |
| screen_p_flip | ≥ 4000 and ≤ 5000 | Ohm | 4424 | 4518 | 4275 | 4479 | 4408 | extracted | met |
| screen_cases_from_flip | ≥ 17 | mV | 23.11 | 20.18 | 19.69 | 21.13 | 18.45 | extracted | met |
| screen_mismatch | ≤ 0 |  | 0 | 0 |  |  |  | extracted | met |
| latch_offset_sigma_cm025 | ≤ 10 | mV | 4.388 |  |  |  |  | extracted | met (stretch) |
| reference_balance | ≥ -5 and ≤ 5 | fF | -1.351 | -2.653 | -0.9644 | -2.39 | -1.885 | extracted | met |

Figures: the clean-clone CI runs of commit 1fc5f63 on 2026-12-24 (`.ci/run` with an empty HOME, `signoff run signoff/kusl.toml` and `signoff run signoff/kusl_core.toml`; two runs, equal figures; 23 min 44 s on 8 cores for the one run alone), from its spec/values.csv through `doc/results.py`; wake_time from the same run's wake bench. core_margin (signoff/kusl_core.toml): 66.0 mV (fs_cold) to 94.1 mV (ff_hot), core_v0 -8.7 to -11.7 mV and core_v0_paths -4.4 to -7.5 mV in the same run; every sign-off item of both configurations met.

standby_current is the current from VDD alone, asleep at ff_hot with CLK low and the bias sink off; the
standby bench drives SLEEP from an ideal source and does not count its current. While SLEEP is high the
SLEEP pin also carries the gate leakage of the clamp's delay capacitor (MSLPC, the 3 x 2 um NMOS
capacitor on SLEEPD in kusl_isrc, which holds the full supply across its oxide), and that figure does not
count it.

## Production screens

A tester runs every address three times: in normal mode, with SCR_AP = 1 and with SCR_P = 1 (never both).
A cell that reads 1 in normal mode but 0 with SCR_AP = 1 is a weak antiparallel cell, its resistance
between the normal-mode flip and the AP-screen flip; a cell that reads 0 in normal mode but 1 with
SCR_P = 1 is a weak parallel cell, between the P-screen flip and the normal-mode flip. The flips are the
cell resistances at which the decision turns, through the actual converter and StrongARM, each read after
a lead-in read (flip bench, extracted core):

| mode | pins | placed at | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|---|
| normal | both 0 | about 1.07 R_ref, by the reference's 180 Ohm trim | 6.10 | 6.10 | 6.05 | 6.19 | 6.08 kOhm |
| AP screen | SCR_AP = 1 | 8.37 kOhm = sqrt(7 x 10) at tt | 8.39 | 8.60 | 8.10 | 8.54 | 8.34 kOhm |
| P screen | SCR_P = 1 | 4.47 kOhm = sqrt(4 x 5) at tt | 4.42 | 4.52 | 4.28 | 4.48 | 4.41 kOhm |

Each of the specification's screen cases splits from its mode's flip by at least 17 mV, three sigma of the
decision, at every corner (rows normal_cases_from_flip and screen_cases_from_flip; mV of DEC - REF at
FIRE_B's fall less the split at the flip, positive when the decision is right):

| case | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| 5 kOhm, normal (reads 0) | 35.3 | 34.8 | 43.4 | 34.2 | 31.0 |
| 7 kOhm, normal (reads 1) | 23.0 | 23.5 | 31.5 | 18.6 | 21.6 |
| 7 kOhm, AP screen (reads 0: flagged) | 28.7 | 34.1 | 29.9 | 29.0 | 25.6 |
| 10 kOhm, AP screen (reads 1: passes) | 25.4 | 23.4 | 39.6 | 21.1 | 24.5 |
| 4 kOhm, P screen (reads 0: passes) | 23.1 | 23.6 | 19.7 | 22.4 | 18.4 |
| 5 kOhm, P screen (reads 1: flagged) | 28.3 | 20.2 | 46.9 | 22.0 | 24.3 |

The P-screen flip is 4.28 kOhm at ff_hot, below the plan's window of about 4.40 to 4.55 kOhm: the parallel
leg's rppd is 10 % low at that corner's resistor corner, and the leg does not cancel that shift (open in
signoff/pending). Over 30 fixed-seed mismatch samples at tt and 30 at ss_cold on the tile, no screen case
was judged wrong (row screen_mismatch; each case judged on its normal and its screen read). The splits of
those samples at FIRE_B, mean and sigma at tt and at ss_cold (mV): 5 kOhm in P screen +30.1, 5.5 and
+22.1, 6.4; 4 kOhm in P screen -21.7, 5.2 and -21.9, 6.1; 7 kOhm in AP screen -25.7, 4.8 and -31.6, 6.2;
10 kOhm in AP screen +27.3, 5.2 and +25.0, 6.6; 7 kOhm normal +25.7, 5.1 and +25.9, 6.4; 5 kOhm normal
-32.7, 4.7 and -32.4, 6.0. The closest sample splits were -9.6 mV (4 kOhm in P screen) and +9.9 mV
(5 kOhm in P screen), both at ss_cold and both judged right. These sigmas are the splits' own spread at FIRE_B; the StrongARM's offset adds to it.

In P screen FIRE comes about 0.3 ns later (a MIM capacitor joins the replica node), which widens the
4-to-5 kOhm span at FIRE_B by 12 to 17 %. RD of the P-screen read of the 5 kOhm case then moves 1.71 ns
after the edge at tt and 2.68 ns at ss_cold (screen bench). The specification's 2.5 ns read delay holds
normal reads of nominal junctions (row read_delay, 2.19 ns at ss_cold); a tester or the sequencer takes a
screen read's Q at a later edge.

The rows screen_ap_weak, screen_ap_good, screen_p_weak and screen_p_good hold the specification's cases
(7 and 10 kOhm antiparallel, 5 and 4 kOhm parallel) at every corner on the extracted core.

Figures of this section: the flip and screen benches of the clean-clone CI run of 1fc5f63 (2026-12-24),
the sample statistics from that run's 60 screen-bench runs with mismatch. At the six crossing corners,
outside CI, the 4 kOhm case in P screen keeps only 15.7 mV from its flip at ff_hot_lv and 11.9 mV at
ss_cold_bcs, whose P-screen flips are 4.33 and 4.25 kOhm ("Crossing corners"; open in signoff/pending).

`rtl/kusl_scan.sv` is the margin-scan sequencer that does this on chip or on a tester's pattern: it walks
the 16 addresses in the three modes, drives A and SCR_* on CLK's falling edge, takes each read's Q at the
second rising edge after it, and raises a sticky fail flag with the first failing address and done. Its
Icarus bench (`benches/scan/`) around a behavioural tile holds all-good, weak-antiparallel,
weak-parallel, first-address, last-address and two-weak-cell tables; the stock OpenROAD flow routes it
with slow and fast corners and a 5 % derate (`flow/run.py`).

## Read-error model

The read-error model (`model/`, Python with numpy and scipy) takes every parameter from block runs on
the extracted core at tt, made by its own command (`python3 -m model`, the sign-off bench `model`):

- The converter's law at FIRE_B's fall, V(DEC) - V(REF) = V0 + K [f(R_cell) - f(R_ref)] with
  f(R) = R (1 - e^(-a/R)), each leg's RC charge curve up to a firing time that does not depend on the cell
  (derived in the docstring of `model/law.py`), fitted on reads at 4.47, 5, 7 and 8.4 kOhm and 5.71 kOhm
  +-200 Ohm, each read after a lead-in read: K = 92.8 uA, a = 6.79 kOhm, V0 = -10.2 mV (the reference's
  trim included), 0.02 mV rms. At 4 and 10 kOhm, which the fit never sees, it predicts 75.7 and 78.6 mV
  against the transistors' 75.8 and 78.8 mV: 0.32 % (row model_margin_agreement, at most 15 %). A linear
  law would miss by 29.6 %.
- The decision offset of converter and StrongARM together, referred to DEC - REF, over 30 fixed-seed
  mismatch samples, each the flip of a read after a lead-in: mean +0.19 mV, sigma 5.54 mV (row
  decision_offset_sigma, at most 7.2 mV); without mismatch the decision flips at 0.98 mV of split, a
  normal-mode flip at 6.09 kOhm, 1.066 R_ref.
- The latch's input-referred noise, an estimate from .noise at the StrongARM's balanced point
  (ngspice has no periodic noise analysis): 7.8 mV rms.
- The per-bit read-failure rate over the specification's MTJ spread, the cell and the four reference
  junctions drawn together (400,000 draws, fixed seed), offset and noise included: 6.35 % (P cells
  8.31 %, AP cells 4.39 %; row model_fail_rate, stretch, below 10 %). With an ideal comparator behind the
  same converter the rate is 6.03 %: the junctions' spread sets the floor, not the circuit.
- Where the normal-mode flip sits is a design choice. With the same offset spread and noise the model
  gives 7.27 % with the flip at R_ref and 6.22 % at 1.1 R_ref, near where the junctions' spread puts its
  lowest rate (the geometric mean of 4 and 10 kOhm is 1.107 R_ref). The flip is placed at about
  1.07 R_ref, by a 180 Ohm trim in series with the reference junctions: 6.35 %, 0.9 point below R_ref.
  It stops short of 1.1 R_ref because the 7 kOhm weak antiparallel case must read 1 in normal mode with
  17 mV to spare at every corner (18.6 mV at sf_hot, its least); the flip at every corner is in
  "Production screens".
- The screens under the same spread, on the flips of "Production screens" (model at tt: 8.38 and 4.42
  kOhm): the antiparallel screen flags 1.5 % of good cells (10 kOhm or more) and passes 2.0 % of weak ones
  (7 kOhm or less); the parallel screen flags 4.0 % of good cells (4 kOhm or less) and passes 3.2 % of weak
  ones (5 kOhm or more). A tester that rejects every flagged cell loses those good cells and keeps those
  weak ones; the two pins are used one at a time (both high is not a use).

![model law](model_law.png)

Transistor splits at the firing instant (FIRE_B's 50% fall; the model calls it FIRE) against the fitted
law, fitted points and held-out points apart. This plot and the drift plot below were drawn by
`make model-plots` on commit 1fc5f63, the core of the CI run above (2026-12-24).

NBTI: the converter's cross-coupled pair ages asymmetrically when one value is read most of the time.
In an all-1 read pattern (the asymmetric case of "Reliability analysis of spin transfer torque based
look up tables under process variations and NBTI aging", section 5.1.2) the pair device that drives
DEC is stressed 32 % of the cycle at a mean Vsg of 522 mV, the REF-side device 17 % at 520 mV. The model
raises the DEC-side device's threshold by a source in series with its gate (0 to 50 mV) and reads the
failure rate again: 6.4 % at 10 mV, 7.7 % at 20 mV, 10.2 % at 30 mV, 13.8 % at 40 mV and 18.1 % at
50 mV, the antiparallel bits the ones that suffer. The drift expected after ten years at 85 °C is
not given here: section 5.1's model (its eq. 10) takes its constants from another paper that is not at
hand, and none were assumed; the model computes the drift from such constants when they are given
(`--nbti-constants`).

![failure rate against drift](model_nbti.png)

Figures of this section: the model bench at tt on the extracted core in the clean-clone CI run of
1fc5f63 (2026-12-24, 42 ngspice runs, 30 mismatch samples).

## Layout

![drawn core](kusl_core.png)

The drawn core (five blocks, no MTJs) is 65.8 x 60.6 um (3,986 um2), drawn in Magic Tcl from the kit's
device generators (`layout/`), DRC clean and LVS matched for each leaf and the core
(`signoff run signoff/kusl_core.toml`), with no marker of the kit's rules on space beside wide metal
lines, which that DRC leaves out (`make widespace`). It is floorplanned along the read path: the trees at the top
with the junctions' Metal5 pads along their top edge (BL0..BL15, RT), the current source, converter and
reference legs below them (SL and RB pads at the legs' top edge), and the timing block, StrongARM and SR
latch abutting in the bottom row, with RD at the right edge. The StrongARM's input pair and cross pairs
and the converter's pair and loads are drawn common-centroid with end dummies; DEC and REF run 1.64 um
apart straight from the trees over the converter to the StrongARM. The picture is drawn by
`layout/picture.py` from the built GDS.

## Limitations

Every row of the specification is met at every corner in the run above. Budgets of the plan that are
still missed inside met rows (the StrongARM's and the SR latch's shares of the read delay at ss_cold,
and the wire on several fast nets) are on the project's list of open items with their figures. The
ten-year NBTI drift is not given (see the model section).
