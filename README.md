# lugsail-shaper

A self-calibrating charge-sensitive amplifier and gm-C shaper channel in IHP SG13G2 (1.2 V sg13_lv
devices, cap_cmim, rppd) for a wearable X-ray dosimeter. Charge from a silicon PIN diode (a bench
model of 3 pF whose leakage is 20 pA at 25 C, doubling every 8 C) goes in; a differential pulse with a
1.0 us peaking time goes out to the chip's peak detector. The peaking time is held by the channel's own
start-up calibration: a replica of the shaper's unit transconductor integrates a reference onto a copy
of the shaper's second node, a StrongARM comparator reads it, and a successive-approximation search in
SystemVerilog sets a 6-bit DAC on the shaper's tuning voltage vtune.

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
the model. Only the unit transconductor is drawn (Drawn blocks, below) and the model is not built: every
figure in this table is from the schematic. Runs are `signoff sim signoff/lugsail.toml BENCH --corner CORNER` on this machine (the
channel: `make channel` at tt); `make check` runs the same benches through `signoff run`, and
signoff/pending lists what is not met. Missed figures are in bold.

| figure | limit | tt | ss_hot | ff_cold | ss_cold | run (schematic) |
|---|---|---|---|---|---|---|
| code after calibration | - | 31 | 61 | 11 | 36 | channel |
| peaking time after calibration, 2 to 40 fC | 0.95 to 1.05 us | **1.017 to 1.058 us** | **1.070 to 1.126 us** | **1.035 to 1.122 us** | **1.014 to 1.163 us** | channel |
| peaking time at the reset code 32, 20 fC before calibration | reported | 1.019 us | 1.540 us | 0.802 us | 1.202 us | channel |
| calibration cycles (wrong comparator decisions) | <= 64 | 62 (0 of 6) | 62 (0 of 6) | 62 (0 of 6) | 62 (0 of 6) | channel |
| INL, 0 to 40 fC (each peak from its own baseline) | <= 1% | 0.07% | **1.46%** | 0.10% | **1.37%** | channel |
| residual 25 us after 40 fC (baseline_shift_mv) | reported | -0.60 mV | -1.60 mV | -0.68 mV | -0.48 mV | channel |
| gain | reported | 4.55 mV/fC | 4.06 mV/fC | 5.04 mV/fC | 3.93 mV/fC | channel |
| power, idle after calibration | <= 0.85 mW at tt | 0.602 mW | 0.541 mW | 0.826 mW | 0.451 mW | channel |
| HD3 of one unit, 0.4 Vpp at 1 MHz | <= -43 dBc | -54.89 | -49.78 | -52.26 | -44.31 | gm_hd3 (the row counts from the extracted unit, not drawn yet) |
| HD3 compensation, pair on against off | >= 10 dB at tt | **4.77 dB** (Gm matched 0.02%) | | | | gm_compensation |
| ENC | <= 400 e at tt, ss_hot | 254.8 e | **479.4 e** | | | enc |
| ENC breakdown: CSA, parallel, shaper, other | reported | 128.6, 129.2, 170.8, 50.0 e | 173.0, 394.0, 186.5, 99.5 e | | | enc (the same .noise run) |
| CSA loop phase margin | >= 55 deg | 81.0 | 84.6 | 81.2 | 80.2 | csa_loop |
| common-mode loops, the lowest (node 1, node 2, replica, replica dummies) | >= 50 deg | 68.95 (89.5, 73.8, 69.0, 74.8) | 78.49 (90.4, 85.9, 78.5, 83.3) | 64.06 (89.9, 70.8, 64.1, 70.1) | 86.94 (90.5, 93.9, 86.9, 89.6) | cmfb_loop |
| bias error after a supply ramp | <= 10% | 0.45% | 0.84% | 0.17% | 0.76% | startup |
| servo, DAC buffer, shaper loops (ours) | >= 45 deg | 87.2, 71.9, 76.3 | 91.6, 74.3, 76.4 | 87.8, 68.2, 76.3 | 86.2, 76.2, 77.0 | servo_loop, dac_loop, gm_loop |
| out less node 1 at rest (ours) | >= 0.2 V | 0.2032 | 0.2002 | 0.2048 | 0.2037 | csa_loop |
| Mz against 32 Mf over node 1's swing (ours) | <= 2% | 0.99% | 1.37% | 1.11% | 0.88% | csa_loop |
| unit noise factor at 30 kHz, 160 kHz, 1 MHz (ours) | <= 5 at tt, ss_hot | **6.03**, 4.78, 4.62 | **5.85**, 4.44, 4.24 | 5.93, 4.83, 4.69 | 12.48, 10.73, 10.58 | gm_unit |
| unit Gm against input CM (ours) | <= 0.5%/100 mV | **1.57** | **1.91** | **5.63** | 0.32 | gm_unit |
| unit Gm at vcm1 against vcm2 (ours) | <= 0.5% | 0.26% | 0.40% | 0.45% | 0.04% | gm_unit |
| unit Gm 0.1 us after a 90 mV CM step (ours) | <= 0.5% | **16.1%** | **13.0%** | **23.5%** | **32.7%** | gm_unit |
| tune range to spare at codes 0 and 63 (ours) | >= 5% each | 41.4%, 58.7% | 101.7%, 7.0% | 8.2%, 103.8% | 72.3%, 52.4% | gm_unit |
| largest Gm step a code (ours) | <= 1.8% | 1.34% | 1.25% | 1.32% | 1.70% | gm_unit |
| branch bias I/Gu (ours) | <= 0.2 V | 0.160 | 0.153 | 0.166 | 0.161 | gm_unit |
| replica-to-shaper Gm ratio error, 30 samples | reported | mean -2.54%, sigma 1.10% | | | | gm_ratio tt, mismatch (its known answer: Cr x 1.05 moves the reading by -4.54 to -4.75% in every sample) |
| comparator offset, 30 samples | reported | sigma 0.86 mV (-1.77 to 1.63 mV) | | | | cmp_offset tt, mismatch |
| model rows, logic bench, reset test, OpenROAD run, layout and extraction | see the specification | not built | | | | signoff/pending |

