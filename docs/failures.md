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
