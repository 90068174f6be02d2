# lugsail-shaper datasheet

lugsail-shaper is the analog channel of a wearable X-ray dosimeter in IHP SG13G2 (1.2 V sg13_lv devices,
cap_cmim, rppd). A charge-sensitive amplifier (CSA) with a MIM feedback capacitor and a long-channel PMOS
reset takes the charge of a silicon PIN diode, and a differential gm-C biquad shapes it into a pulse with
a 1.0 us peaking time for the chip's peak detector. The shaper's Gm, and so the peaking time, is set at
start-up by the channel itself: a replica of the shaper's unit transconductor integrates a reference onto
a copy of the shaper's second node, a StrongARM comparator reads the result, and a successive-approximation
search (rtl/sar.sv) sets the 6-bit rppd string DAC that drives the tuning voltage vtune. Each unit
transconductor is a triode pair on vtune whose third-order term is cancelled by a subthreshold pair, which
sub_en switches on.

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

In normal operation the supply and iref come up, rst_n is released, and a rising cal_en starts the
search. It tries each bit from the top in 10 clock cycles (reset, integration in two chopped halves,
decision) and raises done after 62 cycles, 31 us at 2 MHz. With done high the replica and comparator are
switched off, and the code holds until the next rising cal_en. The channel then converts each charge into
a pulse of about 4.5 mV/fC differential. After the supply ramps up, the CSA starts at its low rail and its
servo takes it to its working point over a time that is not characterised, so charges that arrive before
then give no pulse, even with done high.

## Pins