The channel bench (benches/channel.py: the operating point in steps, then benches/channel.sp: a 20 fC
pulse at code 32 after the start-up has settled, reset release, calibration, then 40, 32, 24, 16, 8 and
2 fC 25 us apart, 198 us in all) took 18.5 minutes at tt, 20.8 at ss_hot, 19.0 at ff_cold and 21.1 at ss_cold on one core each of this machine (the runs above, four
at once).

![The channel at tt: output and code against time; peaking time against charge at the four corners](doc/channel.png)

doc/channel.png is drawn by doc/plot_channel.py (`make plots`) from the four channel runs of the table
(schematic).

The crossings of the range (fast NMOS hot at 1.08 V, ss and ff against the passives' corners, sf and
fs hot and cold) are in doc/crossings.md, from `make crossings` (schematic): HD3 at 85 C with fast
NMOS (-39.4 and -40.9 dBc), the tune window against rppd's spread at x_ff_wcs and x_ss_bcs, and the
CSA's headroom hot at 1.08 V are missed there and listed in signoff/pending.

Interface condition at outp and outn: the peak detector and its routing load each side with 100 fF
nominal, +-50 fF; the replica carries the nominal's copy, and the channel bench uses the nominal.
`make channel-load` runs the channel at tt at both ends: at 50 fF a side 1.011 to 1.052 us, at 150 fF 1.024 to 1.064 us, code 31 at both (the load moves tp by about +-0.6%, unseen by calibration; both miss at 40 fC like the nominal, listed in signoff/pending).

