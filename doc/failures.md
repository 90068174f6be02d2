# Design failures

Each design failure met while building the channel: its cause and its fix, a few lines each. Attempts
at a limit still missed are recorded with their figure and run, so that a row can stand as out of reach
only after three recorded attempts and an analysis.

## Transconductor and common-mode loops

**Triode degeneration compresses.** The first unit degenerated its PMOS pair with two PMOS triode halves
around a tapped midpoint. Cause: two triode halves in series compress as v^2/(16 Vov^2); with Vov about
0.1 V the incremental Gm fell 12 to 17% at 0.18 V differential, HD3 about -36 dBc, and in the shaper the
peaking time at 40 fC moved about 5% from that at 2 fC (scratch runs, tt). Fix: about half of each half's
conductance is now a linear rppd in parallel, which keeps a 1.5:1 tuning range; HD3 -51.5 dBc at tt
(gm_hd3, schematic).

**Gm followed the input common mode.** Cause: the split PMOS tails' output resistance shunts each source
to ac ground; at 0.55 V input the tails approach triode and Gm rose 43%. A level-shifter sink at a low
drain voltage added to it. Fix: tails L 16 um (r_out about 20 MOhm), the level shifter's current cut to
0.1 uA, input pair in weak inversion with its bulk at its source: Gm moves about 1.2% per 100 mV of
input CM at tt (scratch sweep), against the plan's 0.3%.

**Node common modes.** Cause: with the PMOS-input unit, node 2 at 0.5 V left the tails no headroom at the
top of its swing, and node 1 at 0.35 V left the level shifter's sink none at the bottom. Fix: vcm1 0.40 V,
vcm2 0.45 V and vref 0.536 V from the bias ladder (the CSA's out - node 1 is then about 0.14 V at rest).

**A latched operating point.** Cause: with a fixed share of each output's source current, inputs high
enough to cut the pair off leave the sinks below the sources, and the shaper sat at both node pairs
high. Fix: all of the source current is under the cmfb's control, and a 0.5 uA floor sink per output
pulls the nodes back down when the pair is cut off.

**Wide single-finger devices.** Cause: a 64 um single-finger PMOS tail carried 0.72 uA where its
8-finger equivalent carried 3.2 uA (the kit's model takes a finger's width into its threshold), so a
mirror of unlike fingers was off by a factor of 3 and the shaper held its nodes 150 mV high. Fix: every
mirror now pairs devices of one finger width (ng set so that fingers are 2 to 8 um).

**Node 2's common-mode loop rang.** Cause: the cmfb's ctl drives the sources of all ten units on node 2,
so that loop crossed near 6 MHz where ctl's own pole left about 20 deg. Fix: 60 kOhm of source
degeneration in each sense device and small (4 um^2) unit source gates; cmfb_loop at tt: node 2 58 deg,
node 1 89 deg, replica 88 deg (schematic).

**The replica's unit ran open loop while parked.** Cause: its cmfb sensed Cr, so while the unit's
current was parked in vcm2 nothing held the unit's outputs, and it dumped microamps into the bias
ladder (vcm2 fell from 0.45 to 0.36 V). Fix: the cmfb senses the unit's side of the integrate
switches, which is Cr while integrating and vcm2 while parked.

**Replica switches.** Cause: the first replica netlist had gate and source swapped on every switch, and
NMOS-only switches could not pass vthp at 1.08 V. Fix: transmission gates in the kit's d g s b order.

### Second cut of the unit

**The NMOS level shift attenuates.** The plan's NMOS follower from the input (bulk on vss) copies the
input onto the triode drain with a gain of 1/n, about 0.8, and every noise factor term of the triode
and the output sources grows by 1/0.8. Fix: the shift runs upward from the triode drain, a PMOS
follower with its bulk at its source (gain 1), and a PMOS pair forces it onto the input.

**The common-mode sense on the input gates was not linear.** Cause: a weak-inversion PMOS pair
summing inp and inn reads a lower common mode as |vd| grows (a cosh), so the shift currents and the
triode-drain common mode moved with vd^2: HD3 -37.6 dBc at 1 MHz (scratch deck, tt, vtune 0.75 V).
Fix: the sense compares the centre of the subthreshold pair's resistor chain with a replica chain
from vdref: HD3 -56.8 dBc (same deck).

**The drain regulation rang.** Cause: the error amplifier's output node is an integrator, and the
triode drain (60 fF of triode channel), the shift's output and the mirror each put a pole near
20 to 40 MHz; the closed-loop drain response peaked 6.6 times near 40 MHz and HD3 was -44 dBc.
Tried: 5 to 400 fF at the error amplifier's output (peaking 3.6 to 1.0, HD3 -54 to -46 dBc), a
shorter shift device and a smaller pair. Fix: 150 fF with 100 kOhm in series (a zero), the shift at
L 0.25 um: no peaking, HD3 -51.3 dBc at tt (gm_hd3, schematic).

**The triode pair has almost no third-order term to cancel.** The kit's long NMOS triode pair,
driven on its drains at t_cm 0.14 V, measured a3/a1 between -0.06 and +0.11 /V^2 over tt, ss and ff
(W/L 0.15/6 to 0.5/36 um, vtune 0.6 to 0.9 V), where the plan assumed -0.6 /V^2. The unit's distortion
at 1 MHz comes from the drain regulation's finite loop gain: its third harmonic lies 110 to 130 deg
from the fundamental's cube, mostly in quadrature, and a memoryless subthreshold pair cancels only
the in-phase part. Attempts at hd3_delta_db (limit 10 dB at tt): (1) sub pair at 14.5 nA a device,
2.6 dB (scratch deck, tt); (2) at 7 nA a device, 4.5 dB (gm_compensation, tt, schematic; 2.64 dB with
the W/L 1 output sources, HD3 -49.08 on, -46.44 off); (3) a faster drain regulation, so that the
residual is the static term that the pair can cancel: the 0.3/18 triode and 96 fF above, 4.77 dB
(gm_compensation, tt, schematic: HD3 -54.89 on, -50.12 off, Gm matched 0.02%); in scratch decks at tt
the 0.15/9 triode with 105 fF gave 7.7 dB (-59.6 on, -51.9 off), with 75 fF 9.3 dB (-63.2 on, -53.9
off) at a closed-loop peaking of 3.1. Analysis: the faster loop improves HD3 with the pair off as
well, towards its static -57 dBc, while the pair's own static residual is -64 dBc (10 kHz, pair on,
still compressive); the delta is therefore bounded by the gap between those two static figures (7 dB)
plus the little that the loop leaves, 5 to 9 dB in these runs, unless the static residual is cancelled to below -67 dBc and the dynamic term is pushed under it, which needs a drain
loop about three times faster than now with a triode of at most ~1.4 um^2 (Gm sigma near 1% a unit)
or a drain pole that does not carry the triode's channel. Not met.

**Gm follows the input common mode by about 1%/100 mV.** Cause: the shift's Vsg must follow the
input common mode 1:1 (t_cm = vdref), so its current moves e-fold per n Ut and the common-mode
amplifier (gain ~70) leaves 3 mV of t_cm error per 100 mV. Tried: common-mode pair L 1 to 2 um and
shift sources from strong to moderate inversion: 1.6 to 1.08%/100 mV at tt (gm_unit, schematic).
Not met (limit 0.5).

**Gm after a common-mode step.** The drain loops copy a 90 mV input step onto the triode drains at
once, and the common-mode loop must then raise every shift's current about ten times to take it off:
Gm 9.1% off at tt 0.1 us after the step (gm_unit, schematic; 5.3 at ss_hot, 13.7 at ff_cold, 23.9 at
ss_cold). Not met (limit 0.5): the step must not reach the drains (a drain reference free of the
input common mode) rather than be corrected after it.

