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

## Results

RESULTS_TABLE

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

## Documents

- `docs/failures.md`: the design failures met on the way, with cause and fix.
- `doc/design_review.rst`: the design review's findings, and the run that shows each fix.
- `signoff/pending`: the rows not met yet and the parts not built yet.
