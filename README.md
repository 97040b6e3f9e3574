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
                            └─► replica branch in kusl_timing
 TAIL ─► cross-coupled PMOS pair with ratioed diode loads ─► DEC, REF
 DEC ─ 4-level NMOS tree (A3..A0) ─ BL0..BL15 ─ 16 MTJs ─ SL ─ on-copy of bypass ─ VSS
 REF ─ dummy tree (4 on, 4 off) ─ RT ─ 2 x (P||AP MTJ pair) ─ RB ─ series rppd leg || bypass NMOS ─ VSS
                                  RT ─ parallel rppd leg ─ NMOS (on in P-screen) ─ VSS; off copy on DEC
 DEC, REF ─► PMOS-input StrongARM (FIRE_B) ─► skewed inverters ─► SR latch ─► RD ─► sg13g2_dfrbpq_1 ─► Q
 CLK ─► kusl_timing: RST (precharge), EN_B (current source), FIRE (replica-timed), CLR (power-up clear)
```

## Results

Every row of the specification's locked limits, and the project's own rows below them, as measured by
`signoff run signoff/kusl.toml` in CI's `make test` on 2026-12-22 (verdict SIGNOFF OPEN). Every figure
comes from the schematic netlists with estimated wire loads: the core is not drawn yet, so the rows that
the specification states after extraction are still to be judged on the extracted core. Empty cells are
corners at which the row is not stated; latch_offset_sigma is the sigma of 30 fixed-seed
samples at tt. Pending rows are listed in `signoff/pending`.
`python3 doc/results.py` writes this table from a run's `spec/values.csv`.

| row | limit | unit | tt | ss_cold | ff_hot | sf_hot | fs_cold | netlist | status |
|---|---|---|---|---|---|---|---|---|---|
| read_all_typical | ≥ 32 | bits | 32 |  |  |  |  | schematic | met |
| read_all | ≥ 32 | bits | 32 | 32 | 32 | 32 | 32 | schematic | met |
| read_delay | ≤ 2.5 | ns | 1.518 | 2.097 | 1.413 | 1.702 | 1.764 | schematic | met |
| sensing_margin | ≥ 50 | mV | 107.2 | 87.05 | 142.2 | 97.68 | 84.02 | schematic | met |
| latch_offset_sigma | ≤ 10 | mV | 5.892 |  |  |  |  | schematic | met |
| wake_time | ≤ 15 | ns | 6.819 | 7.137 | 7.132 | 6.973 | 6.737 | schematic | met |
| energy_per_read | ≤ 1.5 | pJ | 0.9999 |  |  |  |  | schematic | met |
| standby_current | ≤ 50 | nA |  |  | 21.18 |  |  | schematic | met |
| screen_ap_weak | ≥ 1 |  | 1 | 1 | 1 | 1 | 1 | schematic | met |
| screen_ap_good | ≥ 1 |  | 1 | 1 | 1 | 1 | 1 | schematic | met |
| screen_p_weak | ≥ 1 |  | 1 | 1 | 1 | 1 | 1 | schematic | met |
| screen_p_good | ≥ 1 |  | 1 | 1 | 1 | 1 | 1 | schematic | met |
| model_margin_agreement | ≤ 15 | % |  |  |  |  |  |  | pending: not built |
| model_fail_rate | ≤ 10 | % |  |  |  |  |  |  | stretch, not run |
| scan_bench | ≤ 0 |  |  |  |  |  |  |  | pending: not built |
| scan_reset | ≤ 0 |  |  |  |  |  |  |  | pending: not built |
| scan_routed | ≤ 0 |  |  |  |  |  |  |  | pending: not built |
| scan_setup_slack | ≥ 0 | ns |  |  |  |  |  |  | pending: not built |
| scan_hold_slack | ≥ 0 | ns |  |  |  |  |  |  | pending: not built |
| read_address_tables | ≥ 64 | bits | 64 |  |  |  |  | schematic | met |
| converter_loop_gain | ≤ 0.9 |  | 0.7343 | 0.8086 | 0.7005 | 0.7275 | 0.789 | schematic | met |
| reference_balance | ≥ -5 and ≤ 5 | fF | -1.358 | -1.947 | -1.255 | -1.972 | -1.558 | schematic | met |

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Python 3 with the packages in
`requirements.txt`, and `signoff`, the sign-off command installed on the design machines. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is
on the list of open items in `signoff/pending`.

Run the whole tile reading all sixteen cells in both states at typical, and print its figures:

    make sim-readall

Pass the tests (unit tests, then the whole sign-off over every corner, as CI runs it):

    make test

`make sim-BENCH CORNER=ss_cold` runs any bench of `signoff/kusl.toml` at one corner.

## Design

A read takes one clock cycle (tclk = 10 ns). While CLK is low, DEC and REF are held at VSS and the
StrongARM is reset. When CLK rises, about 40 uA flows into the converter, which turns the difference
between the selected cell and the reference into DEC - REF (positive for an antiparallel cell). A
replica of the reference branch fires the StrongARM about 1.1 ns after the edge, and the SR latch writes
RD. The flip-flop presents read n at Q after edge n + 1.

| leaf cell | block | ports |
|---|---|---|
| kusl_adrv | address drivers, true and complement | A3..A0 SEL3..SEL0 SELB3..SELB0 VDDG VSS |
| kusl_tree | 4-level NMOS tree and dummy tree | DEC REF RT BL15..BL0 SEL3..SEL0 SELB3..SELB0 VDDG VSS |
| kusl_ref | reference legs, screen switches and their cell-side copies | DEC RT RB SL SCR_AP SCR_P VDDG VSS |
| kusl_isrc | header power gate, bias diode, clocked current source | VDD VDDG SLEEP IBIAS VBP EN_B TAIL VSS |
| kusl_conv | cross-coupled PMOS converter, reset NMOS | TAIL DEC REF RST VDDG VSS |
| kusl_timing | clock buffers, replica-timed FIRE, power-up clear | CLK SLEEP VBP RST EN_B FIRE FIRE_B CLR VDDG VSS |
| kusl_sa | PMOS-input StrongARM latch | INP INN FIRE_B OUTP OUTN VDDG VSS |
| kusl_sr | skewed inverters, SR latch, RD driver | OUTP OUTN CLR RD VDDG VSS |

The leaf cells are xschem schematics in `xschem/`. `spice/kusl_core.spice` joins them into the core,
and `spice/kusl_tile.spice` adds the 16 cell MTJs, the 4 reference MTJs, the flip-flop and the
estimated wire loads. The tile's pins are VDD VSS SLEEP IBIAS CLK A3..A0 SCR_AP SCR_P RD Q.

### Tile pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| SLEEP | in | 1 shuts the header: VDDG collapses, RD and Q are not valid |
| IBIAS | bias | the system sinks 10 uA from it while awake, 0 in sleep |
| CLK | in | read clock, tclk = 10 ns; held low in sleep |
| A3..A0 | in | address; change only while CLK is low, at least 2 ns before the rising edge |
| SCR_AP | in | 1 raises the reference to about 8.4 kOhm (antiparallel screen) |
| SCR_P | in | 1 lowers the reference to about 4.5 kOhm (parallel screen) |
| RD | out | read data, written by every read about 1.5 ns after the rising edge (2.1 ns at ss_cold) |
| Q | out | RD registered on the next rising edge |

After SLEEP falls, CLR holds RD at 0 until the first read fires, and the first rising edge may come
3 to 3.5 ns after release, depending on the corner (the wake bench's grid). A cell reads 1 in normal mode above the 5.71 kOhm reference.
In antiparallel-screen mode a cell that reads 0 is marginal, and in parallel-screen mode a cell that reads 1 is.
Both screen pins high is not a use; the tile then reads against about 6 kOhm and nothing is harmed.

### Schematic conventions

Every device carries a short note of the reason for its size. Junction areas and perimeters come from
the kit's own geometry parameters, which its sg13_lv models compute from w and ng when as and ad are
left at 0. The tile puts estimated wire loads (the kit's cparasitic, which follows the capacitance
corner) on DEC and REF (8 fF each, routed as a pair), the select lines (6 fF each), the cells' source
line (12 fF), CLK (10 fF), FIRE (4 fF) and RD (3 fF). Once the core is drawn these estimates leave the
tile and the extracted netlist takes their place.

### Benches

| bench | what it shows | rows |
|---|---|---|
| readall | the checkerboard and its complement in Gray order, after a lead-in, so that every read moves RD; a read counts only if the StrongARM decides right and RD crosses to that value within its own cycle | read_all_typical, read_all, read_delay, sensing_margin |
| addrmap | four tables, bit = A0, A1, A2 and A3, every value checked: a swapped or reversed address line fails | read_address_tables |
| screen | 7 kOhm and 10 kOhm AP cells, 5 kOhm and 4 kOhm P cells, each read normally and in its screen mode | screen_* |
| wake | the first edge stepped from 1 to 13 ns after release on a 0.5 ns grid; an AP cell must set RD and a P cell must reset the latch with REF - DEC of 50 mV or more, there and at the next two steps | wake_time |
| energy | energy from VDD over the 32 reads of readall, bias included | energy_per_read |
| standby | supply current asleep, averaged over the last 0.5 us of a 2 us transient | standby_current |
| offset | the StrongARM alone, fed through 5 kOhm at 0.25 V common mode and loaded by kusl_sr and the flip-flop, offset found by bisection; 30 fixed-seed samples | latch_offset_sigma |
| frontend | current source, converter, trees and reference with their loads: margins, loop gain at the AP-screen balance point, C(REF) - C(DEC) from the 2x2 admittance at 500 MHz | converter_loop_gain, reference_balance |
| timing, latch | block benches of kusl_timing and of kusl_sa with kusl_sr; no row uses them | none |

The read checks are in `benches/readout.py`, which the tile benches run on their waveforms, and the
frontend bench's loop gain and capacitances are solved in `benches/smallsignal.py` from the values its
deck prints. Their tests, and a test of the offset bench's bisection against a stand-in latch of known
offset, are in `tests/`. Inputs reach the tile through 200 Ohm with 100 ps edges, the bias sink is off in
sleep, and every tile run starts with all nodes at 0 V, as after a long sleep.

### Block results

The timing and latch rows come from those block benches, run one corner at a time with
`make sim-BENCH CORNER=C` on the schematics (2026-12-22), which sign-off does not run. The frontend rows
come from the frontend bench in the same CI run as the table above.

| figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| FIRE after the CLK edge, ns (timing) | 1.07 | 1.33 | 1.12 | 1.12 | 1.15 |
| StrongARM decision, ns (latch) | 0.22 | 0.34 | 0.16 | 0.24 | 0.30 |
| FIRE_B to RD, ns (latch) | 0.41 | 0.67 | 0.29 | 0.48 | 0.55 |
| current-source V_DS, mV (frontend) | 244 | 168 | 327 | 219 | 176 |
| header drop at FIRE, mV (frontend) | 13.9 | 14.1 | 12.6 | 13.9 | 13.6 |
| DEC to VSS outside the cell (tree, bypass copy), Ohm (frontend) | 913 | 1289 | 842 | 1330 | 1060 |
| AP margin at 1.1 ns, mV (frontend) | 146 | 101 | 193 | 121 | 109 |
| P margin at 1.1 ns, mV (frontend) | 102 | 75 | 132 | 89 | 78 |

## Documents

- `doc/failures.md`: the design failures met on the way, with cause and fix.
- `doc/design_review.rst`: the design review's findings, and the run that shows each fix.
- `signoff/pending`: the rows not met yet and the parts not built yet.