**HD3 at ss_cold.** First cut of the cause: a PMOS Vsg of 0.24 to 0.26 V at 0 C and ss leaves the
shift at about 50 nA, so its output pole slows the drain loop: -39.0 dBc (gm_hd3, ss_cold, schematic).
Attempt 1: vdref 0.12 V (more shift current): -37.9 dBc (scratch deck, ss_cold). With the W/L 1 output
sources the unit read -41.35 dBc there (gm_hd3, ss_cold, schematic). Attempt 2: the compensation
cut from 150 to 105 fF with the 0.5/30 triode: -43.44 dBc (scratch deck, ss_cold), but the closed-loop
drain response then peaked 1.67 times at tt and 1.83 at ff_cold near 25 MHz. Attempt 3 found the
cause below (the triode's own channel charge on its drain, not the shift): fix met, -44.31 dBc.

**The triode's channel charge limits the drain loop and distorts in quadrature.** At tt with the
subthreshold pair off, the unit's HD3 was -57.9 dBc at 10 kHz (in phase, compressive) and -46.1 dBc
at 1 MHz at 249 deg from the fundamental's cube; the triode-drain difference alone carried -53.0 dBc
and the triode's drain current -47.3 dBc (scratch deck with sense sources at the triode drains, tt).
The 0.5/30 triode puts ~57 fF of channel on each drain (Gm led by 8.5 deg at 1 MHz): its charging
current, 15% of the signal at 1 MHz, comes through the feed and follows the channel's nonlinear
charge, and the drain's pole ((n gm_feed + g) / C, 20 to 30 MHz) held the error amplifier's crossover
down. Doubling the shift's current (W 96 um, its source W/L 1) left the drain difference at -55.0 dBc
and put more gate on the drain (scratch, tt), so the shift was not the limit. Fix: triode W/L 0.3/18
(5.4 um^2, a third of the charge) and the compensation 96 fF with 77 kOhm (closed-loop peaking 1.19 at
ff_cold, scratch). HD3 -54.89 dBc at tt, -49.78 at ss_hot, -52.26 at ff_cold, -44.31 at ss_cold
(gm_hd3, each corner, schematic). Costs: the narrower triode spreads Gm more over the corners (vtune
at the target 0.5842 V at ff_cold to 0.9487 V at ss_hot), so the tune window is now 0.608 to 0.945 V
at tt (tune_range_high 7.02% at ss_hot, tune_range_low 8.25% at ff_cold, largest step 1.70% at
ss_cold; gm_unit, schematic); unit_noise_30k at tt 6.03 from 5.98 (the triode's 1/f); and the
triode's area falls from 15 to 5.4 um^2, about 1.7 times the Gm mismatch of one unit. The gm_ratio
mismatch run that would show that did not produce a figure (its deck stops on 'indexing a scalar').
Smaller still (0.15/9, 1.35 um^2) reached -45.94 dBc at ss_cold and -55.6 at tt (scratch) but would
put the unit's Gm sigma near 1%.

**Noise factor at 30 kHz.** The triode pair costs F ~2.4 (its drain CM 0.14 V against an overdrive
of ~0.35 V), the degenerated sources ~0.6, the shifts, error amplifiers and subthreshold pair the
rest, and 1/f of the small devices doubled it at 30 kHz. Tried: error-amplifier pair 4 to 16 um^2,
mirror 2 to 8 um^2, output sources 2 to 4 um^2, subthreshold pair 14.5 to 7 nA: F at 30 kHz 8.2 to
6.0, at 1 MHz 4.9 to 4.7 (scratch deck and gm_unit, tt, schematic).
Breakdown at 30 kHz with the 0.3/18 triode (scratch .noise of the gm_unit deck, tt, F 6.03): triode
pair 2.54 (its 1/f 0.12), output sources' rppd 0.72 and their PMOS 0.30, shifts 0.68 (1/f 0.40),
error-amplifier pairs 0.94 (1/f 0.57), subthreshold pair 0.24, shift sources 0.23. What is left to
cut lies in gates that load something: the shift's gate sits on the triode drain (the drain loop's
pole, above), the error pair's sense gate on the shift's output, and its input gate on the
integrating nodes, where 16 more um^2 per unit would add ~0.2 pF to node 2 that the replica's Cr does
not see (about 2% of w0). Larger error-amplifier currents cut their thermal share (0.37) but need the
compensation to be redone. Not met (5.85 at ss_hot, gm_unit, schematic).

**What the narrower triode cost.** Against the 0.5/30 triode at the same bias taps (gm_unit,
schematic, each corner): unit_noise_30k 6.03 from 5.98 at tt and 5.85 from 5.83 at ss_hot;
gm_cm_step_pct 16.12 from 15.64 at tt, 13.02 from 13.03 at ss_hot; gm_cm_pct_per_100mv 1.57 from 1.58
at tt. Those rows were missed before and stay missed by about the same; hd3 went from missed to met.

### HD3 hot with typical and fast NMOS

**The drain loop lost its gain at the low end of the triode drain's swing.** The four sign-off corners
never run hot with typical or fast NMOS. gm_hd3 on the extracted unit at the twelve crossings of 1.08
and 1.32 V with 0 and 85 C for tt, ss and ff (signoff/hd3_crossings.toml, 462c9a8) read -32.39 dBc at ff,
1.08 V, 85 C, -34.86 at ff, 1.32 V, 85 C, -39.23 at tt, 1.08 V, 85 C and -43.13 at tt, 1.32 V, 85 C.
Cause: the feed's threshold is low there (0.165 V at ff, 85 C), so where the triode drain swings down
to 0.04 to 0.06 V the error amplifier must hold the feed's gate at 0.09 to 0.125 V. Its 2/4 um NMOS
mirror, in moderate inversion at 2 uA, needs 0.22 V and sat in triode (gds 9 uS against the pair's gm
of 42 uS), so the loop's gain fell on one half of the swing. The drain difference itself read -38.6 dBc
at 100 kHz (ff, 1.32 V, 85 C, bcs, vtune 0.70 V, scratch deck on the extracted unit), where the triode
pair alone, driven from ideal sources there, reads -73.8 dBc; with sub_en low the unit was only 0.4 dB
worse, so the subthreshold pair was not the lever. At ss_cold the limit is the other one: the drain
loop's speed, whose even-order tracking error moves the triode drains' common mode at 2f (3.4 mV peak
to peak at 1 MHz) and so the triode's Gm.
Attempts (sizes patched into the extracted unit and its schematic, gm_hd3 at 22 corners: the twelve,
the seven crossings of `make crossings`, tt, and tt and ff at 1.2 and 1.32 V hot; scratch runs):
(1) a weaker feed alone: 1/4 um gave -40.06 dBc at ff, 1.08 V, 85 C but -41.30 at ss_cold, where the
slower feed slows the loop; 2/2 um gave -36.74, 1/2 um -40.59 and -43.31 at ss_cold. (2) a wider mirror
alone: 8/2 um gave -38.21 at ff, 1.08 V, 85 C, and its larger gm raised the noise factor at 30 kHz to
5.94 at tt (5.82 before). (3) both, with 6 uA tails to win back the speed: 8/4 um mirror, 1/2 um feed:
-45.42 at ff, 1.08 V, 85 C and -43.78 at ss_cold, but the drain loop's closed-loop response peaked 2.24
times at tt (1.94 before, extracted) and gm_cm_pct_per_100mv rose to 1.420 at tt from 1.407; a larger
compensation capacitor traded peaking against HD3 at ss_cold along one line (115 fF: 2.00 and -43.48;
136 fF: 1.72 and -43.13), and a larger zero resistor only raised the peaking.
Fix: feeds 0.5/1 um (the same W/L as 1/2 with a quarter of the gate), mirrors 8/4 um, 6 uA tails,
compensation 115 fF with 64 kOhm, and the common-mode amplifier's mirror 2/8 um, whose gain takes the
rise in gm_cm_pct_per_100mv back and more. On the drawn unit (8649768): HD3 at the twelve crossings
-43.57 dBc at worst (ss, 1.08 V, 0 C, -43.94 before), -46.26 at ff, 1.08 V, 85 C; -47.71 to -52.18 at the
seven crossings of `make crossings`. Costs: 4.5 uA more a unit (the tails); the drain loop's closed-loop
peaking 2.15 at tt, 2.13 at ff_cold, 1.64 at ss_hot and 1.58 at ss_cold against 1.94, 2.06, 1.55 and
1.53 (scratch AC of the triode-drain difference, extracted); the Gm at code 0 at x_ff_wcs 7.14% above
the target against 6.91% (gm_unit, extracted both); gm_cm_step_pct at x_ss_bcs 25.6% against 17.6%,
while it fell at every sign-off corner.

**The mended unit made the channel's listed misses grow (make check on 311a97c, channel, extracted).**
With the drain loop above, the search ends on code 32 at tt (33 before: the last decision, at code 33,
held +0.26 mV where it held -0.23), 62 at ss_hot, 13 at ff_cold and 37 at ss_cold (38). The peaking
time reads 1.023 to 1.068 us at tt (1.013 to 1.053 before), 1.061 to 1.130 at ss_hot (1.065 to 1.132),
1.030 to 1.132 at ff_cold (1.036 to 1.128) and 1.025 to 1.388 at ss_cold (0.991 to 1.368); INL 0.12,
1.50, 0.16 and 1.93% (0.10, 1.33, 0.10 and 1.14). Cause, as far as traced: the growth with charge is
node 1's common-mode step lowering the unit's Gm (the peaking_time row's cause). gm_cm_step_pct, read
0.1 us after the step, fell at every sign-off corner (16.3% at tt against 19.2), but the Gm's mean
deficit over the 0.3 us after the step, which a pulse's peak integrates, rose at tt and ff_cold: 15.93%
against 15.46 at tt, 23.05 against 22.38 at ff_cold, 11.53 against 11.74 at ss_hot (scratch runs of gm_unit's step deck on
the extracted unit), with the drain loop's closed-loop peaking (2.15 against 1.94 at tt). With the
common-mode amplifier's mirror back at 1/4 um the deficit read 15.58, 11.47 and 22.57, and
gm_cm_pct_per_100mv 1.42%/100 mV at tt against 1.41 listed (scratch, unit only; the channel was not run
on it). Not mended: the rows stand in signoff/pending with these figures.

**Winning the grown misses back through the triode-drain common-mode amplifier (not taken; scratch runs
on 1ff0efc).** Where the deficit comes from (gm_unit's step deck on the extracted unit at tt, with the
nodes of one unit printed): the drain loop carries the 90 mV step onto the triode drains within 40 ns
(their common mode from 0.132 to 0.226 V), and the common-mode amplifier then moves cu by 0.3 V, slewing
on about half of its 1 uA tail, since the shifts (W/L 192, weak inversion) need some 14 times their
current for 90 mV more Vsg. At ss_cold that amplifier has no headroom: its inputs sit at the input common
mode plus a PMOS Vsg (cc 0.779 V) and its tail is left 3 mV (ec 1.079 V at 1.08 V), so it runs on a
fraction of its current. The unit of 462c9a8, drawn and extracted, in the present channel bench at
ss_cold gives code 38, 0.991 to 1.368 us and INL 1.14%, the figures before the mend: ss_cold's growth is
the unit's, not the bench's (scratch run). Attempts (sizes patched into the extracted unit and its
schematic; the Gm's mean deficit over 0.3 us after the step at tt, ss_hot, ff_cold and ss_cold, against
15.9, 11.5, 23.1 and 31.1% on the present unit):
(1) the amplifier's tail at 3 uA (xtac 24/2): 11.4, 9.9, 16.8 and 30.9%; HD3 met at the 22 corners of
the crossings configurations (-43.58 dBc at worst, ss, 1.08 V, 0 C), but the smaller offset raised the
triode drains' common mode by 1.2 mV at tt, and the triode's noise with it (noise factor at 30 kHz 5.729
against 5.708). Not run in the channel: that scratch run at ss_cold ran out of ngspice's 15 minutes for
its operating point, on a machine shared with a CI run.
(2) the same with xsur 3.5% narrower than xsup, which holds that common mode (5.707 at tt, 5.392 at
ss_hot, tune step 1.797% at ss_cold), HD3 met at the 22 corners (-43.55 dBc at worst), drawn (DRC clean,
LVS match, 23058 um^2) and run in the channel at the four corners (scratch runs, extracted): tt code 32,
1.024 to 1.054 us, INL 0.12%, 0.766 mW; ss_hot 1.066 to 1.124 us, INL 1.42%; ff_cold 1.031 to 1.089 us,
INL 0.08%; ss_cold code 37, 1.028 to 1.411 us, INL 2.08%. ss_cold grew further, and gm_cm_pct_per_100mv
rose at the hot crossings with fast NMOS (8.02%/100 mV at x_ff_hot_low against 7.27, 3.93 at
x_sf_hot_low against 3.36).
(3) the amplifier's pair at 16/1 um, for headroom at ss_cold: 15.1, 10.4, 22.0 and 25.8%, but
gm_cm_pct_per_100mv 8.2 at ff_cold (5.5) and the noise factor 5.733 at tt; with a 2 uA tail as well, HD3
at ss, 1.32 V, 0 C fell to -39.9 dBc (-54.7). (4) The current mirror at 6/8 um with the 3 uA tail and the
narrower xsur: 1.59%/100 mV at tt. None was taken.
Analysis: the tail's current buys speed at tt, ss_hot and ff_cold, but not at ss_cold, where the
amplifier's inputs and tail do not fit under 1.08 V; an NMOS pair would fit there, while at fast NMOS
and 85 C cu runs down to 0.3 V, below such a pair's output range. The mend is an amplifier whose range
covers both ends (cu 0.03 to 0.96 V over the corners and the step), not built.

**The shaper's loop benches found an unstable operating point at ss_cold.** With the new unit, ngspice's
first DC solution of the shaper in gm_loop had node 1 at 0.16 V with its cmfb's control at 0.055 V, and
in cmfb_loop's node-1 deck node 1 at 0.42 V: gm_loop read 74.0 deg at a unity-gain frequency of 0.119 MHz
and the node-1 loop 75.1 deg. A transient from either point, with a 1 nA kick, returns to node 1 at
0.361 V. Guesses at the nodes' levels (.nodeset, also with both controls) still landed on 0.42 V. Fix:
the shaper's loop benches take their operating point from a 60 us settled transient (ngspice's
optran, lugsail/loop.py's settle): 77.7 deg at 0.0736 MHz and 90.3 deg at ss_cold. The channel's front end
at ss_cold met the same: with the CSA pinned, its first DC solution had node 1 at 0.406 and 0.403 V (ctl1
0.267 V), and with the pins released from there no guess reached a DC operating point, so the channel at
ss_cold gave no figures (CI on 8649768). Fix: the pinned front end's state comes from a 60 us settled
transient (node 1 at 0.367 V, ctl1 0.133 V), and the released front end converges from it (enc at
ss_cold, scratch run).

### ss_cold since the drain-loop mend

**With its inputs at vcm1 the unit misses HD3 at ss_cold, and the channel's 8 and 16 fC pulses there
are long.** The shaper's six G21 units have node 1 (vcm1) on their inputs; gm_hd3 and hd3_crossings
biased the inputs at vcm2 only. gm_hd3 with `--inputs vcm1` (rows hd3_vcm1; `signoff sim` on 0e7c218,
extracted unit): -51.64, -50.46, -49.40 and -41.64 dBc at tt, ss_hot, ff_cold and ss_cold (-43.46 at
ss_cold with the inputs at vcm2), and at the twelve crossings -31.18 dBc at ss, 1.32 V, 0 C and -41.64 at
ss, 1.08 V, 0 C, the others -45.76 to -53.32. The channel at ss_cold (`signoff sim` on 0e7c218,
extracted) ends on code 37 with 1.025, 1.081, 1.151, 1.205, 1.276 and 1.388 us at 2, 8, 16, 24, 32 and
40 fC, INL 1.93%; the unit of 462c9a8 gave 0.991 to 1.368 us and 1.14% in the same bench (above).
Cause, as traced (scratch operating points and AC on the schematic, inputs at vcm1): (a) at ss_cold the
shifts xup, xun and xur carry 24 nA each. Their Vsg is the input common mode less vdref (0.24 V), deep in
weak inversion for a slow PMOS at 0 C (gm 0.8 uS), so the drain loop's u node has its pole near 1 MHz,
and 22 mV less input common mode at vcm1 takes half that current. (b) The triode-drain common-mode
amplifier's tail carries 18 nA there, with 0.8 mV across it. Its loop (broken at xcr's gate) crosses at
0.45 MHz, and after +90 mV of input common mode at 5 kHz. A pulse's common-mode step on node 1 therefore
stays on the triode drains: the unit's Gm after gm_unit's 90 mV step is on average 21.0% low over the
next microsecond, and 13.2% low after 1 us (scratch run of gm_unit's step deck over 3 us, extracted).
(c) At ss, 1.32 V, 0 C that amplifier has headroom, and the same loop crosses at 6.3 MHz with -18.6 deg
of margin on the schematic; the extracted unit reads -31.18 dBc there.
Attempts (scratch runs on 787e93b; drawn ones DRC clean and LVS matched by signoff/transconductor.toml):
(1) An NMOS-input amplifier (1 uA tail from ib, 8/2 um pair, 8/2 um PMOS loads mirrored to cu, one side
through the 2/8 um NMOS mirror). Its tail node sits at 0.42 to 0.50 V at ss_cold, but its loop had
-46 deg there and oscillated at 4.25 MHz (HD3 -28.5 dBc with the inputs at vcm1, schematic).
Compensated (50 kOhm in each source, 0.6 pF with 200 kOhm from cu to vdd) and with the shifts twice as
wide, it holds 64 deg or more at the seven corners of the loop bench (schematic), and drawn (33034 um^2)
it reads -45.74 and -43.30 dBc at ss_cold (vcm2, vcm1). The Gm after the step is 10.5% low on average
over 1 us and 2.8% at 1 us. But gm_cm_pct_per_100mv reads 1.22 at ss_cold (0.25 now, limit 0.5), and
the tune step 1.819%. At tt its loop crosses at 0.71 MHz (4.0 now, schematic): the mean deficit there
is 15.2% against 6.3, gm_cm_pct_per_100mv 1.79 (1.28), HD3 -47.42 dBc (-51.71). Without degeneration,
and with longer loads or mirror (8/6, 16/4, 2/16 um), the sensitivity at ss_cold stays at 0.74 to 1.0
(schematic), so it is not the loop's gain. vtune moves 5 to 7 mV up
there and the tune step to 1.84 to 1.87%: the triode drains' common mode sits 6 mV higher (0.1339 V
against 0.1279 at ss_cold) and rises 0.47 mV for 50 mV more input common mode, where the present
amplifier's falls 0.07 mV (operating points, schematic).
(2) The shifts and their sources four times as wide (192/0.25 and 8/4 um). Schematic: -47.44 dBc at
ss_cold with the inputs at vcm1, and noise factor 5.02 at 30 kHz at tt (5.71). Drawn, with each shift
in two halves for the latch-up tie rule (36027 um^2), it reads -43.47: the shifts' wells and wiring on
u grow with their width (u to vss 32.8 fF against 11.4), and with the u nets' wiring capacitance
removed it reads -45.81. The larger gates on cu slow the common-mode loop at tt (gm_cm_step_pct 27.5%,
schematic).
(3) The shifts and sources twice as wide, with a 2 uA amplifier tail to keep its loop's speed at tt
(25749 um^2). At ss_cold: -45.75 and -43.25 dBc; the crossing at ss, 1.32 V, 0 C with the inputs at
vcm1 reads -40.04, where the faster loop has less margin. Channel at ss_cold: code 37, 1.021, 1.082,
1.159, 1.230, 1.300 and 1.369 us, INL 2.56%: the faster drain loop puts the step on the triode drains
sooner (mean Gm deficit 23.5%).
(4) The shifts and sources twice as wide, the 1 uA tail, and cu compensated by 0.6 pF with 200 kOhm to
vdd (29592 um^2). The loop holds 59.5 deg or more at the seven corners (schematic). At ss_cold: -45.68
and -43.25 dBc; at ss, 1.32 V, 0 C with the inputs at vcm1: -46.55; at tt: noise factor 5.25 at 30 kHz,
1.285%/100 mV, gm_cm_step_pct 19.7%, 23.6 uA a unit (21.9). But the capacitor slows the starved loop at
ss_cold further (mean deficit 27.6%). Channel at ss_cold: code 38, 0.997, 1.023, 1.056, 1.087, 1.122
and 1.229 us, but INL 4.58%: with the step held on the triode drains through the pulse, the gain falls
with the charge, and the peaking time grows less with it (not traced further). On (4), 8 uA
error-amplifier tails give -43.88 dBc at ss_cold with the inputs at vcm1, and 97 fF compensation gives
-43.54.
None was taken.
Analysis: ss_cold has two limits of its own. The shifts' current density sets the drain loop's u-node
pole; a wider shift helps the schematic, but drawn it gains only about 1.6 dB, because the well and
the wiring grow with it. The common-mode amplifier needs headroom at ss_cold, speed there, and margin at
ss, 1.32 V, 0 C. Its loop gain swings with the corner, because xsur's transconductance against xur's
is near 1 in weak inversion at ss_cold and lower at tt; so a compensation that holds ss, 1.32 V, 0 C
slows ss_cold and tt, and the NMOS-input amplifier that fixes ss_cold moves the triode drains' common
mode with the input's. Mend (not built): an amplifier with headroom at ss_cold whose loop gain does not
follow the corner, so that one compensation serves ss_cold, ss at 1.32 V and tt, and whose systematic
offset does not follow the input common mode; with the shifts twice as wide. The rows hd3_vcm1 (both
configurations), peaking_8fc_ss_cold and peaking_16fc_ss_cold stand in signoff/pending.
(5) The shifts' wells on their gates (next section, its attempt 7, 9e43a30, taken back): at ss_cold the
shifts carried 58 nA, and HD3 there read -46.43 dBc with the inputs at vcm1 and -49.14 at vcm2, met at
every corner and crossing. The amplifier's tail still carried 19 nA at ss_cold (schematic), and the 8 and
16 fC pulses read 1.067 and 1.117 us (code 38), INL 2.06%. The rows stay in signoff/pending with five
attempts and the analysis above.

### The triode-drain common-mode loop at ss, 1.32 V, 0 C

**With its inputs at vcm1 the unit's triode-drain common-mode loop oscillates at ss, 1.32 V, 0 C.**
unit_cm_loop (a 20 mV, 20 ns common-mode kick on both inputs, then 30 us; the loop broken at xcr's gate
for its margin; `signoff sim` on 2f69803, extracted unit, at the twelve crossings and four corners): at
ss, 1.32 V, 0 C with the inputs at vcm1 the output common-mode current still swings 91.3% of its first
swing 19 to 29 us after the kick, cu 178.7 mV peak to peak, and the loop reads -15.94 deg at 4.54 MHz
(15.11 deg with the inputs at vcm2, where the ring dies). Every other crossing and corner settles, the
least margin 21.01 deg at tt, 1.08 V, 0 C (vcm1). gm_hd3_vcm1 reads that ring as -31.18 dBc. Cause: the
shifts xup, xun and xur carry 48.5 nA there (Vsg 0.26 V, weak inversion; operating point, schematic), and
with their bulk on their source the drain junction and the well sit on u and ur; so ur's pole falls near
the crossing of an amplifier that has its whole tail at 1.32 V. The channel bench reaches no operating
point at that corner (the front end alone none from any of its guesses, and the whole channel's
transient operating point stops on the detector diode's leak; a settled front end as the guess left the
CSA railed high), so peaking_ss_high_cold is not measured; listed in signoff/pending.
Attempts (scratch runs on 9e2730f's benches, schematic unless said; margins with the inputs at vcm1):
(1) Each shift's well on its own gate (xup on tp, xun on tn, xur on vdref), forward by Vsg (~0.24 V): the
threshold falls, so the same Vsg carries five times the current (21 to 106 nA at ss_cold for one 48/0.25
um shift, operating point), and the drain junction and well leave u and ur while u - t stays a function
of the current alone. At 48 um, with an NMOS source-follower down-shift of cc and hr (4/1 um, 1 uA sinks)
before the pair: the tail had 1.04 uA at ss_cold and the loop crossed at 5.1 MHz there, but with 35.6
deg, and at 1.32 V the amplifier's output lacked the top of cu's range (no loop gain at tt, 1.32 V, 0 C
and at ff, 1.32 V, 85 C with 4/4 um sources). (2) Wells on the gates at 48 um, sources 4/4 um: 58.6 deg
or more everywhere, but 27 uA a shift at ff, 1.32 V, 85 C with the inputs at vcm2, and the loop at 1.3
MHz at tt, 1.08 V, 0 C. (3) At 24 um with 2/4 um sources: 39.9 deg at ss, 1.32 V, 0 C, and at ff, 1.32
V, 85 C cu at its floor (0.15 V) with the inputs at vcm2. (4) At 12 um: 20.5 deg at ss, 1.32 V, 0 C.
(5) At 24 um with 4/4 um sources: 46.1 deg or more (48.75 extracted), HD3 -46.31 dBc at ss_cold with the
inputs at vcm1 (extracted), but gm_cm_pct_per_100mv 0.521 at ss_cold against 0.5 (0.247 now). (6) (5)
with a 2/16 um mirror: 0.345, but 36.6 deg; with the pair at 16/2 um as well: 0.083, but 31.2 deg.
(7) (5) with a 1/12 um mirror, drawn (22935 um^2, DRC and LVS pass) and landed as 9e43a30. Extracted
(`signoff sim` on 9e43a30): every corner and crossing settles, the least margin 41.86 deg at ss, 1.32 V,
0 C, where the kick still dies with the inputs 13 mV under vcm1 (node 1's level in the channel) but
rings 30 mV under it (52.8%); HD3 met everywhere, with the inputs at vcm1 -46.43 dBc at ss_cold and
-52.30 at ss, 1.32 V, 0 C, -45.02 at worst (ff, 1.08 V, 85 C), at vcm2 -45.25 at worst; gm_unit at tt
noise factor 5.49 (5.71 now), gm_cm_pct_per_100mv 0.86 (1.28) and 0.23 at ss_cold (0.25),
gm_cm_step_pct 23.8% (16.3) and 26.9 at ss_cold (37.6), tune step 1.824% at ss_cold (1.806); the subthreshold
pair -5.28 dB at tt (gm_compensation); ENC 249.2 and 480.2 e at tt and ss_hot. The loop crosses lower at
tt (1.69 MHz against 3.21), so the Gm after node 1's common-mode step recovers more slowly: the channel
(`signoff sim` of the unit of 9e43a30, extracted) ended on codes 33, 62, 14, 38 with 1.015 to 1.098 us at
tt, 1.065 to 1.159 at ss_hot, 1.022 to 1.175 at ff_cold and 1.028 to 1.323 at ss_cold (8 and 16 fC
1.067 and 1.117 us), INL 0.12, 2.01, 0.20 and 2.06%, 0.808 mW at tt. And the model bench then missed
model_agreement at ss_hot, 4.27% at code 16 against 3 (2.09% now), where node 1 sits 35 to 65 mV above
vcm1 at the low codes; so it was taken back (2f69803). (8) (7) with the sources at 4/2 um, as little gate
on cu as at 2/4: gm_cm_step_pct 15.5% at tt, but 22.3 deg at ss, 1.32 V, 0 C and 31.2 at tt, 1.08 V, 0 C.
(9) (8) with xhr and xtar scaled to a quarter (4/1 and 2/2 um at 0.25 uA, less gate on ur): 16.4 deg.
Analysis: at a fixed Vsg the shift's current spreads some 160 times over the range (58 nA to 9.4 uA with
the wells on the gates), so the sources' gate on cu, which sets the loop's speed, is bought with the range
cu must cover, and the ur pole, which sets the margin at ss, 1.32 V, 0 C, trades against the loop's speed
at tt; the wells on the gates also move the unit's Gm against the input common mode enough that the
model no longer follows the shaper at ss_hot, where node 1 sits well above vcm1. Mend (not built): the
wells on the gates with a second pole at cu that does not sit on the shift (a compensation with a zero,
or an amplifier whose gain falls at 1.32 V), checked against the model at ss_hot with node 1 where the
shaper puts it.

## Front end (CSA and servo)

**Gain at the top of the swing at 1.08 V.** The first plain folded cascode reached only 53 to 62 dB at
out = 0.75 V: the PMOS fold source at ~240 uA needed too much voltage. Fix: most of the input current
comes from a PMOS into the node below the input cascode; the fold runs at ~75 uA in weak inversion.

**Bias-line coupling.** Undecoupled cascode bias lines cut the CSA's margin to 55 deg (poles near
10 MHz). Fix: 1 pF MIM on the PMOS cascode bias and filtered bias lines.

**Bias noise.** ENC came to 297 e at tt because the mirror ratios multiplied the bias diodes' noise.
Fix: MOS-resistor into MIM filters with corners near 10 kHz (164 e for the CSA alone, scratch run).

**Servo too fast.** The first servo crossed near 40 krad/s, above half the reset pole, and its
correction tail on pzn was ~46 fC per 2 fC pulse. Fix: a 10 nA tail with 1-in-8 gm splitting, crossover
0.5 to 1 kHz.

**Servo offset at ss_hot.** A short mirror left its diode out of saturation at 85 C (11 mV offset).
Fix: 0.5/40 um mirror devices.

**I0 at ss_cold** came to 0.297 nA. Fix: the 1 uA mirror device widened to 1.12 um (0.34 to 0.45 nA).

**The CSA's loop could not be broken in a bench.** It never crosses a port of the leaf, and a bench
gets only the cells it names. Fix: csa.sp holds csa_amp and csa_feedback as inner subcircuits; csa_loop
probes between them beside an intact copy.

**Mz at the edge of saturation (R1).** Cause: with vref 0.536 V and node 1 at 0.40 V, Mz had 0.136 V of
source-drain voltage at rest. Fix: vref 0.58 V and vcm1 0.38 V from the ladder. Taken exactly, those left
out less node 1 at 0.196 V at ss_hot (csa_loop, schematic), because Mz' draws ~130 nA at 85 C from the
ladder's top (~2.6 mV in its 20 kOhm) and the servo sits 1.2 mV low there. The ladder now gives 0.5825 V
and 0.3785 V (both within 5 mV of their levels at every corner): out less node 1 is 0.2002 to 0.2048 V,
and Mz against 32 Mf is within 1.37% of 1 at rest, at a 40 fC step and in its tail at every corner
(csa_loop, all four corners, schematic).

**The front end's operating point at ss_cold.** With only in, out and vg guessed, the operating point fell
back to a transient one that had not charged the 4 pF bias filters, and the amplifier sat with its sources
off (out 0.02 V). Fix: nodesets on the filter outputs too. A third or fourth CSA in the same deck (for the
gain at the top of the swing) made it fail again whatever the guesses, so the gain has its own deck
(csa_gain) with one amplifier per level.

**A gain figure that measured the servo.** Out over in at 1 Hz with the servo closed read 35 dB at tt: the
servo drives the reset gates, whose currents move out directly. With the gates grounded at 1 Hz it read
69 dB, set by Mz's transconductance (32 times Mf's, 2 MOhm at 25 C, 0.26 MOhm at 85 C) rather than by the
amplifier. Fix: csa_gain drives the amplifier alone (reset gates at vdd) with its DC held through 1 MH.