Where the channel stands: the search calibrates at every corner within its 62 cycles, but the peaking
time is 1.4 to 7% long at 2 fC (the replica does not track node 2's output common mode and damping)
and grows with the charge by 4 to 15% (the unit's Gm after node 1's common-mode step), so
peaking_time and INL are missed. A lower threshold of node 1's common-mode sink holds the spread at
tt to 0.9% (1.023 to 1.032 us) but not at ss_cold (14%), and takes node 1's loop from its cmfb at
ff_cold, so it is not kept; the three attempts and the analysis are in doc/failures.md and the rows
stand in signoff/pending.

## Drawn blocks

The unit transconductor is drawn: layout/transconductor.tcl has Magic place the kit's own device
generators (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim) in rows and wire them. Each terminal rises on
Metal2 into the channel above its row, each net has one Metal3 track in a channel, and one Metal4 spine
a net joins its tracks from row to row; the two halves' nets keep apart (no p net's track or spine
beside its n twin's). The drain loops' nets (gp, gn, up, un) have a free track slot on each side in
every channel and two free spine slots on each side, and their devices' finger metal is cut short. layout/finish_gds.py adds the EXTBlock that Magic leaves out over the rppd
bodies. `make build/layout/transconductor.gds` builds it (`make layout` also builds the cmfb);
`make doc/transconductor_layout.png` draws the picture below (`make layout-png` draws every block).

- Matching: the triode pair's series halves in one row ABBA (xtp1 xtn1 xtn2 xtp2) between dummies; the
  subthreshold pair's halves the same (xs1a xs2a xs2b xs1b); xap with xan, xbp with xbn and xhp with
  xhn each as two ng=2 pieces ABBA between dummies, each piece in a well on its own source, the well's
  edge as far from the first device's diffusion as from the last one's. In the error amplifiers' pieces
  the tail is on the outer strips and the drain on the middle one, so the gate's riser runs beside the
  tail, not the drain.
- Loop devices (the shifts xup, xun, xur and their sources, the error amplifiers' xbp and xbn, the feeds,
  xmgp, xmgn): contacts over half of each finger and Metal2 over its top quarter only. The shifts' wells
  are the generator's own (NWell 0.31 um round the P+ diffusion) with a tab for one tie: 41.6 um^2 each
  against 66.5 before. The pb mirror family (tails,
  xmpb) in one row; mirrors side by side.
- rppd: straight 0.5 um stripes in series joined by Metal1, each resistor in its own substrate guard
  ring: 486 um as 6 x 81, 1750 um as 20 x 87.5, 150 um as 2 x 75; the extracted series lengths equal
  the schematic's.
- Ties: a substrate tie strip under every NMOS row and a well tie strip in every well; every part of an
  N+ area outside a well lies within 5 um of a substrate tie (LU.b asks 20).
- Size 104.9 x 209.8 um; `signoff run signoff/transconductor.toml`: SIGNOFF PASS (the kit's DRC clean,
  LVS match), transconductor.area_um2 = 22010, transconductor.wiring_fF = 1376 (875 of it on vss; the
  loop nodes gp 24.5, gn 25.9, up 21.4, un 22.3, tp 23.1, tn 16.8 fF; extracted, `signoff extract
  signoff/transconductor.toml transconductor`).
- Loop nodes' couplings to other signal nets, extracted (fF): gp 16.5 in all (ep 2.7, up 1.7, cu 1.6,
  zp 1.5), gn 16.9 (en 3.7, ln 2.5, zn 1.8, un 1.1), up 9.3 (ep 3.8, tp 2.3, gp 1.7), un 10.4 (en 4.7,
  tn 2.3, gn 1.1); to vss: gp 7.8, gn 8.8, up 11.4, un 11.5. Most of what is left lies inside the
  devices (gate poly beside its own strips, the gate riser beside the tail's).
- HD3 of one unit, extracted (`signoff sim signoff/lugsail.toml gm_hd3 --corner C`): -41.42 dBc at
  ss_cold (limit -43, missed; schematic -44.31), -48.47 dBc at tt (schematic -54.89); before this layout -39.56 and -47.78.

| unit_alone (`signoff sim signoff/transconductor.toml unit_alone --corner C`) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| gu_us, extracted (schematic) | 2.6385 (2.6385) | 1.7519 (1.7519) | 3.4719 (3.4720) | 2.3580 (2.3580) |
| phase_1m_deg, extracted (schematic) | 4.52 (2.89) | 6.74 (4.02) | 3.07 (2.17) | 13.00 (5.40) |
| idd_ua, extracted (schematic) | 13.561 (13.563) | 13.069 (13.071) | 15.538 (15.541) | 10.929 (10.931) |

The wiring adds phase lead at 1 MHz, most at ss_cold: the u nodes' capacitance (up and un, chiefly to
vss inside the 8-finger shifts, where drains on vss alternate with sources on u) slows the drain loops.

![The unit transconductor's layout](doc/transconductor_layout.png)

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
On this machine (8 cores) a clean clone's .ci/run took 39 minutes, 35 of them in `signoff run`'s spec
group (the four channel runs side by side, about 20 minutes each), and ended SIGNOFF OPEN with every
failing row in signoff/pending.

Outside CI:

    make channel-load    # the channel at tt with the peak detector's load at 50 and at 150 fF a side
    make gm-ratio-known  # the gm_ratio bench's known answer alone (Cr scaled by 1.05)
    make crossings       # each block's shortest bench at the crossings of the range (doc/crossings.md)
    make plots           # the channel at the four corners side by side, then doc/channel.png
    make pending         # the pending list
    make rule-check      # LU.b and the wide-metal spacing rules on build/layout/*.gds (lugsail/rules.py)

## Layout of the project

- spice/: one block a file (spice/gen_tune_dac.py types out spice/tune_dac.sp and says so)
- rtl/sar.sv, tb/sar_tb.sv: the calibration search and its directed Icarus bench
- benches/: ngspice decks and command benches, one a bench of signoff/lugsail.toml; benches/channel.py
  finds the channel's operating point in steps and then runs benches/channel.sp
- lugsail/: Python measurements (peaking time, INL, baseline, HD3, ENC, phase margin, the vtune search,
  the crossings' tables, the rule check on GDS) and their tests
- tests/cases/: the tests' small inputs; rule_layouts.py writes the rule check's layouts in rules/
- signoff/: lugsail.toml (kind models), the locked limits copy lugsail.limits.toml, and pending
- tests/faults/: planted faults, each a patch applied to a copy by `signoff run`
- layout/: the drawn blocks' Magic scripts (transconductor.tcl), finish_gds.py (the layers Magic leaves
  out of IHP's GDS) and render.py (doc/*_layout.png)
- doc/: design_review.rst (the review table), failures.md (design failures and attempts at missed
  limits), crossings.md (the crossings run), channel.png and its generator plot_channel.py,
  transconductor_layout.png
