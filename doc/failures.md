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