**Gain at the top of the swing at 85 C (open).** At out = vref + 0.2 V and 1.08 V, the amplifier reads
72.3 dB at 0 C but 63.6 dB at 85 C (csa_gain, ss_cold and ss_hot, schematic): Mp1 and Mp2 share the 0.30 V
above out and each needs about 4 Ut (124 mV at 85 C) in weak inversion. Tried: Mp2's gate bias raised by
widening its diode from 2 to 2.5, 3 and 4 um, which gave 65.5, 65.1 and 62.6 dB at ss_hot and took ss_cold
to 71.6, 69.9 and 65.9 dB, because Mp1 then loses what Mp2 gains (scratch csa_gain runs). The plan holds
the gain over the swing at 1.08 V and 0 C, where it is met; at 85 C it is printed.

**Rise time.** The closed-loop time constant is 9.3 to 14.9 ns (csa_loop, four corners, schematic) against
the plan's ~5 ns target, unchanged by the new levels; the input stage and its filters stay as they are for
the noise budget.

## Bias

**Precharge slow with a 12 uA ladder.** Unequal tap impedances turned the replica's differential kick
into a common mode that decayed with ~240 ns and coupled back (75 uV after 1 us). Fix: 21 uA in the
ladder; at most 4 uV.

**Buffered sub-ladder rejected.** A vcm2 buffer feeding a current-driven sub-ladder made dVref and Vth
follow the resistor corner (184 to 223 mV). Fix: one divider fed half from vdd and half from a current
copy; levels within 5 mV over the corners.