The subcircuit is `channel` in spice/channel.sp. Logic inputs enter through the kit's sg13g2_buf_1 and
logic outputs leave through it, so they are CMOS levels between vss and vdd.

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | the channel's one supply |
| vss | supply | 0 V | ground and substrate |
| in | analog input | about 0.27 V at rest (set by the CSA's loop) | CSA input, to the diode's cathode; charge is drawn from it |
| outp, outn | analog output | common mode about 0.41 V at rest; differential pulse, 180 mV at 40 fC (tt) | shaped pulse to the peak detector, which loads each side with 100 fF +-50 fF |
| iref | analog input | 10 uA into the pin | reference current for every bias of the channel |
| clk | logic input | 2 MHz | clock of the search (the channel bench stops it once done is high, and the idle power is measured so) |
| rst_n | logic input | low resets | resets the search to code 32, with done low |
| cal_en | logic input | rising edge starts | starts a search; taken low during a search it aborts it and keeps the last complete result; done falls with it |
| sub_en | logic input | high enables | enables the subthreshold pair of every unit transconductor (shaper and replica) |
| done | logic output | high when valid | high once a search has set the code; the replica and comparator are off while it is high |
| code5 to code0 | logic output | binary, code5 the MSB | the DAC code in use (32 in reset) |

## Operating conditions

| condition | range | note |
|---|---|---|
| supply vdd | 1.08 to 1.32 V, 1.2 V typical | |
| temperature | 0 to 85 C, 25 C typical | |
| reference current | 10 uA | the benches feed it through 10 MOhm and 0.5 pF |
| clock | 2 MHz, 2 ns edges | |
| input charge | 0 to 40 fC a pulse | test charges of 2, 8, 16, 24, 32 and 40 fC, 25 us apart |
| detector | 3 pF, leakage 20 pA at 25 C doubling every 8 C | a reverse-biased junction in the benches, so that its shot noise appears in .noise |
| load | 100 fF a side nominal, 50 to 150 fF | the replica carries the nominal's copy |

The sign-off corners (signoff/lugsail.limits.toml) are:

| corner | process | vdd | temperature | rppd, MIM, HBT |
|---|---|---|---|---|
| tt | tt | 1.2 V | 25 C | typical |
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_cold | ff | 1.32 V | 0 C | bcs |
| ss_cold | ss | 1.08 V | 0 C | wcs |

The crossings of these ranges that the corners leave out (fast and hot at low supply, passives against
transistors) were run once with each block's shortest bench and are in doc/crossings.md.

## Results

Unless a row says otherwise, every figure is from `make check`'s `signoff run signoff/lugsail.toml` on a
clean clone of 311a97c on this machine; the circuits are the same now. "Extracted" means the unit transconductor and the
cmfb are simulated as Magic's capacitance extraction with their parallel fingers merged (`make
extracted`), with the rest of the circuit on its schematic. "Schematic" means that the bench holds no drawn
block. "Model" means the channel model (lugsail/model.py) on parameters that its benches read from
block runs at the same corner. Missed figures are in bold, and the limits are the
specification's ("Binding rows") unless marked "ours".

| figure | limit | tt | ss_hot | ff_cold | ss_cold | run, source |
|---|---|---|---|---|---|---|
| code after calibration | - | 32 | 62 | 13 | 37 | channel, extracted |
| peaking time after calibration, 2 to 40 fC | 0.95 to 1.05 us | **1.023 to 1.068 us** | **1.061 to 1.130 us** | **1.030 to 1.132 us** | **1.025 to 1.388 us** | channel, extracted |
| peaking time after calibration at ss_cold: 2, 8, 16 fC judged; 24, 32, 40 fC printed | 0.95 to 1.05 us | | | | 1.025, **1.081**, **1.151** us; **1.205**, **1.276**, **1.388** us | channel, extracted, `signoff sim` on 0e7c218 (code 37, INL 1.93%) |
| peaking time after calibration at ss, 1.32 V, 0 C (wcs), every charge (ours) | 0.95 to 1.05 us | | | | **not measured**: the channel bench reaches no operating point there | channel, extracted, `signoff sim` on 9e2730f's unit |
| peaking time at the reset code 32, 20 fC, before calibration | reported | 1.039 us | 1.565 us | 0.817 us | 1.307 us | channel, extracted |
| calibration cycles | <= 64 | 62 | 62 | 62 | 62 | channel, extracted |
| INL, 0 to 40 fC | <= 1% of full scale | 0.12% | **1.50%** | 0.16% | **1.93%** | channel, extracted |
| gain | reported, near 5 mV/fC | 4.50 mV/fC | 4.01 mV/fC | 5.00 mV/fC | 3.86 mV/fC | channel, extracted |
| residual 25 us after 40 fC | reported | -0.62 mV | -1.73 mV | -0.69 mV | -0.51 mV | channel, extracted |
| power, idle after calibration (idle; during the 31 us search the replica and comparator are on and the channel draws more than this) | <= 0.85 mW at tt | 0.743 mW | 0.665 mW | 0.984 mW | 0.567 mW | channel, extracted |
| HD3 of one unit, 0.4 Vpp at 1 MHz, inputs at vcm2 (G12, G22) | <= -43 dBc (stretch -50) | -51.71 dBc | -50.57 dBc | -48.77 dBc | -43.57 dBc | gm_hd3, extracted; met at the twelve crossings of 1.08 and 1.32 V with 0 and 85 C for tt, ss and ff, -43.57 dBc at worst (hd3_crossings) |
| HD3 of one unit, 0.4 Vpp at 1 MHz, inputs at vcm1 (the six G21 units) | <= -43 dBc | -51.64 dBc | -50.46 dBc | -49.40 dBc | **-41.64 dBc** | gm_hd3_vcm1, extracted, `signoff sim` on 0e7c218; at the twelve crossings **-31.18 dBc** at ss, 1.32 V, 0 C (there the unit's common-mode loop oscillates, and this is its ring) and **-41.64** at ss, 1.08 V, 0 C, the others -45.76 to -53.32 (hd3_crossings, the same run) |
| the unit's triode-drain common-mode loop: swing left 19 to 29 us after a 20 mV, 20 ns input kick; phase margin (inputs at vcm1, vcm2) | <= 1% (ours); margin printed | 0%; 51.9, 64.8 deg | 0%; 66.2, 75.0 deg | 0%; 68.1, 75.6 deg | 0%; 47.8, 64.0 deg | unit_cm_loop, extracted, `signoff sim` on 2f69803; at ss, 1.32 V, 0 C with the inputs at vcm1 it **oscillates** (91.3%, -15.94 deg; hd3_crossings), at the other crossings it settles |
| HD3 with the subthreshold pair off less on, Gm matched | >= 10 dB at tt | **-0.73 dB** (Gm matched 0.016%) | | | | gm_compensation, extracted |
| ENC with the diode | <= 400 e at tt and ss_hot (stretch 250 at tt) | 252.8 e | **478.4 e** | | | enc, extracted, from .noise |
| ENC parts: CSA, parallel, shaper, other | reported | 129.3, 129.6, 167.1, 50.0 e | 173.8, 395.7, 179.1, 99.7 e | | | enc, extracted, the same .noise run |
| CSA loop phase margin | >= 55 deg | 81.0 deg | 84.6 deg | 81.2 deg | 80.2 deg | csa_loop, schematic |
| common-mode loops, the lowest of four | >= 50 deg | 66.3 deg | 74.6 deg | 60.9 deg | 83.5 deg | cmfb_loop, extracted |
| bias error after a supply ramp | <= 10% | 0.45% | 0.84% | 0.17% | 0.76% | startup, extracted |
| replica-to-shaper Gm ratio error, 30 samples | reported | sigma 0.78% (mean -2.49%) | | | | gm_ratio, extracted, mismatch |
| comparator offset, 30 samples | reported | sigma 0.86 mV | | | | cmp_offset, schematic, mismatch |
| calibrated peaking time under mismatch, 30 samples (peaking_time_mismatch) | 0.95 to 1.05 us | 0.960 to 0.997 us (mean 0.980, 3 sigma 0.027 us) | | | | model_mismatch, model fed by gm_ratio (extracted) and cmp_offset of each sample |
| model against transistors, tp at codes 0, 16, 32, 48, 63 (model_agreement) | <= 3% | 0.36% | 2.09% | 0.65% | **83.3%** (node 2's cmfb out of range as the code rises) | model: model against the shaper and tune DAC, extracted units and cmfbs |
| code and tp (10 fC) after the model's search | - | 33 (channel 32), 0.995 us | 62, 1.007 us | 13, 1.010 us | 54 (channel 37), not held to the transistors | model, model |
| full-range linearity, 0 to 40 fC in 1 fC steps (model_inl) | reported | 0.042% | 0.054% | 0.051% | | model, model (a3 only) |
| worst calibrated tp error, 2000 searches with the comparator's noise (model_calibration) | reported | 0.89% | 0.73% | 0.99% | | model, model |
| search's self-checking bench: 548 Gm/C cases from the model's replica, 54 abort and reset scenarios (logic_bench) | 0 failures | 0 | | | | sar_bench, Icarus |
| reset test, unknown outputs, 220 samples (logic_reset) | 0 | 0 | | | | sar_reset, Icarus |
| setup and hold slack, 5% derate (logic_setup, logic_hold) | >= 0 ns | 148.72 ns (slow), 0.135 ns (fast) | | | | sar_flow: the stock OpenROAD flow, the cells' slow and fast corners |
| violations after routing (logic_routing) | 0 | 0 | | | | sar_flow, OpenROAD |

Our own rows (signoff/lugsail.toml) hold the servo, DAC buffer and shaper loops at 45 degrees or more
(68.2 degrees or more at every corner), the CSA's headroom, the unit's noise factor, its Gm against common
mode and its tuning range; the README's results table gives each of them at every corner. Of these, the
unit's noise factor at 30 kHz (5.71 at tt against 5), its Gm against input common mode (1.28%/100 mV at tt
against 0.5), its Gm 0.1 us after a common-mode step (16.3% at tt against 0.5) and the largest tune step
(1.81% at ss_cold against 1.8) are missed.

The peak detector's load moves the peaking time at tt by about +-0.6% (`make channel-load`, on the
schematic before the blocks were drawn: 1.011 to 1.052 us at 50 fF a side, 1.024 to 1.064 us at 150 fF,
code 31 at both), which calibration does not see because the replica carries the nominal load.

### Sweeps

These are make targets outside CI, at tt process and supply, with the transconductor and cmfb extracted
(both sweeps run on 8649768, whose circuits are those of the results table's run).

HD3 of one unit at 1 MHz against the differential amplitude (`make hd3-sweep`: `signoff sim
signoff/lugsail.toml gm_hd3 --corner tt --at vpp=0.1,0.2,0.3,0.4,0.5 --at sub_en=0,1`). Each state has
its own vtune at the calibration target (0.7086 V with the pair on, 0.7210 V off), as in gm_compensation.

| Vpp | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 |
|---|---|---|---|---|---|
| sub_en high (dBc) | -77.67 | -65.36 | -57.78 | -51.71 | -45.38 |
| sub_en low (dBc) | -79.28 | -66.83 | -58.97 | -52.45 | -45.20 |

The pair on is 0.7 to 1.6 dB worse than off up to 0.4 Vpp and 0.2 dB better at 0.5 Vpp, so the
compensation row's 10 dB is far off at every amplitude, not only at 0.4 Vpp.

ENC against temperature (`make enc-sweep`: `signoff sim signoff/lugsail.toml enc --corner tt --at
temp=0,15,25,40,55,70,85`). The diode's leakage follows the temperature, and each run calibrates its own
code (20 at 0 C to 44 at 85 C).

| temperature (C) | 0 | 15 | 25 | 40 | 55 | 70 | 85 |
|---|---|---|---|---|---|---|---|
| ENC (e) | 248.2 | 250.1 | 252.8 | 261.1 | 281.5 | 336.0 | 487.5 |
| CSA (e) | 123.3 | 126.9 | 129.3 | 133.4 | 138.5 | 148.7 | 186.7 |
| parallel (e) | 124.4 | 126.7 | 129.6 | 140.3 | 169.2 | 241.3 | 406.7 |
| shaper (e) | 169.8 | 167.6 | 167.1 | 167.2 | 168.2 | 168.6 | 168.8 |
| other (e) | 45.6 | 48.2 | 50.0 | 52.7 | 56.1 | 64.3 | 94.5 |

The parallel noise (the diode's leakage and the reset device Mf, which gives twice the 2qI of the current
it carries) grows from 130 e at 25 C to 407 e at 85 C. At tt process and 85 C the total is 487.5 e,
above the 400 e limit and higher than at ss_hot. The specification judges ENC at typical and at slow and
85 C only, so this is no row of its own, but it has the same cause as the miss at ss_hot.

## Plots

![Output and code against time at tt; peaking time against charge at the four corners](channel.png)

doc/channel.png: the channel runs at the four corners of the results table (extracted).

![Each test charge's pulse at tt after calibration, from its start; and near the peak, each over its own peak](pulses.png)

doc/pulses.png: the channel run at tt of the results table (extracted). The peak moves later with the
charge, from 1.023 us at 2 fC to 1.068 us at 40 fC.

![The search at tt: trial code and the replica's held difference at each decision](calibration.png)

doc/calibration.png: the same run. The trial codes are 32, 48, 40, 36, 34 and 33, with held differences
of -2.26, 41.5, 18.8, 8.03, 2.82 and 0.26 mV; every answer agrees with the sign of the held difference,
and the result is 32 after 62 cycles (enable at 28.0 us, done at 59.0 us).

![HD3 of one unit against amplitude, sub_en high and low](hd3_amplitude.png)

doc/hd3_amplitude.png: `make hd3-sweep` (extracted).

![ENC against temperature with its parts](enc_temperature.png)

doc/enc_temperature.png: `make enc-sweep` (extracted, an estimate from .noise).

![tp against DAC code at the four corners, model (lines) and transistors (circles)](tp_code.png)

doc/tp_code.png: the model bench at the four corners (model; the transistor shaper extracted). At ss_cold
node 2's common-mode loop runs out of range as the code rises, and the model misses the transistors by
up to 83% at codes 48 and 63.

![The unit transconductor's layout, 105.2 x 217.5 um](transconductor_layout.png)

![The cmfb's layout, 202.4 x 67.9 um](cmfb_layout.png)

The layouts are drawn by `make layout-png` from `make layout`. `make plots` draws every plot above; its
channel runs take 30 to 45 minutes a corner on one core, and PLOT_JOBS (2 unless set) sets how many run at
once.

## Open items

These are the rows of signoff/pending. Until every binding row is met, or shown out of reach by analysis
and three recorded attempts, no release is cut. The attempts and analyses are in doc/failures.md.

- Peaking time after calibration is missed at every corner (1.023 to 1.068 us at tt, up to 1.388 us at
  ss_cold at 40 fC); at ss_cold the 8 and 16 fC pulses miss too (1.081 and 1.151 us). It is slow at 2 fC
  from the replica's tracking of node 2, and it grows with the charge because node 1's common-mode step
  lowers the unit's Gm. With the unit's mended drain loop it grew at tt, and at 40 fC at ff_cold and
  ss_cold (1.053, 1.128 and 1.368 us before).
- INL is missed at ss_hot (1.50%) and ss_cold (1.93%), for the same cause as the peaking time; it grew
  from 1.33 and 1.14% with the mended drain loop. At ss_cold the unit's triode-drain common-mode amplifier
  has no headroom (its tail is left 3 mV at 1.08 V), so a faster amplifier shortens the 40 fC pulse at the
  other corners but not at this one (scratch runs on the extracted unit, in the design failure notes); an
  amplifier whose range covers both ends is the mend, not built.
- The subthreshold pair takes HD3 0.73 dB the wrong way at tt instead of improving it by 10 dB. It was
  sized for a slower drain loop and is not retuned yet.
- ENC is 478.4 e at ss_hot against 400 e, mostly the parallel noise of the reset device Mf.
- The model does not follow the transistor shaper at ss_cold, where node 2's common-mode loop runs out
  of range as the code rises (0.31 V at code 48 and 0.16 V at code 63 against 0.40 V): it misses by up to
  83% (model_agreement, met at tt, ss_hot and ff_cold). There the transistor shaper's reference is a 20 us
  transient's point on node 1's slow common-mode settling. The shaper's common-mode loops also leave its
  nodes tens of mV off vcm1 and vcm2 across the codes at every corner.
- The model leaves out node 1's common-mode step and the unit's Gm after it, so its linearity and
  calibration record are the small-signal shaper's with a3.
- The search's self-checking bench does not catch a synchroniser one flop short (it moves done by a
  cycle, within the limit).
- Our own rows missed: the unit's noise factor at 30 kHz (5.71 at tt, 5.40 at ss_hot), its Gm against
  input common mode, its Gm after a common-mode step, and the largest tune step at ss_cold (1.806%).
- HD3 with the inputs at vcm1, as at the six G21 units, is missed at ss_cold (-41.64 dBc) and at ss,
  1.32 V, 0 C (-31.18 dBc). At ss_cold the unit's shifts carry 24 nA, which slows its drain loop, and its
  triode-drain common-mode amplifier 18 nA, which leaves a pulse's common-mode step on the triode drains
  (the cause of the long 8 and 16 fC pulses there).
- At ss, 1.32 V, 0 C the unit's triode-drain common-mode loop oscillates with its inputs at vcm1, as the
  shaper's six G21 units have them (91.3% of a kick's first swing left 19 to 29 us later, -15.94 deg;
  unit_cm_loop, extracted, `signoff sim` on 2f69803), and the channel's outputs oscillate with it; the
  channel bench reaches no operating point at that corner, so its own run does not show that ring and
  the peaking time there is not measured.
- At the crossings: HD3 with the inputs at vcm2 is met at all twelve crossings of 1.08 and 1.32 V with 0
  and 85 C for tt, ss and ff (-43.57 dBc at worst, signoff/hd3_crossings.toml); the tune window misses
  the Gm target at x_ff_wcs (7.1% below code 0) and leaves 1.4% at x_ss_bcs against 5%; the CSA's
  headroom is 0.1918 to 0.1925 V against 0.2 V hot at 1.08 V with fast NMOS.
- The peak detector's load tolerance moves the peaking time by about +-0.6%, which calibration does not
  see.
- A loop bench of the unit's drain regulation at every corner is not written (unit_cm_loop covers its
  triode-drain common-mode loop).
