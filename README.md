# KUSL: nonvolatile 4-input look-up-table tile on IHP SG13G2

KUSL holds a 4-input look-up table in sixteen magnetic tunnel junctions (MTJs) and reads it through a
voltage-sensing path, so that the wake-up pattern matcher of a duty-cycled radio gets a valid bit within
15 ns of power-gate release and never reloads its configuration after sleep. It runs on the kit's
sg13_lv MOS devices at 1.08 to 1.32 V over -40 to 85 °C. Two tester pins shift the reference so that a
production tester can flag marginal junctions before they drift into read errors.

The MTJ is a bench model: a two-state resistor of 4 kOhm (parallel, bit 0) and 10 kOhm (antiparallel,
bit 1) with the oxide-thickness and radius spread of the specification (`spice/mtj.spice`).

## Block diagram

```
 VDD ─[header PMOS, gate SLEEP]─ VDDG            every block below runs on VDDG
 IBIAS ─► PMOS diode ─ VBP ─┬─► clocked PMOS current source (EN_B), charge reservoir ── TAIL
      VBP clamped to VSS    └─► replica branch in kusl_timing
      in sleep and ~1 ns after release (SLEEP through an rppd delay)
 TAIL ─► cross-coupled PMOS pair with ratioed diode loads ─► DEC, REF
 DEC ─ 4-level NMOS tree (A3..A0) ─ BL0..BL15 ─ 16 MTJs ─ SL ─ on-copy of bypass ─ VSS
 REF ─ dummy tree (4 on, 4 off) ─ RT ─ 2 x (P||AP MTJ pair) ─ RB ─ rppd trim ─ series rppd leg || bypass NMOS ─ VSS
                                  RT ─ parallel rppd leg ─ NMOS (on in P-screen) ─ VSS; off copy on DEC
 DEC, REF ─► PMOS-input StrongARM (FIRE_B) ─► skewed inverters ─► SR latch ─► RD ─► sg13g2_dfrbpq_1 ─► Q
 CLK ─► kusl_timing: RST (precharge), EN_B (current source), FIRE_B (replica-timed), CLR (power-up clear)
 SCR_P ─► kusl_timing: a MIM capacitor joins the replica node, so FIRE comes later in P-screen
 SR latch ─► RUN (falls once set or reset fires) ─► kusl_timing: EN_B up, current source off
```

## Results

Every row of the specification's locked limits and the project's own rows. Rows on transistors use the
extracted core (capacitance only) and the kit's cells from their own layout, extracted; the model's rows use the
model's own runs of the extracted core; the sequencer's rows its RTL and its routed netlist. Open rows are listed,
with their reasons, in `signoff/pending`. `python3 doc/results.py VALUES.csv` writes such a table from a run's
`spec/values.csv`.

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