**NMOS copy error at ff_cold.** A short cascode left the copy's Vds 9.5 mV off the input's (+1.9% on
every branch). Fix: cascode L 4 um with W/L 4 and a 15.6 kOhm cascode resistor; worst branch 0.84%.

**Precharge at 1.08 V and 0 C.** The replica's reset transmission gates are weakest at ss_cold (about
37 kOhm at vthp's 0.5 V), and the ladder's ~19 kOhm at the tap adds to them. From a full kick (Cr at +Vth,
reset to -Vth) the pair is 61 uV from its final difference 1 us later (44 uV from a kick of 100 mV a side),
against 0.7 uV with ideal taps; 0.7 uV at tt, 11 uV at ss_hot, 0.1 uV at ff_cold (scratch deck: bias, the
replica's reset switches, 2.4 pF a side). The ladder with vthp at 0.55 V left 1.1 mV there, because the
gates had even less overdrive. Larger tap capacitors only slow the tap (0.25 to 2.5 pF: 61 to 289 uV).
61 uV is 0.03% of Vth, so it stays; wider reset switches would remove it.

## Channel bench

**The search never started in the channel.** Two causes, both in the deck rather than the logic (the
same logic ran its search in a small deck of bridges and buffers): (1) the bridge models sat inside the
channel subcircuit, where their {0.45*vdd} thresholds were not evaluated, so every logic input read as a
constant 1; (2) with method=gear the XSPICE bridges and d_cosim never advanced past time zero. Fix: the
bridge and logic models at the top level of spice/channel.sp, and the channel bench on the default
(trapezoidal) method with reltol 1e-4.

**The whole channel's operating point.** Without guesses, gmin and source stepping fail and ngspice falls
back to a transient operating point. Fix: .nodeset for the CSA's loop and the common-mode loops in the
channel and ENC benches.

**Replica against shaper.** Cause: the replica's Cr carries loads that node 2 does not have in the same
proportion (the comparator's preamp input, about 0.3 pF a side, the cmfb's sense gates, the switches),
and the shaper's nodes carry their own unit inputs and outputs; with Cr at node 2's MIM geometry
(2.35 pF) the channel calibrated too fast, and at 2.22 pF to code 40 with tp 1.066 to 1.081 us (channel
tt, schematic). Fix at tt: Cr 2.37 pF, code 51, tp 1.003 to 1.014 us (channel tt, schematic). The dummy
unit inputs and outputs per MIM that would make the ratio hold over corners are not built (R6 open).

**The comparator decides about 2 mV late.** Cause: the search stops the integration and strobes the
comparator at the same clock edge, and the preamp (about 10 ns) still sees the ramp: in the channel at
tt a crossing of +1.8 mV read as not crossed, +2.8 mV as crossed, while the comparator alone flips at
0.005 mV with a held input (cmp_offset tt, no mismatch). About 1% of Gm, calibrated out at tt with the
Cr trim above. Not fixed: a strobe half a clock later would remove it.

**The second-cut channel finds no operating point (channel tt, schematic).** With the second-cut unit
every DC attempt falls through gmin and source stepping to a transient operating point, which stops with
"timestep too small". The rppd vmax warnings in the log come from every unit on vdd, not only from the
replica's dummies, and are not the cause. Attempts, each a scratch copy of the channel deck at tt:

1. The bench's own guesses, updated to the new levels (node 1 at 0.38 V, node 2 and Cr at 0.40 V,
   rep_outp/rep_outn at the reset levels 0.30/0.50 V, the CSA's first node), with and without a 1 TOhm
   shunt on every node: no DC point, 9.5 minutes to fail.
2. The same without the replica and comparator (resistors on their ports): no DC point either, but the
   transient operating point finishes. The front end alone (CSA, servo, shaper, DAC at code 32) converges
   at once from a servo guess vg = 0.22 V (in 0.271 V, csa_out 0.5825 V, vg 0.263 V, node 1 0.392 V,
   node 2 0.410 V) and falls into a wrong state from vg = 0.26 V (csa_out 0.10 V).
3. A nodeset on all of the channel's 1221 nodes, taken from the converged front end and from the
   replica and comparator in reset: still no DC point (8.6 minutes). Starting the transient from the
   same values as initial conditions (uic) puts the CSA at its rail within 10 ns (csa_out 1.15 V, node
   1+ 1.1 V), from which the servo recovers by about 0.3 mV/us; a supply ramp from zero leaves the CSA's
   input below ground and its output at vss for the 30 us simulated.

4. The same 1221-node nodeset with the logic's twelve outputs (code, rst, int, chop, sample, strobe,
   done) replaced by sources at the reset state (code 32, rst high, the rest low): the DC operating
   point converges at once (8 s, no stepping). With the output bridge's undefined level at 0 in place
   of vdd/2 it still fails (8.6 minutes). So the analog blocks are consistent at the reset state and
   the failure comes from the logic boundary at time zero, where the bridged outputs do not yet carry
   the reset state.

