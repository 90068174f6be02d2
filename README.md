# lugsail-shaper

A self-calibrating charge-sensitive amplifier and gm-C shaper channel in IHP SG13G2 (1.2 V sg13_lv
devices, cap_cmim, rppd) for a wearable X-ray dosimeter. Charge from a silicon PIN diode (a bench
model of 3 pF whose leakage is 20 pA at 25 C, doubling every 8 C) goes in; a differential pulse with a
1.0 us peaking time goes out to the chip's peak detector. The peaking time is held by the channel's own
start-up calibration: a replica of the shaper's unit transconductor integrates a reference onto a copy
of the shaper's second node, a StrongARM comparator reads it, and a successive-approximation search in
SystemVerilog sets a 6-bit DAC on the shaper's tuning voltage vtune.

The pins, operating conditions, results and plots are in the datasheet, [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
          vdd   iref 10uA   clk 2MHz  rst_n cal_en               sub_en
           |        |           |        |    |                    |
  diode  +-------+  |     +----------------------------------+     |
  3 pF --| csa   |--(pzp,pzn: 32 x Iin)--> shaper -----------------> outp/outn --> peak detector
  in     | Cf,Mf |  |     | node 1: C1 7.2 pF, CM vcm1 0.38 V |     (100 fF +-50 fF a side)
         | Mz,Cz |  |     |   class-AB CM sink, off at rest   |
         +--servo+  |     | node 2: C2 4.8 pF, CM vcm2 0.40 V |
                    |     | units G12 = 1, G21 = 6, G22 = 4;  |
                    |     | a cmfb on each node pair          |
                    |     +------------- vtune ---------------+
   bias <-----------+                      ^
   (currents, vref,         tune_dac ------+------ replica: 2 chopped units      comparator:
    vcm1, vcm2, vdref,      64-tap graded          integrate dVref onto Cr   --> sampled input,
    dVref, Vth)             rppd string,           (node 2's MIMs, 8 output       preamp,
                            buffer x2              and 5 input dummy units)       StrongARM, SR
                               ^                                                      |
                               +------------- code[5:0] ---- sar (SystemVerilog, <----+
                                                              d_cosim in the bench)
```

Each unit transconductor is a drain-driven NMOS triode pair on vtune (its drains held at the inputs
by regulated feeds, their common mode at the shared vdref) with an untailed subthreshold pair that
cancels the triode pair's third-order term; sub_en opens its source switch.

One block a file under spice/: leaves csa, servo, transconductor, cmfb, tune_dac, comparator, bias;
parents shaper, replica, channel. The search is rtl/sar.sv; in the channel bench it runs in ngspice
through d_cosim with Icarus, behind kit standard-cell buffers and bridges with explicit edges.

## Results

Every figure names the run that made it and whether it comes from the schematic, an extracted layout or
the model. The unit transconductor and the cmfb are drawn (Drawn blocks, below), and every bench that
holds them simulates their extracted netlists (Magic's capacitance extraction with each device's parallel
fingers merged, `make extracted`): the figures of the channel, gm_hd3, gm_unit, unit_cm_loop,
gm_compensation, gm_loop, cmfb_loop, enc, gm_ratio and startup are from the extracted blocks with the
rest of the circuit on its
schematic; csa_loop, csa_gain, servo_loop, dac_loop and cmp_offset hold no drawn block and are
schematic. Rows marked model come from the channel model (lugsail/model.py, below) on parameters that
its benches read from those extracted blocks at the same corner. Unless a row says otherwise, every
figure is from `make check`'s `signoff run signoff/lugsail.toml` on a clean clone of 311a97c on this
machine (.ci/run, ../shared read-only beside it); the circuits are the same now.
signoff/pending lists what is not met. Missed figures are in bold.

| figure | limit | tt | ss_hot | ff_cold | ss_cold | run |
|---|---|---|---|---|---|---|
| code after calibration | - | 32 | 62 | 13 | 37 | channel (extracted) |
| peaking time after calibration, 2 to 40 fC | 0.95 to 1.05 us | **1.023 to 1.068 us** | **1.061 to 1.130 us** | **1.030 to 1.132 us** | **1.025 to 1.388 us** | channel (extracted) |
| peaking time after calibration at ss_cold: 2, 8, 16 fC judged; 24, 32, 40 fC printed | 0.95 to 1.05 us | | | | 1.025, **1.081**, **1.151** us; **1.205**, **1.276**, **1.388** us | channel (extracted, `signoff sim` on 0e7c218: code 37, INL 1.93%) |
| peaking time after calibration at ss, 1.32 V, 0 C (wcs), every charge (ours) | 0.95 to 1.05 us | | | | **not measured**: the channel bench reaches no operating point there | channel (extracted, `signoff sim` on 9e2730f's unit) |
| peaking time at the reset code 32, 20 fC before calibration | reported | 1.039 us | 1.565 us | 0.817 us | 1.307 us | channel (extracted) |
| calibration cycles | <= 64 | 62 | 62 | 62 | 62 | channel (extracted) |
| INL, 0 to 40 fC (each peak from its own baseline) | <= 1% | 0.12% | **1.50%** | 0.16% | **1.93%** | channel (extracted) |
| residual 25 us after 40 fC (baseline_shift_mv) | reported | -0.62 mV | -1.73 mV | -0.69 mV | -0.51 mV | channel (extracted) |
| gain | reported | 4.50 mV/fC | 4.01 mV/fC | 5.00 mV/fC | 3.86 mV/fC | channel (extracted) |
| power, idle after calibration (idle; during the 31 us search the replica and comparator are on and the channel draws more than this) | <= 0.85 mW at tt | 0.743 mW | 0.665 mW | 0.984 mW | 0.567 mW | channel (extracted) |
| HD3 of one unit, 0.4 Vpp at 1 MHz, inputs at vcm2 (G12, G22) | <= -43 dBc | -51.71 | -50.57 | -48.77 | -43.57 | gm_hd3 (extracted); met at the twelve crossings of 1.08 and 1.32 V with 0 and 85 C for tt, ss and ff too, -43.57 at worst (ss, 1.08 V, 0 C; hd3_crossings) |
| HD3 of one unit, 0.4 Vpp at 1 MHz, inputs at vcm1 (the six G21 units) | <= -43 dBc | -51.64 | -50.46 | -49.40 | **-41.64** | gm_hd3_vcm1 (extracted, `signoff sim` on 0e7c218); at the twelve crossings **-31.18** at ss, 1.32 V, 0 C (there the unit's common-mode loop oscillates, and this is its ring) and **-41.64** at ss, 1.08 V, 0 C, the others -45.76 to -53.32 (hd3_crossings, the same run) |
| the unit's triode-drain common-mode loop after a 20 mV, 20 ns input kick: swing left 19 to 29 us later, inputs at vcm1, vcm2 (ours) | <= 1% | 0%, 0% | 0%, 0% | 0%, 0% | 0%, 0% | unit_cm_loop (extracted, `signoff sim` on 2f69803); at the twelve crossings it settles but at ss, 1.32 V, 0 C with the inputs at vcm1, where it **oscillates: 91.3%** (cu 178.7 mV peak to peak; hd3_crossings) |
| that loop's phase margin, inputs at vcm1, vcm2 (ours, printed) | >= 45 deg | 51.9, 64.8 | 66.2, 75.0 | 68.1, 75.6 | 47.8, 64.0 | unit_cm_loop (extracted, `signoff sim` on 2f69803); at the crossings **-15.94** and 15.11 deg at ss, 1.32 V, 0 C, 21.01 deg (vcm1) at tt, 1.08 V, 0 C |
| HD3 compensation, pair on against off | >= 10 dB at tt | **-0.73 dB** (-51.71 on, -52.45 off; Gm matched 0.016%) | | | | gm_compensation (extracted) |
| ENC | <= 400 e at tt, ss_hot | 252.8 e | **478.4 e** | | | enc (extracted) |
| ENC breakdown: CSA, parallel, shaper, other | reported | 129.3, 129.6, 167.1, 50.0 e | 173.8, 395.7, 179.1, 99.7 e | | | enc (extracted, the same .noise run) |
| CSA loop phase margin | >= 55 deg | 81.0 | 84.6 | 81.2 | 80.2 | csa_loop |
| common-mode loops, the lowest (node 1, node 2, replica, replica dummies) | >= 50 deg | 66.27 (89.5, 72.6, 66.3, 72.9) | 74.60 (90.3, 83.8, 74.6, 80.3) | 60.89 (89.8, 70.0, 60.9, 67.8) | 83.46 (90.3, 87.7, 83.5, 87.1) | cmfb_loop (extracted) |
| bias error after a supply ramp | <= 10% | 0.45% | 0.84% | 0.17% | 0.76% | startup (extracted shaper) |
| servo, DAC buffer, shaper loops (ours) | >= 45 deg | 87.2, 71.9, 76.3 | 91.6, 74.3, 76.4 | 87.8, 68.2, 76.2 | 86.2, 76.2, 77.7 | servo_loop, dac_loop (schematic), gm_loop (extracted) |
| out less node 1 at rest (ours) | >= 0.2 V | 0.2032 | 0.2002 | 0.2048 | 0.2037 | csa_loop |
| Mz against 32 Mf over node 1's swing (ours) | <= 2% | 0.99% | 1.37% | 1.11% | 0.88% | csa_loop |
| unit noise factor at 30 kHz, 160 kHz, 1 MHz (ours) | <= 5 at tt, ss_hot | **5.71**, 4.50, 4.35 | **5.40**, 4.05, 3.89 | 5.66, 4.58, 4.45 (not judged) | 12.28, 10.59, 10.56 (not judged) | gm_unit (extracted) |
| unit Gm against input CM (ours) | <= 0.5%/100 mV | **1.28** | **1.56** | **5.52** | 0.25 | gm_unit (extracted) |
| unit Gm at vcm1 against vcm2 (ours) | <= 0.5% | 0.21% | 0.33% | 0.41% | 0.03% | gm_unit (extracted) |
| unit Gm 0.1 us after a 90 mV CM step (ours) | <= 0.5% | **16.3%** | **13.3%** | **26.0%** | **37.6%** | gm_unit (extracted) |
| tune range to spare at codes 0 and 63 (ours) | >= 5% each | 44.1%, 60.2% | 105.9%, 7.9% | 9.2%, 106.3% | 79.0%, 53.4% | gm_unit (extracted) |
| largest Gm step a code (ours) | <= 1.8% | 1.39% | 1.30% | 1.36% | **1.81%** | gm_unit (extracted; the step is largest at the lowest codes) |
| output resistance x Gu (ours) | >= 200 | 364 | 307 | 369 | 358 | gm_unit (extracted) |
| branch bias I/Gu (ours) | <= 0.2 V | 0.159 | 0.151 | 0.167 | 0.159 | gm_unit (extracted) |
| replica-to-shaper Gm ratio error, 30 samples | reported | mean -2.49%, sigma 0.78% (-4.12 to -0.90%) | | | | gm_ratio tt, mismatch, extracted (its known answer: Cr x 1.05 moves the reading by -4.78% in every sample) |
| comparator offset, 30 samples | reported | sigma 0.86 mV (-1.77 to 1.63 mV) | | | | cmp_offset tt, mismatch |
| search against the channel model's replica: 548 cases, 54 abort and reset scenarios | 0 failures | 0 | | | | sar_bench (`make sar-bench`; no corners) |
| outputs unknown after reset, 220 samples | 0 | 0 | | | | sar_reset (`make sar-reset`; no corners) |
| search through the stock flow: worst setup, hold slack; routing violations | >= 0 ns, >= 0 ns; 0 | 148.72 ns (slow), 0.135 ns (fast); 0 | | | | sar_flow: the cells' slow and fast corners, RC 11% up and down, 5% derate |
| model against transistors: tp at codes 0, 16, 32, 48, 63 (10 fC step into Cz), largest difference | <= 3% | 0.36% | 2.09% | 0.65% | **83.3%**: +11.0, -1.2, -9.3, -82.0 and -83.3% at the five codes, where node 2's cmfb runs out of range as the code rises | model (the model against the shaper and tune DAC, extracted units and cmfbs) |
| code the model's search ends on; its peaking time there at 10 fC | - | 33 (the channel: 32); 0.995 us | 62; 1.007 us | 13; 1.010 us | 54 (the channel: 37); not held to the transistors | model (model) |
| full-range linearity, 0 to 40 fC in 1 fC steps at that code | reported | 0.042% | 0.054% | 0.051% | | model (model: a3 only, node 1's CM step left out) |
| worst calibrated tp error, 2000 searches with the comparator's noise | reported | 0.89% (codes 32, 33) | 0.73% (62) | 0.99% (13, 14) | | model (model; decision noise 193, 202, 197 uV rms) |
| calibrated peaking time under mismatch, 30 samples | 0.95 to 1.05 us | 0.960 to 0.997 us (mean 0.980, 3 sigma 0.027 us) | | | | model_mismatch tt, mismatch (model fed by gm_ratio and cmp_offset of each sample, extracted units and cmfbs) |

The channel bench (benches/channel.py: the operating point in steps, then benches/channel.sp: a 20 fC
pulse at code 32 after the start-up has settled, reset release, calibration, then 40, 32, 24, 16, 8 and
2 fC 25 us apart, 198 us in all) took 52 to 67 minutes a corner on the extracted blocks in make check on
311a97c, with the machine's eight cores all busy (about 7 minutes of operating points in steps, then the
transient). The design failure notes (the drawn blocks in the channel) compare it on Magic's unmerged
netlist, on an earlier unit.

![The channel at tt: output and code against time; peaking time against charge at the four corners](doc/channel.png)

doc/channel.png is drawn by doc/plot_channel.py (`make plots`) from the four channel runs of the table
(extracted). The datasheet (doc/datasheet.md) has the pins, the operating conditions, these results with
the sweeps of HD3 against amplitude and ENC against temperature, and the plots that doc/plots.py draws.

The crossings of the range (fast NMOS hot at 1.08 V, ss and ff against the passives' corners, sf and
fs hot and cold) are in doc/crossings.md, from `make crossings` (schematic). Its tables were made on an
earlier unit, before its error-amplifier tails went to 4 uA, its pairs were split for the drawing and
its drain loop took its present sizes, so their gm_unit, gm_hd3 and cmfb_loop figures do not describe
the present unit; the page gives the present unit's gm_hd3 and gm_unit at the crossings as well
(extracted). HD3 is judged in CI at the twelve crossings of 1.08 and 1.32 V with 0 and 85 C for tt,
ss and ff by signoff/hd3_crossings.toml (extracted unit). With the inputs at vcm2 it is met at every
one: -43.57 dBc at worst (ss, 1.08 V, 0 C), -46.26 dBc at ff, 1.08 V, 85 C (8649768). With the inputs at
vcm1 it is missed at ss, 1.32 V, 0 C (-31.18 dBc) and ss, 1.08 V, 0 C (-41.64 dBc; `signoff sim` on
0e7c218), and listed in signoff/pending. The same configuration judges the unit's triode-drain
common-mode loop (unit_cm_loop): at ss, 1.32 V, 0 C with the inputs at vcm1 it oscillates (91.3% of the
kick's first swing left 19 to 29 us later, -15.94 deg; `signoff sim` on 2f69803), and the -31.18 dBc
there is that ring; it settles at the other eleven crossings and at every one with the inputs at vcm2.
The tune window against rppd's spread at
x_ff_wcs and x_ss_bcs and the CSA's headroom hot at 1.08 V are missed at the crossings and listed in
signoff/pending.

Interface condition at outp and outn: the peak detector and its routing load each side with 100 fF
nominal, +-50 fF; the replica carries the nominal's copy, and the channel bench uses the nominal.
`make channel-load` runs the channel at tt at both ends (schematic): at 50 fF a side 1.011 to 1.052 us, at 150 fF 1.024 to 1.064 us, code 31 at both (the load moves tp by about +-0.6%, unseen by calibration; both miss at 40 fC like the nominal, listed in signoff/pending).

Where the channel stands: with both blocks extracted, the search calibrates at every corner within its
62 cycles and power at tt is 0.743 mW, and the unit's HD3 with its inputs at vcm2 is met at every corner
and crossing, but with its inputs at vcm1, as at the six G21 units, it is missed at ss_cold (-41.64 dBc)
and at ss, 1.32 V, 0 C (-31.18 dBc). At ss, 1.32 V, 0 C the unit's triode-drain common-mode loop
oscillates with its inputs at vcm1, as the shaper's six G21 units have them, and the channel's outputs
oscillate with it; the channel bench reaches no operating point at that corner, so its own run does not
show that ring and the peaking time there is not measured. The peaking time is up to 6.1% long at 2 fC
(ss_hot) and grows with
the charge (to 1.068 us at tt and 1.388 us at ss_cold at 40 fC); at ss_cold the 8 and 16 fC pulses miss
too (1.081 and 1.151 us). So peaking_time and INL are missed as they were on the schematic, and the
largest tune step a code is 1.81% at ss_cold against our 1.8%. The causes are the replica's tracking of
node 2 and the unit's Gm after node 1's common-mode step (gm_cm_step_pct); a lower threshold of node 1's
common-mode sink was tried and not kept, and the unit's mended drain loop made the peaking time at tt
and the INL at ss_hot and ss_cold grow (1.053 us, 1.33% and 1.14% before). The attempts and the analysis
are in doc/failures.md and the rows stand in signoff/pending. The channel model finds the search's code
at ss_hot and ff_cold where the transistor channel does (62, 13) and one code off at tt (33 against 32),
and it found a fault that the unit benches could not see: the shaper's common-mode loops leave its nodes
tens of mV off vcm1 and vcm2 across the codes, and at ss_cold node 2 falls as its loop's control nears
its floor: 12 mV under vcm2 at code 32, at 0.31 V at code 48 and 0.16 V at code 63 (design review M2).
The search's bench, reset test and stock-flow run pass.

## Channel model

lugsail/model.py is the channel as its equations: the shaper's two nodes, M dv/dt = A v + (i_in, 0), with
each unit group's Gm (G12 = 1, G21 = 6, G22 = 4 units), the capacitance that couples a unit's inputs to
its outputs, each node's capacitance and loss, a cubic term a3 for large signals, and the CSA's step
through Cz; the replica as the line of its held difference against Gm; the comparator's offset and
noise; and the search as the logic runs it. Every parameter comes from a block run at the same corner
through the sign-off run's header and netlist (benches/model_blocks.py), none typed in: the unit's Gm
and feedthrough at every code with its inputs, outputs and common-mode control where the shaper holds
them, the nodes' capacitances from the shaper driven there, a3 from the unit's HD3 transient, the
replica through one bit's sequence at two codes, the comparator's offset (the cmp_offset deck) and
noise (.noise), the units' current noise. The model bench (benches/model.py) holds the model to a
transistor run of the shaper and tune DAC at five forced codes, then runs what is too long for
transistors: linearity over 0 to 40 fC in 1 fC steps and 2000 calibrations with the comparator's noise.
The mismatch bench (benches/model_mismatch.py) runs the gm_ratio and cmp_offset decks on each sample's
own header, so the model sees that sample's draws, and gives the calibrated peaking time.

What the model leaves out is listed: node 1's common-mode step and the unit's Gm after it (the cause of
the channel's peaking time growing with charge), and the shaper beyond its common-mode loops' range. At
ss_cold node 2's cmfb runs out of range as the code rises (12 mV under vcm2 at code 32, 0.31 V at code 48
and 0.16 V at code 63 against 0.40 V), and the units at the shaper's levels stop being transconductors:
the model misses the transistor shaper by +11.0, -1.2, -9.3, -82.0 and -83.3% at codes 0, 16, 32, 48 and
63, and its search ends on 54 where the channel's ends on 37, so model_agreement is missed at ss_cold
(design review M2, signoff/pending). There the transistor shaper's own reference is a 20 us transient's
point on node 1's slow common-mode settling, not a rest (the design failure notes, channel model).

![tp against DAC code at the four corners: model and transistors](doc/tp_code.png)

## Drawn blocks

The unit transconductor and the cmfb are drawn. Each is a short Magic Tcl script (layout/transconductor.tcl,
layout/cmfb.tcl) that places the kit's own device generators (sg13_lv_nmos, sg13_lv_pmos, rppd and, in the
unit, cap_cmim) in rows and wires them. Each terminal rises on Metal2 into the channel above its row, each
net has one Metal3 track in a channel, and Metal4 spines join a net's tracks from row to row.
layout/finish_gds.py adds the EXTBlock that Magic leaves out over the rppd bodies. `make layout` builds
both GDS files under build/layout/ and `make layout-png` draws the pictures below. Every bench that lists a
drawn block simulates its extracted netlist: the channel, gm_hd3, gm_unit, unit_cm_loop, gm_compensation,
gm_loop, cmfb_loop, enc, startup and gm_ratio (through the shaper's and the replica's units). `make extracted`
takes Magic's capacitance extraction of each block as its own configuration signs it off (`signoff
extract signoff/transconductor.toml`, and the cmfb's), and lugsail/fingers.py merges each device's
parallel fingers into one multi-finger device with the junction areas summed (the unit's 175 transistor
fingers as 52 devices, the cmfb's 55 as 20); every capacitor and resistor stripe is kept as Magic wrote
it. signoff/lugsail.toml names the result as each block's `extracted` netlist, which `signoff` matches
against the schematic before any bench runs. The merged unit gives the same Gm as Magic's netlist over
all 64 codes (within 3e-6 at tt) and HD3 within 0.3 dB; on an earlier unit the channel's transient took
31 minutes at tt on it against 75 on Magic's netlist.

Matching and ties:
- Unit: the triode pair's series halves in one row ABBA (xtp1 xtn1 xtn2 xtp2) between dummies, the
  subthreshold pair's halves the same (xs1a xs2a xs2b xs1b), and xap with xan, xbp with xbn and xhp with
  xhn each as two ng=2 pieces ABBA between dummies, each piece in a well on its own source. The pb
  mirror family lies in two rows, each error-amplifier tail as two 12-finger halves, one in each row
  at opposite ends. The drain loops' nets (gp, gn, up, un) have a free track slot on each side in every channel and two free spine
  slots on each side; no p net's track or spine runs beside its n twin's.
- cmfb: each sense pair one ABBA row of two-finger pieces between dummies, both rows about one centre
  line; the degeneration resistors side by side between dummy strips; the tails, the mirror (xmdd
  between the two xmm devices) and the five ctl diodes each in one row with dummies.
- rppd as straight 0.5 um stripes in series joined by Metal1 (unit: 486 um as 6 x 81, 1750 um as
  20 x 87.5, 125 um as 2 x 62.5; cmfb: 1750 um as 30 x 58.34); the extracted series lengths are within
  0.02% of the schematic's.
- A substrate tie strip under every NMOS row and a well tie in every well: every part of an N+ area
  outside a well lies within 4.7 um of a substrate tie in both blocks (LU.b asks 20; `make rule-check`).

| drawn block | size | `signoff run` | area_um2 | wiring_fF | own row (extracted) |
|---|---|---|---|---|---|
| transconductor | 105.2 x 217.5 um | SIGNOFF PASS (`make check` on 311a97c): DRC clean, LVS match | 22893 | 1470 | unit_gm: 2.634 uS at tt (2.38 to 2.90) |
| cmfb | 202.4 x 67.9 um | SIGNOFF PASS (`make check`): DRC clean, LVS match | 13745 | 1360 | sense_offset: -0.0005 to -0.0001 mV at the four corners (+-1) |

| unit_alone, extracted (schematic) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| gu_us | 2.634 (2.634) | 1.754 (1.754) | 3.454 (3.454) | 2.359 (2.359) |
| phase_1m_deg | 5.91 (4.02) | 8.57 (5.65) | 4.24 (3.10) | 14.14 (6.22) |
| idd_ua | 22.80 (22.80) | 21.82 (21.82) | 25.34 (25.34) | 19.47 (19.47) |

(`signoff sim signoff/transconductor.toml unit_alone --corner C` on 8649768, with `--schematic` for the
figures in brackets.) The wiring adds phase lead at 1 MHz, most at ss_cold, and the unit's HD3 is what it
costs: -43.57 dBc at ss_cold extracted against -46.07 on the schematic, -51.71 against -63.01 at tt
(gm_hd3 on 8649768). The drain loops' nets are kept off other signal tracks and their devices' finger
metal is cut short (the design failure notes give each step).

![The unit transconductor's layout](doc/transconductor_layout.png)

![The cmfb's layout](doc/cmfb_layout.png)

The search (rtl/sar.sv, 35 registers, 3,113 um2 of cells after synthesis) goes through OpenROAD-flow-scripts' stock flow
for ihp-sg13g2 (flow/config.mk, flow/sar.sdc: 500 ns period, repair at the slow and fast corners) in a
run folder of its own; benches/sar_flow.py then extracts the routed design afresh and times it with one
corner loaded at a time (flow/timing.tcl), and reads the detailed router's DRC report (lugsail/flow_reports.py).
Synthesis to GDS and both corners take about a minute on 2 threads (`make sar-flow`).

![The routed search: 110 um core inside the power ring](doc/sar_layout.png)

## Set-up and use

Two commands do all set-up on a fresh machine (they install the Python packages in requirements.txt;
ngspice with XSPICE and d_cosim, Icarus Verilog, the IHP SG13G2 kit under PDK_ROOT and `signoff` must be
installed):

    make channel    # the main job: the whole channel at typical, with the search acting in the run;
                    # prints the calibrated code, peaking time per charge, INL, gain and power
    make check      # the tests: pytest, the search's Icarus bench, the rule check on the drawn
                    # blocks, then `signoff run` whole on each configuration in signoff/, then the
                    # pending list

`signoff` is the project's sign-off tool and a tool this project needs (`signoff help`). Only a last
line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason, and is not a sign-off. CI (.ci/run) runs `make check` on a clean clone.
On this machine (8 cores), a clean clone of 311a97c's .ci/run with ../shared read-only beside it and an
empty HOME took 98 minutes (583 core-minutes): signoff/lugsail.toml's spec stage 85 minutes (the
channel's four corners side by side, 52 to 67 minutes each; gm_ratio about 2 minutes a sample, cmp_offset
under a minute, model_mismatch 3.5 minutes; the model bench, which the rows' order starts last, 25 to 30
minutes a corner), then its faults 11 minutes (the Cr fault's two model_mismatch samples, clean and
planted), and the other configurations about 2 minutes. It ends SIGNOFF OPEN with every failing row in signoff/pending.

Outside CI:

    make channel-load    # the channel at tt with the peak detector's load at 50 and at 150 fF a side
    make gm-ratio-known  # the gm_ratio bench's known answer alone (Cr scaled by 1.05)
    make crossings       # each block's shortest bench at the crossings of the range (doc/crossings.md)
    make plots           # the datasheet's plots: the channel at the four corners, the sweeps below,
                         # then doc/*.png (PLOT_JOBS=2 runs at once; 30 to 45 minutes a channel corner)
    make hd3-sweep       # gm_hd3 at tt against amplitude, sub_en high and low (build/plots/hd3.csv)
    make enc-sweep       # enc at tt from 0 to 85 C (build/plots/enc.csv)
    make plot-model      # the model bench at the four corners (build/plots/tp_code.csv, doc/tp_code.png)
    make sar-bench       # the search against the model's replica (548 cases), and make sar-reset
    make pending         # the pending list
    make rule-check      # LU.b and the wide-metal spacing rules on build/layout/*.gds (lugsail/rules.py)
    make sar-flow        # the search through the stock flow into build/sar_flow, timed at slow and fast
    make sar-layout-png  # doc/sar_layout.png from the routed search's GDS

## Layout of the project

- spice/: one block a file (spice/gen_tune_dac.py types out spice/tune_dac.sp and says so)
- rtl/sar.sv, tb/sar_tb.sv: the calibration search and its directed Icarus bench
- tb/sar_bench.sv, tb/sar_reset.sv: the search's self-checking bench, its comparator answering from
  the channel model's table (benches/sar_bench.py, lugsail/logic.py), and its reset test
- flow/: the stock flow's configuration and SDC for the search, and the corner timing script
- benches/: ngspice decks and command benches, one a bench of signoff/lugsail.toml; benches/channel.py
  finds the channel's operating point in steps and then runs benches/channel.sp
- lugsail/: the channel model (model.py, with model_params.py reading its parameters from block runs),
  Python measurements (peaking time, INL, baseline, HD3, ENC, phase margin, the vtune search, the
  crossings' tables, the rule check on GDS, the flow's reports, the search's case tables) and their tests
- benches/model.py, benches/model_mismatch.py, benches/model_blocks.py: the model's benches and the block
  runs that feed it
- tests/cases/: the tests' small inputs; rule_layouts.py writes the rule check's layouts in rules/
- signoff/: lugsail.toml (kind models), the locked limits copy lugsail.limits.toml, the drawn blocks'
  own configurations (transconductor.toml, cmfb.toml), hd3_crossings.toml (gm_hd3 at the twelve
  crossings of supply and temperature with tt, ss and ff, inputs at vcm2 and at vcm1), and pending
- tests/faults/: planted faults, each a patch applied to a copy by `signoff run`
- layout/: the drawn blocks' Magic scripts (transconductor.tcl), finish_gds.py (the layers Magic leaves
  out of IHP's GDS) and render.py (doc/*_layout.png)
- doc/: datasheet.md, design_review.rst (the review table), failures.md (design failures and attempts at
  missed limits), crossings.md (the crossings run), the plots (channel.png from plot_channel.py, the
  others from plots.py) and the layout pictures