standby_current is the current from VDD alone, asleep at ff_hot with CLK low and the bias sink off; the standby bench
drives SLEEP from an ideal source and does not count its current. While SLEEP is high the SLEEP pin also carries the
gate leakage of the clamp's delay capacitor (MSLPC, the 3 x 2 um NMOS capacitor on SLEEPD in kusl_isrc, which holds
the full supply across its oxide), and that figure does not count it.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Magic, Icarus Verilog, Yosys and
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with the packages in
`requirements.txt` (KLayout's Python module among them), and `signoff`, the sign-off command installed
on the design machines. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is
on the list of open items in `signoff/pending`.

Run the whole tile reading all sixteen cells in both states at typical, and print its figures:

    make sim-readall

Build the netlists and the drawn core (GDS in `build/layout/`), and draw its picture:

    make layout
    make picture

Pass the tests (unit tests, the space beside wide metal lines on the drawn cells, then the whole
sign-off of the drawn core and of the tile over every corner, as CI runs it):

    make test

`make sim-BENCH CORNER=ss_cold` runs any bench of `signoff/kusl.toml` at one corner. `make crossings`
runs the block benches on the extracted core at six crossing corners outside CI and writes `doc/crossings.md`.

Run the read-error model on the extracted core at tt (margin law, offset, noise, failure rates):

    make sim-model

Run the margin-scan sequencer's Icarus bench and reset test, and the stock OpenROAD flow on it:

    python3 benches/scan/run.py
    python3 flow/run.py

## Design

A read takes one clock cycle (tclk = 10 ns). While CLK is low, DEC and REF are held at VSS and the
StrongARM is reset. When CLK rises, about 40 uA flows into the converter, which turns the difference
between the selected cell and the reference into DEC - REF (positive for an antiparallel cell). A
replica of the reference branch fires the StrongARM as FIRE_B falls, about 0.90 ns after the edge (1.35 ns
at ss_cold), and the SR latch writes RD. Sensing margins are read at FIRE_B's 50% fall. FIRED then holds itself until CLK falls and cuts the replica's current, and once
the SR latch has taken the read, RUN falls and turns the current source off for the rest of CLK high.
The flip-flop presents read n at Q after edge n + 1.

| leaf cell | block | ports |
|---|---|---|
| kusl_adrv | address drivers, true and complement | A3..A0 SEL3..SEL0 SELB3..SELB0 VDDG VSS |
| kusl_tree | 4-level NMOS tree and dummy tree | DEC REF RT BL15..BL0 SEL3..SEL0 SELB3..SELB0 VDDG VSS |
| kusl_ref | reference trim, screen legs, screen switches and their cell-side copies | DEC RT RB SL SCR_AP SCR_P VDDG VSS |
| kusl_isrc | header power gate, bias diode, clocked current source | VDD VDDG SLEEP IBIAS VBP EN_B TAIL VSS |
| kusl_conv | cross-coupled PMOS converter, reset NMOS | TAIL DEC REF RST VDDG VSS |
| kusl_timing | clock buffers, replica-timed FIRE (held until CLK falls, later in P screen), EN_B = NAND(CLK, RUN), power-up clear | CLK SLEEP VBP RUN SCR_P RST EN_B FIRE FIRE_B CLR VDDG VSS |
| kusl_sa | PMOS-input StrongARM latch | INP INN FIRE_B OUTP OUTN VDDG VSS |
| kusl_sr | skewed inverters, SR latch, RD driver, RUN = SETB AND RSTB | OUTP OUTN CLR RD RUN VDDG VSS |

The leaf cells are xschem schematics in `xschem/`, and each has its layout script in `layout/`.
`spice/kusl_core.spice` joins them into the core, and `spice/kusl_tile.spice` adds the 16 cell MTJs,
the 4 reference MTJs, the flip-flop and the wire estimates outside the core. Sign-off simulates the core
from its extracted layout. The tile's pins are VDD VSS SLEEP IBIAS CLK A3..A0 SCR_AP SCR_P RD Q.

### Tile pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| SLEEP | in | 1 shuts the header: VDDG collapses, RD and Q are not valid |
| IBIAS | bias | the system sinks 10 uA from it while awake, 0 in sleep |
| CLK | in | read clock, tclk = 10 ns; held low in sleep. read_delay and the RD times below are measured from CLK's 50 % point with CLK driven through 200 Ohm from a 100 ps ramp onto the tile's 15 fF wire estimate; slower clock edges lengthen the read delay, and at ss_cold a slow enough edge takes it past 2.5 ns |
| A3..A0 | in | address; change only while CLK is low, at least 2 ns before the rising edge |
| SCR_AP | in | 1 raises the reference: the read flips at about 8.4 kOhm (antiparallel screen) |
| SCR_P | in | 1 lowers the reference: the read flips at about 4.4 kOhm (parallel screen); FIRE comes later in this mode |
| RD | out | read data, written by every read about 1.37 ns after the rising edge at tt and 2.20 ns at ss_cold |
| Q | out | RD registered on the next rising edge |

After SLEEP falls, CLR holds RD at 0 until the first read fires, and the first rising edge may come
1.5 ns after release at tt and ff_hot, 2.5 ns at fs_cold, 3 ns at sf_hot and 6.5 ns at ss_cold (the wake bench's grid; wake_time in the results for every corner).
Those first edges were found under the wake bench's conditions: VDD up and SLEEP high for 12 ns before release,
IBIAS sunk by an ideal source that reaches 10 uA 0.1 ns after release with nothing else on the net, RD loaded by
the tile's own flip-flop alone, and CLK as in the table. With a shorter sleep, a sink that turns on more slowly,
capacitance on the IBIAS line, a heavier load on RD or slower CLK edges, the first read at those edges still gives
the right bit, but RD can come later than 2.5 ns after the edge and DEC - REF can split by less than 50 mV at
FIRE_B's fall.

A cell reads 1 in normal mode above
about 6.1 kOhm, 1.07 times the 5.71 kOhm of the reference junctions: a 180 Ohm trim in series with them
places the flip there by design (see the datasheet's "Production screens" and "Read-error model").
In antiparallel-screen mode a cell that reads 0 is marginal, and in parallel-screen mode a cell that reads 1 is.
Both screen pins high is not a use; the tile then reads against about 5.5 kOhm (computed from the legs, not simulated) and nothing is harmed.

### Schematic conventions

Every device carries a short note of the reason for its size. Junction areas and perimeters come from
the kit's own geometry parameters, which its sg13_lv models compute from w and ng when as and ad are
left at 0. The core is simulated from its extracted netlist (capacitance only), so the tile keeps
estimated wire loads (the kit's cparasitic, which follows the capacitance corner) only on the nets
outside the core: CLK (15 fF) and the cells' source line SL (15 fF). The flip-flop and the output
inverter are the kit's cells, simulated from the kit's own layout, extracted.

### Benches

| bench | what it shows | rows |
|---|---|---|
| readall | the checkerboard and its complement in Gray order, after a lead-in, so that every read moves RD; a read counts only if the StrongARM decides right and RD crosses to that value within its own cycle; for the slowest read it prints each stage's time after the edge (EN_B falls, FIRE_B falls, the winning StrongARM output at VDD/2, SETB or RSTB falls, RD at 50%) and the least P margin, as figures with no row | read_all_typical, read_all, read_delay, sensing_margin |
| addrmap | four tables, bit = A0, A1, A2 and A3, every value checked: a swapped or reversed address line fails | read_address_tables |
| screen | 7 kOhm and 10 kOhm AP cells, 5 kOhm and 4 kOhm P cells, each read normally and in its screen mode; each read's split at FIRE_B; the count of the four cases judged wrong, over 30 fixed-seed samples at tt and at ss_cold | screen_ap_weak, screen_ap_good, screen_p_weak, screen_p_good, screen_mismatch |
| wake | the first edge stepped from 1 ns after release on a 0.5 ns grid, up to 13 ns or until the deck sees five points running right; the first read of an AP and of a P cell must give what every read gives (the right decision, RD right within 2.5 ns of the edge, \|DEC - REF\| of 50 mV at FIRE_B's fall), there and at the next two steps, judged on every point run | wake_time |
| energy | energy from VDD over the 32 reads of readall, bias included | energy_per_read |
| standby | supply current asleep, averaged over the last 0.5 us of a 2 us transient | standby_current |
| offset | the StrongARM alone, fed through 5 kOhm at the common mode that DEC and REF have at FIRE_B's fall on a P read, loaded by kusl_sr and the flip-flop, offset found by bisection; 30 fixed-seed samples; the offset at 0.25 V is printed beside it | latch_offset_sigma, latch_offset_sigma_cm025 (stretch) |
| latch | the StrongARM, SR latch and flip-flop at inputs of +-1, +-3 and +-10 mV: reads in which both set and reset pulse, or RD differs from the StrongARM's decision | latch_small_inputs, latch_small_inputs_mismatch |
| flip | the drawn core with bench resistors, each read after a lead-in read: in normal, AP-screen and P-screen mode, the cell resistance at which the decision flips (eight halvings), the split at the flip, and each screen case's split at FIRE_B less that split, signed so that a right decision is positive (5 and 7 kOhm in normal mode, 7 and 10 kOhm in AP screen, 4 and 5 kOhm in P screen) | decision_flip, normal_cases_from_flip, screen_ap_flip, screen_p_flip, screen_cases_from_flip |
| frontend | the drawn core with MTJs: margins at FIRE_B's fall, loop gain at the AP-screen balance point, C(REF) - C(DEC) from the 2x2 admittance at 500 MHz, and the source current at those two operating points | converter_loop_gain, reference_balance, loop_gain_read_state |
| core | the drawn core alone (`signoff/kusl_core.toml`), junctions as bench resistors (10 kOhm, 4 kOhm, the reference as four junctions): margin at FIRE_B's fall; V0, the split with the cell equal to the reference junctions, and with equal paths (the cell carrying a copy of the trim) | core_margin, core_v0, core_v0_paths |

The read checks are in `benches/readout.py` and `benches/latchreads.py`, which the benches run on their
waveforms, and the frontend bench's loop gain and capacitances are solved in `benches/smallsignal.py`
from the values its deck prints. Their tests are in `tests/`. Inputs reach the tile through 200 Ohm with
100 ps edges, the bias sink is off in sleep, and every tile run starts with all nodes at 0 V, as after a
long sleep.

### Margin-scan sequencer

`rtl/kusl_scan.sv` scans one tile: on the first rising edge with `start` high while idle it walks the 16
addresses, each in normal, antiparallel-screen and parallel-screen mode, driving A and SCR_* on CLK's
falling edge and taking each read's Q at the second rising edge after it. fail = (normal 1 and AP-screen
0) or (normal 0 and P-screen 1); `fail` is sticky, `first_fail` holds the first failing address (0 when
none failed), and `done` rises after the last read; all three hold until the next start, and a start
while busy is ignored. Idle pins are address 0 in normal mode. `benches/scan/` holds its self-checking
Icarus bench around a behavioural tile (which gives X on Q when A or SCR_* move within 2 ns before a
rising edge or while CLK is high) and its reset test; `flow/` runs the kit's stock OpenROAD flow on it
with the slow and fast Liberty corners and a 5% derate, and times each corner on its own.

## Drawn core

![kusl_core](doc/kusl_core.png)

The core is 65.8 x 60.6 um (3,986 um2; `make picture` draws `doc/kusl_core.png` from the built GDS with
`layout/picture.py`). Each leaf is a short Magic Tcl script in `layout/` that places the kit's own
device generators and paints every wire; `layout/kusl_layout.tcl` holds the few procedures they share
(a device, a finger row tied to bars of Metal2, a strap, a pin). `layout/kusl_core.tcl` reads the
leaves' GDS, places them from a table of origins and pins and routes the core on Metal3 and Metal4.
`layout/extblock.py` adds the EXTBlock layer that Magic leaves out around the rppd resistors.

The floorplan follows the read path, so the nets that set the read's speed stay short:

| row | leaves, left to right |
|---|---|
| top | address drivers, selection tree and dummy tree; the junctions' landing pads on Metal5 along the tree's top edge |
| middle | current source, converter directly under the trees' DEC and REF pins, reference legs (SL and RB pads on Metal5 at their top edge) |
| bottom | timing block, StrongARM under the converter, SR latch with RD at the core's right edge, abutting so that FIRE_B and the StrongARM's outputs only cross the gaps between them |

CLR and RUN run under the bottom row, a layer apart. `make wirecap` prints the extracted wire
capacitance of the read path's fast nets (`layout/wirecap.py`) against the floorplan's budgets.

Matching: the StrongARM's input pair and both cross pairs are drawn common-centroid with end dummies,
mirrored about the cell's middle, with every strap pair spanning the same heights and VSS or VDDG
shield bars beside the output, inner-node and input bars; the converter's cross pair and diode loads
are interdigitated rows with a dummy at each end; the SR latch's set and reset gates are one drawing
shifted, so OUTP and OUTN see alike loads. The dummy tree repeats the real tree's top levels. DEC and
REF run 1.64 um apart from the trees straight down over the converter to the StrongARM's inputs.
`signoff run signoff/kusl_core.toml` checks DRC and LVS of every leaf and of the core, and runs the core
bench on the extracted core at the five corners. Its DRC gives no marker for the kit's rules on space
beside wide metal lines (M1.e and M1.f, Mn.e and Mn.f for Metal2 to Metal5), and neither does the
kit's KLayout deck with its full rule set on this layout, so `make widespace` (part of `make test`) checks them on
every leaf and the core with `layout/widespace.py` and fails on any marker.

## Documents

- `doc/datasheet.md`: the datasheet: pins, operating conditions, read cycle and wake, every row with its
  source, the screens, the model's failure rates and drift, the layout.
- `doc/failures.md`: the design failures met on the way, with cause and fix.
- `doc/design_review.rst`: the design review's findings, and the run that shows each fix.
- `doc/crossings.md`: the block benches at the crossing corners, outside CI (generated by `doc/crossings.py`).
- `signoff/pending`: the rows not met yet and the parts not built yet.