5. Fix, in two parts. (a) Each of the logic's twelve outputs reaches its buffer through a hold that
   gives the reset state (code 32, rst high, the rest low) for the operating point and the first
   100 ns, so the analog blocks no longer iterate across the bridges; and the channel takes a
   parameter logic (0 leaves the search and its bridges out). This alone still fails: with any XSPICE
   instance present ngspice solves the operating point again from scratch at each of its event passes
   at time zero, and without the logic (one pass, 58 s) gmin and source stepping give the CSA's railed
   state (in 7 mV, csa_out 0.10 V, the state a supply ramp also reaches). (b) benches/channel.py
   builds the guesses in steps: the front end alone at code 32 from the ENC bench's list of guesses
   (DC, seconds), the replica and comparator alone in reset (DC, seconds), then the whole channel
   without the logic from both (DC, dynamic gmin stepping, about a minute at tt: in 0.2711 V, csa_out
   0.5826 V, node 2 0.413 V, Cr 0.2995/0.5012 V), and every node of that as the .nodeset of the run
   with the logic (channel tt, schematic). The bench stops with an error if the operating point has the
   CSA railed.

**The logic never loaded in the two-step bench.** Cause: benches/channel.py first included the
project's files by path, so the $ROOT in spice/channel.sp's d_cosim line reached ngspice unset; d_cosim
said only "Unable to open input file" and the transient ran its 198 us with no search (28 minutes at
tt, no calibration, no figure). Fix: the bench types the included files into its deck and sets $ROOT
in them, and a log line "unable to open" now voids any run (lugsail/ngspice.py, with its test). Then a
copy under a folder with capitals failed the same way: ngspice lowercases the whole netlist, quoted
paths too. The bench now copies the compiled logic into its run folder and names it there alone.

