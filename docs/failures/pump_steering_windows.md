# Pump: unequal steering windows gave a static charge per pulse (drill_pump)

Seen in: the unit bench of the pump (`benches/unit/drill_pump_tb.sp`), schematic, first current-steering
body, tt, ss_hot and ff_cold (runs not kept): at zero input each pulse put
+0.36 to +1.36 fC into vctrl (tt 0.61..0.92 fC at code 0, 0.36..0.85 fC at code 7, vctrl 1.4..0.4 V;
ss_hot up to 1.36 fC). Divided by the pulsed g_m times tau_pul this is a static sampling offset of
+97..+148 mV at code 0 and +14..+32 mV at code 7 (tt), up to +196 mV at ss_hot code 0. A variant run of
the same body (a design deck, not kept) at ss with TEMP=-40 gave 1.61..2.00 fC at code 0, and at ff with
TEMP=105 0.31..0.75 fC. (The variant runs use five of the bench's
six pumps and codes 0 and 7 only; at tt they give the bench's Q0 within 0.01 fC.)

Cause: the P pair and the N pair did not carry the output current for the same time. MPB (the P
current's dump) was turned off by a pfet on gb, one gate before g, while MNB was turned off by g, so the
P window opened a gate delay earlier and closed a gate delay later (MPA went off on g) than the N window
(MNA went off on gb). The N side also conducts only while gna is within about 50 mV of vh, which gna
reaches late through its nfet pass device. In a tt run at code 0 (a design run, not kept; pul
0.47 ns wide) the channel current of MPA integrated to the equivalent of 0.48 ns of I0 and that of MNA to
0.17 ns: 0.31 ns x 2.7 uA = 0.83 fC, all of the zero-input charge.

Fix: MPB is now turned off by g, through an nfet (0.5/0.15) from vdd that pulls gpb up to about
vdd - V_th, so that both pairs start on the same edge through the same kind of device; the vh pass
device MDNA1 went from 1 to 2 um and g is driven by an inv_2, so that gna reaches vh sooner. Cw_vl and
Cw_gb were corrected to the wire-load rule (6 fF each). The DC figures did not move (g_m, I_sat,
lin15, offsets, leakage identical to four digits). Q0 (fC) at vctrl 0.4 / 0.9 / 1.4 V, before -> after
(the same runs on the new body, not kept):

| run | code 0 | code 7 |
|---|---|---|
| tt | +0.92 / +0.79 / +0.61 -> +0.13 / -0.02 / -0.20 | +0.85 / +0.62 / +0.36 -> +0.22 / -0.01 / -0.26 |
| ss_hot | +1.36 / +1.23 / +0.75 -> +0.24 / +0.06 / -0.50 | +1.12 / +0.83 / +0.10 -> +0.26 / -0.02 / -0.81 |
| ff_cold | +0.70 / +0.58 / +0.46 -> +0.10 / -0.03 / -0.16 | +0.71 / +0.51 / +0.32 -> +0.14 / -0.06 / -0.24 |
| ss, -40 C | +2.00 / +1.88 / +1.61 -> +0.68 / +0.49 / +0.16 | +1.36 / +1.07 / +0.63 -> +0.36 / +0.09 / -0.32 |
| ff, 105 C | +0.58 / +0.48 / +0.36 -> +0.06 / -0.08 / -0.20 | +0.75 / +0.51 / +0.31 -> +0.15 / -0.09 / -0.30 |

What is left is mostly the vctrl-dependent step of xp and xn between the on and off states (largest at
ss_hot, vctrl 1.4 V, where MPA leaves saturation), which this change does not touch: at ss_hot code 7
the worst case over vctrl only went from 1.12 to 0.81 fC. The price is a shorter window: the pump now
carries current for 0.03..0.15 ns less than the width of pul (before: 0.05..0.06 ns more), so the
pulsed g_m at code 0 fell from 12.9 to 9.6 uS at tt (10.7 -> 7.7 ss_hot, 15.4 -> 11.8 ff_cold) and at
code 15 by 3 to 4 %. In the same tt diagnostic run after the fix, MPA and MNA each carried the
equivalent of 0.32 ns of I0 (pul 0.46 ns wide; a design run, not kept).