**The second-cut channel at the four corners: peaking time and INL missed (peaking_time attempt 1;
channel tt, ss_hot, ff_cold, ss_cold, schematic).** After calibration (codes 31, 61, 11, 36; 62 cycles
each) the peaking time runs from 2 fC to 40 fC: 1.017 to 1.059 us at tt, 1.070 to 1.125 at ss_hot,
1.035 to 1.122 at ff_cold, 1.014 to 1.163 at ss_cold; INL 0.07, 1.51, 0.08 and 1.39%. Two parts:
(1) at 2 fC the channel is 1.4 to 7.0% slow, the replica-to-shaper tracking: gm_ratio at tt reads a
mean ratio error of -2.54% (30 samples, sigma 1.10%), and at ss_hot, where the search ends at code 61
with its last decision 0.8 mV from the threshold, the shaper is 7% slower than the replica says. Node
2 sits 33 mV above vcm2 at ss_hot (0.433 V in the operating point) while Cr is held at its own levels,
and the units' output resistance falls there (rout x Gu 328 against 389 at tt, gm_unit), which damps
node 2 and moves tp at a fixed Gm/C; neither is in the replica. (2) The peaking time grows with the
charge (4% at tt, 5% at ss_hot, 8% at ff_cold, 15% at ss_cold), and so does the gain's error (INL):
a single-sided hit lifts node 1's common mode (about 90 mV at 40 fC) until the class-AB sink takes it
down to ~55 mV above vcm1, and the unit's Gm drops after such a step (gm_cm_step_pct 16.1, 13.0, 23.5,
32.7% 0.1 us after 90 mV, gm_unit at the four corners) because its drain loops copy the step onto the
triode drains and its common-mode loop removes it only in microseconds. The spread follows
gm_cm_step_pct, not the static gm_cm_pct_per_100mv (lowest at ss_cold, 0.32%). Not fixed: the unit
needs a triode-drain reference free of the input common mode (unit_cm_step), and the replica a copy
of node 2's output common mode and damping; centring the calibration's target on the charge range
would not bring ss_cold's 15% inside 10%.

**Peaking time against charge, attempts 2 and 3: the node-1 sink's threshold (channel tt and
ss_cold, cmfb_loop tt and ff_cold, schematic, scratch copies of the shaper).** The sink's 5:1 mirror
sets its threshold ~55 mV above vcm1, so a 40 fC hit leaves node 1's common mode that far up while the
pulse rises. (2) Mirror 2:1 (~25 mV): tt 1.019 to 1.041 us (spread 2.1% from 4.1%), INL 0.05%; ss_cold
1.014 to 1.159 us, INL 1.16%; ENC at tt 256.3 e (254.8 before). (3) Mirror 1:1 (the sink a
proportional common-mode loop at rest): tt 1.023 to 1.032 us (0.9%), INL 0.10%; ss_cold 1.013 to
1.158 us, INL 0.80%. Both hold the charge dependence at tt, not at ss_cold, where the spread stays at
14%: there the unit's own response to a common-mode step (gm_cm_step_pct 32.7%) and not the sink's
threshold sets it. Neither is kept: at ff_cold, where the node-1 cmfb's offset is up to ~35 mV, the sink
conducts at rest and takes node 1's common mode from the cmfb, whose loop then has no gain at its
lowest frequency (cmfb_loop ff_cold fails in both); a lower threshold needs a bench that measures the
sink and cmfb as one loop (broken at node 1's common-mode sense) and a cmfb offset well under the
threshold. Analysis of the row: after calibration the channel is slow at 2 fC by the replica's tracking
error (1.4 to 7%), and slower at 40 fC by the unit's Gm after node 1's step (4 to 15%); the limit needs
both under about 3%, which takes a triode-drain reference free of the input common mode in the unit
and a replica that copies node 2's output common mode and damping. Not met.

**Power at tt over 0.85 mW (channel tt, schematic).** 0.856 mW with the second-cut unit: fifteen
replica units (two integrating, thirteen dummies) at 12.8 uA each stay on after the search. Fix: the
replica's and the comparator's bias lines are shorted to vss by done (spice/channel.sp).

## Calibration

**The replica's output dummies floated.** Cause: the eight output dummies had ib at vss and cmc at
vdd, but their error amplifiers' outputs were left to leakage: gp settled at ~0.45 V, each feed sank
~0.13 uA from Cr, and Cr's operating point fell to 0.04 V (replica alone, reset released, tt). Cutting
every path (vtune, sub_en and ib at vss, cmc at vdd) leaves ~16 pA, but an unbiased unit's output is
~16 fF a side against ~109 fF for a biased one (the drain loop's Miller charge, 100 kHz to 10 MHz,
scratch admittance deck at tt), which would leave Cr ~12% short of node 2 per MIM. Fix: the dummies
are biased like node 2's units (inputs at vcm2, 1 uA each from the replica's own mirror, cmc on Cr's
cmfb, so that loop drives ten units like node 2's). Their output conductance (~6 nS a side each) leaks
the integral by T/2tau ~1.5%, a systematic in the budget's replica-to-shaper line. The replica alone
then converges with Cr at the reset levels (0.300/0.501 V).

**The first cut's 8% sigma in gm_ratio.** Cause: that bench drove the shaper's 1 A into node 1 and
the replica's dVref in one ac analysis. Both hang on one bias block, so node 1's large ac swing
reached the replica through vcm2 and the bias mirrors; with no mismatch the two sides cancel, and
under mismatch the replica turned it into a differential current at f0 comparable with its own
response, which is why its reading spread 8% while the shaper's w0 (read alone) spread 0.5%. Fix:
each is driven in its own analysis. The bench now reads its own known answer in every run: after the
reading, 5% of Cr (measured in the same run) is added a side, and the reading must fall by
1 - 1/1.05 (-5 +- 0.3%); otherwise no ratio figure is printed. At tt: Cr 5.23 pF a side, the reading
moves by -4.763% and ratio_error_pct by -4.651 points (k/w0 = 0.977), and ratio_error_pct is -2.34%
with no mismatch (gm_ratio tt, schematic; make gm-ratio-known). Under mismatch, with the biased
dummies, the 30 fixed-seed samples give a mean of -2.49% and a sigma of 0.85% (-4.33 to -0.99%;
gm_ratio tt, mismatch, schematic), against the budget's 0.4%: the spread is no longer
the bench's, and the replica's two integrating units (one unit's Gm ~1.4% sigma) are its likeliest
source.

## Corners

**The unit transconductor at 1.08 V.** Cause: the PMOS pair's sources sit about 0.45 to 0.5 V above its
inputs (0.40 and 0.45 V), leaving the long split tails less than their saturation voltage at 1.08 V,
more so at 0 C and with the 0.2 V swing of node 2. At ss_hot Gm falls 9% short of its target at
vtune 1.05 V (the search ends at code 63, tp 1.151 to 1.248 us), HD3 is -20.5 dBc and Gm moves 25% per
100 mV of input CM; at ss_cold HD3 is -15.6 dBc and the whole channel finds no operating point
(gm_hd3 and channel at those corners, schematic). Not fixed in this cut: the unit needs a lower input
common mode or a low-voltage input stage; corners are listed in signoff/pending.

## ENC

**Attempt 1, 1061 e at tt against 400 (enc, schematic; unit noise factor 78 in the same run).** Cause: the unit transconductor carries its 2 to
2.5 uA output currents in weak-inversion sources and sinks (tails, mirrors, floor, cmfb-driven sources),
each adding about 2qI of current noise at its output against 4kT Gu = 4e-26 A^2/Hz, and the split tails
inject their noise straight into the pair's sources. The unit's noise factor (enc figure
unit_noise_factor) is far above the plan's 4. Not yet fixed: it needs degenerated, lower-current output
branches in the unit.

**Attempt 2, second-cut unit: 262.5 e at tt, met (enc, schematic).** The same .noise run now gives
the breakdown from ngspice's per-device summaries (pts_per_summary 1, read from the run's raw file):
CSA and servo 130 e, parallel (diode, Mf, Mz copies, I0 path) 128 e, shaper 181 e, bias and DAC 51 e.
The operating point needed new guesses (node levels 0.38 and 0.40 V, the CSA's first node); without
them ngspice fell back to a transient operating point with the servo unsettled and no pulse, which
the bench now refuses.

**ss_hot: 610 e against 400 (enc, schematic).** Breakdown: shaper 418 e, parallel 333 e, CSA 173 e,
other 92 e. Cause found in the shaper's operating point at ss_hot: node 2 sits at 0.224 V with its
cmfb's ctl at 0.073 V (railed), so G12's and G22's shifts, whose Vsg must then be 0.09 V, are
starved; their shifts and shift sources give about 80% of the shaper's noise. Node 1 sits 25 mV
above vcm1 with Mz's 85 C current on it, so the class-AB sink conducts at rest (ab 0.125 V). Not
fixed: the node-2 sources' headroom at ss_hot and the node-1 sink's threshold against Mz's hot
current are the next steps. The same state stops cmfb_loop at ss_hot (no loop gain at its lowest
frequency), while gm_loop at ss_hot shows 77.7 deg.


**ss_hot, attempt 2: the W/L 1 output sources cure node 2, and the operating point is lost.** With
the unit's sources at W/L 1 node 2 sits at 0.40 V with ctl2 at 0.19 V (scratch operating point of the
enc deck, ss_hot), but every guess of the bench then fell back to a transient operating point (enc,
ss_hot, schematic: no figure). Cause: at 1.08 V and ss the front end has a second, latched DC
solution (CSA railed, in near 0 V, out near 0 V, node 1 at 0.1 to 0.35 V with ctl1 at its low rail);
a temperature sweep of the same deck from 25 to 85 C (scratch) found it at every step, and gmin and
source stepping fall into it. The working solution has node 1 at 0.427 V, 48 mV above vcm1, with ctl1
at 0.345 V and the class-AB sink just conducting (ab 47 mV): the node-1 cmfb is one stage, and taking
G12's two sources from 0.4 to ~0.27 uA against Mz's ~130 nA a side at 85 C needs about a third of its
sense tail's current steered, ~50 mV of common-mode error. That also leaves the CSA's out less node 1
at ~0.15 V at rest at ss_hot in the whole front end, under R1's 0.2 V (csa_loop holds node 1 at vcm1
through an ideal tap, so it does not see this). Tried for the operating point: guesses of ctl1, ctl2
and ab with the CSA's bias filters (fails from the bench's vg list), the CSA's own operating point
from a deck without the shaper as guesses for every CSA node (fails), and the csa_loop state at 85 C
with node 1 at vcm1, ctl1 0.26 V and ab 0.1 V (converges). The bench now tries such guess sets in turn.

**ss_hot, attempt 3: 479.4 e against 400 (enc, ss_hot, schematic; the 0.3/18 triode).** Breakdown
from the same .noise run: parallel 394.0 e, shaper 186.5 e, CSA 173.0 e, other 99.5 e. The shaper is
now within the plan's ~250 e at ss_hot (418 e in attempt 1); the parallel noise alone is about the
limit. By device (same run): the reset Mf 311.7 e and the diode 217.2 e, then the CSA's input device
81 e, the servo's pair 63 and 61 e, Mz 54 e. Mf carries the diode's leakage plus I0, so at 2qI it
would match the diode's 217 e; it gives twice the power, as a device with only a few Ut across it
(forward and reverse currents both noisy) does. The fix is in the CSA's reset path (Mf's source-drain
voltage or I0's share), outside the unit; the shaper's share cannot bring the total under 400 e while
the parallel noise is 394 e.

## Layout: cmfb

**EXTBlock gaps between rppd arrays.** Cause: Magic writes no EXTBlock over rppd; drawn per generator
cell from that cell's pSD, it left 0.12 um gaps where two arrays meet at the 0.98 um strip pitch, six
EXTB.b errors (0.31 um). Fix: layout/finish_gds.py draws EXTBlock once in the top cell from the merged
pSD over PolyRes, with gaps under 0.31 um closed.

**Gate stubs past the contact bar.** Cause: the M1 stub from a gate contact bar was a wire centred on
the bar and ran half its width past it, 0.16 um from the source strip in the middle of a two-finger
piece (13 M1.b errors, 0.18 um). Fix: a stub starts at the bar's centre line and grows only at its
track's end.

## Layout: transconductor

**The drawn unit's rppd were no devices (LVS: rppd 0 in the layout, 8 in the schematic).** Cause:
Magic writes a resistor's body on PolyRes (128/0) and only its heads on GatPoly; EXTBlock drawn over
GatPoly alone covered the heads, and Magic read the bodies back as shorted 0.43 um pieces. Fix:
layout/finish_gds.py draws EXTBlock over GatPoly and PolyRes where SalBlock lies, in each resistor's
own cell.

**Minimum areas (M1.d, M2.d, M3.d).** Cause: a 0.3 um finger leaves 0.063 um^2 of contact Metal1; the
rppd generator puts Metal2 pads on every head, and a net with one pin had a 0.3 um track. Fix: a Metal1
patch below narrow fingers' contacts, rppd drawn with vias 0 (our own via on the two end heads only),
tracks at least 0.6 um long.

**The wiring slowed the drain loops (unit_alone, extracted).** First cut: phase_1m_deg 21.4 at ss_cold
against 5.4 on the schematic (tt 5.6 against 2.9). Cause, by removing the extracted capacitors a few
nets at a time: up and un. Lowest tracks for the fast nodes made it worse (25.9): up and un then ran
side by side (12 fF between them). Fix: no p net's track or spine beside its n twin's, and the shifts
xup and xun moved beside the error amplifiers and their sources: 14.3 at ss_cold, 4.9 at tt. What is
left is mostly up and un to vss inside the 8-finger shifts; a wider track pitch (0.8 um) gained
nothing (14.6) and cost 18 um of height.

**The loop nodes' couplings cost HD3 at ss_cold (gm_hd3, extracted: -39.56 dBc against -43; -44.99
with no parasitics).** Cause, by removing extracted capacitors from the netlist: gp and gn coupled to
up, cu, ep and en and to ln (34.5 and 37.3 fF to signal nets, their spines beside cu, ln and m1, their
tracks beside ep, en and up), and up, un to vss (16.5 fF each). Attempt 1: a vss track and spine on
each side of gp and gn, free slots beside up and un, the shifts' wells cut to the generator's own:
gp's signal couplings fell to 10.6 fF but gp to vss rose from 7 to 54 fF, onto the compensation node:
-39.57 (ss_cold), -45.62 (tt). Attempt 2: free slots for all four, no shields: -40.43. Attempt 3: in
the error amplifiers' pieces the tail on the outer strips and the drain in the middle (gp to up 3.5
to 1.8 fF, gn to un 4.8 to 1.2; the gate's riser had run 0.3 um from a drain riser): -41.08; with the
loop devices' contacts over half of each finger: -41.28; two free slots on each side of the tracks
as well: -41.25 (scratch runs, ss_cold, extracted). Kept: one free track slot and two free spine
slots on each side of gp, gn, up, un; their devices' Metal2 over the top quarter of each finger,
contacts over half, gate led out 1 um from the last strip; tail outside: -41.42 at ss_cold, -48.47 at
tt against -47.78 before (gm_hd3, extracted); unit_alone phase_1m_deg 13.00 at ss_cold against 14.33. The shifts' wells
went from 66.5 to 41.6 um^2 each, but Magic's rules for this kit give no well-to-substrate capacitance,
so that moved nothing in the extraction: up to vss (11.4 fF now) is the shift's own finger metal
(drains on vss beside sources on up) and up's wiring over the substrate. Not met: what is left lies
in the devices (gate poly beside its own strips) and in up's and un's capacitance to vss.

## Rule check

**The LU.b search took two minutes a block.** Cause: the ties grown by a Minkowski sum with a 512-point
circle, about twenty times in the search for the worst distance; on the transconductor's 11 tie polygons
one growth took 6 s. Fix: each convex piece of the ties grown with sharp corners, then its corners
rounded at the same radius: the same region to 0.02 nm, 1.3 s for both blocks. A non-convex tie grown
whole covers too much (a short edge next to a rounded corner clips its arc); the L-shaped tie cases
hold that.

## The drawn blocks in the channel

**Splitting the triode pair for a common centroid lowered its Gm.** Two 0.3/9 halves in series gave
2.545 uS against 2.640 for one 0.3/18 (unit_alone tt, schematic): the shorter halves carry a higher
threshold. Fix: halves of 0.3/8.65 (2.640 uS). The subthreshold pair's halves are 1/1 for one 1/2.

**The extracted front end and replica found no DC operating point.** Cause: Magic gives every rppd
stripe's body its own net, joined to the rest only through capacitance (226 such nets in one unit and
one cmfb); the extracted netlist holds them with 1e15 ohm, and gmin and source stepping failed in the
front end from every guess (2 to 4 minutes each) and ran past 20 minutes in the replica. Tried: more
gmin and source steps, gmin 1e-10, KLU, every node guessed from a transient operating point, 1 Gohm on
each floating net; none converged in the whole front end. The front end's CSA-alone path (the CSA's loop
pinned, then released with every node guessed) converges in 82 s at tt, and rshunt=1e12 lets the
replica's gmin stepping finish in 28 s. Fix: the CSA-alone path first, the guesses after it; rshunt in
the replica's and the channel's decks as in the front end's.

**HD3 of the extracted unit at ss_cold: -39.56 dBc against -43 (gm_hd3 ss_cold, extracted first cut with
2 uA error-amplifier tails).** The schematic read -44.99 with no wiring. Removing extracted capacitors from that run's
netlist (the same deck, vtune 0.7773 V) gave: every capacitor -44.99; those on gp and gn -41.96; on up
and un -42.79; on all four -44.48; only gp's and gn's couplings to up, un, cu, ep and en -41.12; only
up-vss and un-vss (the source-tied NWells of the 8-finger shifts) -41.15; gp-vss and gn-vss -39.72.
The drain loop (gp, the feed, tp, the shift, up, the error amplifier) is what the wiring slows; the
subthreshold pair is not in it (its width at 0.8 and 1.25 times moved nothing at ss_cold, -39.56).
- Attempt 1, the compensation capacitor less the wiring's share (8 um to 6.4 and 5.6 um a side):
  -40.42 and -40.83. The loop's second pole at up limits it.
- Attempt 2, twice the shifts' current (xsup, xsun, xsur 4 um): -39.58. The up node's own pole is not
  the limit.
- Attempt 3, twice the error amplifiers' tail current (4 uA): -41.40; with 6.4 um compensation -42.02,
  with three times the current -42.79, and with gp's and gn's couplings and the u nodes' well
  capacitance removed as a rerouted layout would -46.33. Kept: 4 uA tails, and the layout's second
  pass (gp, gn, up and un kept off other signal tracks, the loop devices' finger metal cut short).
- Result on the drawing with both: -43.67 dBc at ss_cold, -50.77 at tt, -48.12 at ss_hot, -48.08 at
  ff_cold (gm_hd3, extracted, `make check`'s run).

**The Gm-ratio bench read its ratio off an unsettled operating point.** Cause: on the extracted units
Newton and gmin stepping fail, and ngspice fell back on its operating point by transient (10 us), through
which the inductor that held Cr's difference at DC (1e6 H) never settled its current. Sample 1 at tt
(Magic's netlist) read -3.298% in the CI run after the failed stepping, -3.684% from a 10 us transient
and -3.431% from 100 us, where source stepping, after 499 s, reaches the DC point at -2.909%. Fix: a
1 MOhm resistor holds the difference (real, so it leaves the imaginary part of 1/v(cr), from which k
and Cr are read, alone; the known answer still reads -4.78% for -4.76), and each analysis's operating
point comes straight from a 20 us transient: -2.911% (100 us: -2.909%). The ratio figures of the runs
before this (schematic and extracted) carry that error of up to 0.8%.

**The extracted blocks made CI run past its two hours.** Cause: Magic writes each finger as a device
(155 transistors in a unit against the schematic's 46, 26 units in the channel), ngspice's default
sparse solver took minutes over each operating point of the extracted blocks, and gm_ratio spent 15 to
22 minutes a sample in stepping (above). The channel's transient took 75 to 99 minutes a corner, gm_ratio
about 450 core-minutes in all, gm_unit over 30 minutes a corner. Fix: KLU in every deck but the .noise
ones (ngspice runs no .noise with KLU): gm_unit at tt 1.5 minutes (the unit's 64-code sweep 42 s against
7 minutes, its CM step 11 s against 13 minutes); the benches simulate Magic's netlist with each device's
parallel fingers merged (make extracted, lugsail/fingers.py: 52 devices in the unit, 20 in the cmfb),
which gives the same unit Gm over all 64 codes to five digits and moves HD3 at tt by 0.18 dB (-50.95
against -50.77 dBc, gm_hd3 tt); gm_ratio's operating point as above (236 s a sample at tt). The startup deck, whose shaper holds 11
units, ran past 25 minutes a corner on the merged netlist with the sparse solver; with KLU, 44 s at ss_cold.

**The mismatch and model benches made CI run past its two hours again.** Cause: `make check` on a
clean clone of 8649768 took 144 minutes, its lugsail spec stage 126 (808 core-minutes): model_mismatch's
30 samples took 7.6 to 12.6 minutes each (294 core-minutes), almost all of it in the gm_ratio and
cmp_offset decks that it runs on each sample's draws; gm_ratio itself took about 3.6 minutes a sample,
four 20 us transient operating points of one minute each (one for each of its ac analyses); cmp_offset
took 2.5 minutes a sample over 250 decisions at 2 ns steps; and the model bench, which the row order
starts last, took 33 to 38 minutes a corner, ten of its operating points 20 us transients. Fix: gm_ratio
finds its operating point once by the transient and gives it to its four analyses as a .nodeset, Newton
first (benches/gm_ratio.py; 2.1 minutes at tt, the ratio 0.001% above the deck's own at tt and in two
samples); cmp_offset finds the flip with a coarse ramp (24 decisions of 0.5 mV) and measures it with a
fine one at the old 0.04 mV steps and 10 ns largest steps (25 s a sample against 142; the offsets of
seven samples and the nominal within 0.00006 mV of the old deck's; sample 14, which stopped with
'timestep too small' at 121 us on the 250-decision ramp with 10 ns steps (below), runs on the short
ramps: all 30 samples give an offset in make check on 311a97c); model_mismatch runs both as they now are.
make check on a clean clone of 311a97c then took 98 minutes (583 core-minutes; spec stage 85).

**The merged netlist moves the channel's 40 fC peaking time at ss_cold.** On Magic's unmerged netlist
(make check's run before the merge) the channel at ss_cold read 1.0016, 0.9996, 1.0384, 1.1279, 1.2546
and 1.2379 us at 2, 8, 16, 24, 32 and 40 fC; on the merged one 0.9992, 0.9911, 1.0252, 1.1141, 1.2483 and
1.3681 us, at the same code (38). At tt and ss_hot every charge reads 0.2 to 0.3% shorter at the same
codes; at ff_cold the search ends one code lower (13 against 14) and every charge reads 1.1 to 1.3%
longer. The unit's own figures agree (Gm over 64 codes within 3e-6, HD3 within 0.3 dB, the CM step 39.2%
against 38.4% at ss_cold). At ss_cold the 32 and 40 fC pulses are where node 1's common-mode step takes
the unit's Gm furthest from its calibrated value (the peaking_time row's cause; on the unmerged netlist
the 40 fC pulse even peaked earlier than the 32 fC one), and there a small change in the unit's recovery
moves the peaking time by 10%. Not a fix: the row stands missed as before, and the merged netlist's
figure is the one reported.

**The extracted unit's tune step at ss_cold: 1.837% against our 1.8% (gm_unit ss_cold, extracted).** The
step a code is the DAC's LSB over the unit's Gm, so it is largest at code 0, where the Gm is lowest: at
ss_cold it falls from 1.84% at code 1 to 1.37% at code 63, and is 1.61% at the code the search ends on
(38); 1.70% at code 1 on the schematic before the drawing. A DAC span 3% narrower would meet it, and take
the same share off the 8.2% of range to spare at the top at ss_hot. Not retuned yet; the row stands in
signoff/pending.

## Channel model

**The first model ran up to 2.9% slow against the transistor shaper at code 63 (model tt, first cut).**
It took each unit as a pure transconductance. The model less the transistors read +0.09, +0.71, +1.48,
+2.14 and +2.91% at codes 0, 16, 32, 48 and 63. The units' Gm inside the shaper matched the unit bench's
within 0.02% (G21 read in place, node 1 driven with node 2 held), and the nodes' capacitances did not move
with vtune; the shaper's AC response at code 63 led the model's by 0.8 deg at 237 kHz, growing to 33 deg
at 5 MHz. Cause: a unit also couples its inputs to its outputs, about 35 fF a unit at tt (the imaginary
part of its Gm over w, the same at 1 kHz and 160 kHz), which puts a zero in G21's path and damping terms
in the loop. Fix: that capacitance per unit and code, from the same Gm run, in the model's capacitance
matrix: -1.65, -1.05, -0.28, +0.41 and +1.22% at tt (model tt, second cut). What is left across the codes
is in part the 10 fC step's own: at code 63 a 2.5 fC step peaks 2.1% earlier than the 10 fC one (node 1's
common-mode step lowering G21's Gm), which the model leaves out.

**The comparator's noise first read 2.1 mV rms (model tt, first cut).** Cause: ngspice's input-referred
total integrates the input-referred density up to 1 GHz, where the preamp's gain has fallen and the
density grows without bound. Fix: the output noise integrated to 1 GHz over the preamp's gain at 1 kHz:
135 uV at tt.

**The transistor shaper's pulse rode on its own settling at ss_hot and ss_cold (model ss_hot, ss_cold).**
At ss_cold Newton's operating point of the shaper alone sat 0.38 V off node 2's rest (the pulse at code 0
read a peak 21 ns after the step); from a 20 us transient it sat 4 mV off, and a run after `reset` found
another point (1.8 mV apart at ss_hot). Fix: each code's pulse is the run with the step less the same
run without it, both from the same 20 us transient's operating point.

**The model ran 4.5% fast against the transistor shaper at ss_hot and could not follow it at ss_cold
(model at the four corners, third cut).** With the feedthrough in, the model less the transistors read
-3.82, -4.54, -2.58, -0.80% at codes 0, 16, 32, 48 at ss_hot (-3.19 and -2.12% at codes 0 and 16 with a
2 fC step, so not the step's size), and at ss_cold the transistor pulse at code 48 peaked at 0.60 us and
at code 63 barely rose. Cause: the shaper's nodes do not sit at vcm1 and vcm2. Its own operating point
puts node 1 at +64 mV and node 2 at +70 mV over them at ss_hot code 0, and the unit's Gm read with its
inputs, outputs and common-mode control there is 2.6% (G21) to 3.5% (G12, G22) below the unit bench's,
which holds the outputs at vcm2 with sources; at ss_cold node 2's cmfb runs out of range as the code rises
(ctl2 at 0.055 V, node 2 at 0.19 V at code 48, 0.14 V at code 63), where a unit's Im(Gm)/w reads
nanofarads. Fix in the model: each group's Gm and feedthrough at the shaper's own levels (its operating
point at five codes, interpolated): 0.39% at tt, 2.74% at ss_hot and 0.68% at ff_cold (model, fourth cut);
at ss_cold it refuses codes 61 to 63, where the units are no transconductors, and still misses by +2.9,
-6.9, -6.7 and -26.3% at codes 0, 16, 32 and 48, so the row is not measured there (make check's run on a
clean clone of c73cdb3). The circuit's part, the common-mode loops' range, is open (design review M2).

**At ss_cold the transistor shaper's reference is not at rest (model ss_cold, scratch runs on
8649768's extracted unit).** Giving shaper_tp Newton's operating point from shaper_levels' (a .nodeset on
every node) left tt's five peaking times within 0.00006 us but moved ss_cold's at codes 16 to 63: 1.5897,
1.1842, 1.2712 and 0.7412 us against the bench's 1.4813, 1.1985, 1.0084 and 1.7711. Cause: at ss_cold node
1's common-mode loop settles over hundreds of microseconds, so the bench's 20 us transient operating point
is a point on the way: at code 16 a 300 us transient lands on Newton's point (node 2 at 0.4163 V against
0.415 after 20 us), at codes 32 and 48 Newton's points hold for 200 us after a kick, and at code 63
Newton's point (node 1 at 0.281 V) is unstable, a 1 mV kick sending node 1 to 0.39 V within 50 us, while
transients of 20 to 300 us leave node 1 between 0.373 and 0.402 V. Not a fix: the bench keeps its 20 us
point (model_agreement at ss_cold is open with the shaper's common-mode range, design review M2); the
model's levels at ss_cold come from the same unsettled points.

**cmp_offset with steps up to 10 ns lost a sample (model_mismatch tt, 30 samples).** The deck ran in a
third of the time and gave every other sample's offset to 0.01 uV, but sample 14 stopped with "timestep
too small" at 121 us (node ib). Fix: steps up to 2 ns: the 30 samples within 0.01 uV of the 1 ns run,
none lost (cmp_offset tt, 30 samples).

**The planted Cr fault, judged on its row's 30 samples, would have run over an hour (make check on a
clean clone of c73cdb3).** A [[fault]] with fails = a row re-runs that row alone on two of the eight
cores, and peaking_time_mismatch is 30 model_mismatch samples of 5 to 8 minutes each. Fix: the fault is a
command, the same row on two samples as `signoff sim` judges it (1.087 and 1.112 us with the fault, against
a clean 0.968 and 0.996), and model_mismatch runs the replica on its equation rather than its transient in
the gm_ratio netlist (over three minutes a sample saved; the transient put each sample's peaking time
about 1.4% later: 0.976 to 1.016 us over the 30 samples in that run).
