Design review
=============

This is the project's one review table. It holds each finding of "lugsail-shaper: design review of the
architecture": the first round (R1 to R11, before any circuit was drawn) and the second round on the unit
transconductor's second cut (R12 to R20), the second review's three cases (C1 to C3), the cases that the
drawn and extracted blocks raised (L1 to L9), the search's sequences worked through its self-checking
bench (S1 to S6), the cases that the channel model raised (M1 to M4), and a case of the channel's
operation (O1). Each row gives the failing
case, its severity, what the design does about it, and the run or test that covers it. Runs are named by
bench and corner (``signoff sim signoff/lugsail.toml BENCH --corner CORNER``; the channel's through
benches/channel.py). The figures in rows R1 to C3 are from the schematic runs of the second-cut channel,
before the transconductor and the cmfb were drawn, except where a row names a later one; rows L1 to L9
and M1 to M4 name their runs and say which figures are extracted or from the model. The README's results
table has the current figures, extracted wherever a bench lists a drawn block. "Open" means the row's figure is not met yet and stands in
signoff/pending.

Severity: *serious* breaks a binding row at some corner; *moderate* eats a budget or hides a failure from
a bench; *minor* makes a figure hard to read.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 31 32

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - run or test that covers it
   * - R1
     - The pole-zero copy Mz leaves saturation when out sits less than 0.2 V above node 1: at 85 C and
       40 fC it delivers 15 to 20% short (gain, tp and INL move with charge).
     - serious
     - Node 1 on its own level vcm1 (0.3785 V) and vref at 0.5825 V, so out less node 1 is 0.2 V at rest;
       the CSA holds its gain up to vref + 0.2 V at 1.08 V and 0 C. Rows of our own: csa_headroom,
       mz_ratio, csa_gain, csa_gain_top.
     - csa_loop at tt, ss_hot, ff_cold, ss_cold: out less node 1 0.2032, 0.2002, 0.2048, 0.2037 V; Mz
       against 32 Mf within 0.99, 1.37, 1.11, 0.88% over rest, step and tail. csa_gain ss_cold: 72.3 dB
       at vref + 0.2 V. At the hot crossings 0.192 V (doc/crossings.md, listed).
   * - R2
     - A single-ended charge steps node 1's common mode by ~90 mV and moves G21's Gm by 20 to 35%.
     - serious
     - The level shifts hold every unit's triode-drain CM at vdref, so the input CM reaches the triode
       only through the shifts' finite loop gain; node 1's class-AB sink removes the step (R12).
     - gm_unit at every corner: gm_cm_pct_per_100mv (limit 0.5) 1.57, 1.91, 5.63, 0.32 %/100 mV at tt, ss_hot, ff_cold, ss_cold (missed but at ss_cold); channel: tp at 2 and 40 fC
       1.017 and 1.058 us at tt, 1.070 and 1.126 at ss_hot, 1.035 and 1.122 at ff_cold, 1.014 and 1.163 at ss_cold: the peaking time grows with the charge by 4 to 15%, and follows gm_cm_step_pct (R12) more than this static figure. Open while gm_cm_pct_per_100mv is missed.
   * - R3
     - Replica and shaper units at different input CMs: cmfb offsets read into w0 by 2.5 to 4.2%.
     - serious
     - Replica inputs and Cr on vcm2 like node 2; the unit's Gm at vcm1 and vcm2 compared directly; the
       mismatch bench reads the replica's Gu/Cr against the shaper's w0 with every cmfb in.
     - gm_unit: gm_vcm1_vcm2_pct 0.26, 0.40, 0.45, 0.04% at tt, ss_hot, ff_cold, ss_cold (limit 0.5, met); gm_ratio tt, 30 samples: mean -2.54%, sigma 1.10% (its known answer, Cr x 1.05, moves the reading by -4.54 to -4.75% in every sample); on the extracted blocks with the bench's settled operating point (L5): mean -2.80%, sigma 0.84% (make check's run, -4.78% known reading in every sample). Open while the channel is slow at 2 fC
   * - R4
     - An untailed subthreshold pair summed the wrong way doubles a3; a tailed one saturates.
     - serious
     - Untailed pair, gates from the opposite input through the shifts, drains crossed, so its a3 opposes
       the triode's and its a1 adds; sub_en opens its source switch. The kit's drain-driven triode pair
       turned out to have almost no a3 to cancel (doc/failures.md, second cut of the unit).
     - gm_compensation tt: hd3_delta_db 4.77 dB against 10 (HD3 -54.89 dBc on, -50.12 off), gm_match_pct 0.02% (met). Open: three attempts and the analysis in doc/failures.md (the triode pair has almost no third-order term to cancel).. The planted fault replica_shift_bulk (tests/faults/) is caught by
       the hd3 row.
   * - R5
     - No CM control reached the units and the replica was unbiased.
     - serious
     - Every unit has cmc; each cmfb drives every unit on its node pair; the replica has ib, vcm2 and a
       cmfb on Cr and one on its input dummies.
     - startup at every corner (levels after a ramp, bias_error_pct 0.45, 0.84, 0.17, 0.76 at tt, ss_hot,
       ff_cold, ss_cold); cmfb_loop at every corner: the lowest loop 68.95, 78.49, 64.06, 86.94 deg at tt, ss_hot, ff_cold, ss_cold (limit 50; node 1, node 2, the replica and its dummies each printed), 65.5 deg or more at the crossings (doc/crossings.md)
   * - R6
     - The replica works at another operating point than the shaper, and Cr lacks node 2's loads.
     - serious
     - dVref 67.1 mV and Vth 201.8 mV (ratio 3.006, startup tt); Cr is node 2's MIMs with node 2's ten
       unit outputs and five unit inputs as dummies and the detector's nominal 100 fF; the comparator
       samples Cr only at the decision, so its input is off Cr while it integrates; no trim of Cr.
     - channel at tt, ss_hot, ff_cold, ss_cold: codes 31, 61, 11, 36; tp at 2 fC 1.017, 1.070, 1.035, 1.014 us (the replica leaves the channel 1.4 to 7% slow; at ss_hot node 2 sits 33 mV above vcm2 and the units damp it more, neither of which Cr sees). Open: peaking_time missed at every corner (doc/failures.md, the second-cut channel at the four corners)
   * - R7
     - Gating the search's clock at done blocks a re-run and an abort leaves a partial code.
     - moderate
     - Synchroniser, state and done on the free clock; a result register drives the DAC when no search
       runs.
     - ``make sar-test`` (tb/sar_tb.sv): re-run after done, abort at each bit, cal_en through reset;
       failures = 0; sar_bench (the model's replica, aborts at every bit, resets): 0 failures (S1 to S4).
   * - R8
     - Reset pole, I0 and the bench length were inconsistent (tau 43 us at 0 C, 10 to 25 min a corner).
     - moderate
     - Pole (I_leak + I0)/(n Ut Cf) >= 40 krad/s; I0 0.3 to 0.6 nA; charges 40 to 2 fC descending 25 us
       apart; the clock stops after done. Row of our own: reset_pole.
     - csa_loop: reset pole 85, 601, 101, 72 krad/s and I0 0.41, 0.44, 0.45, 0.34 nA at tt, ss_hot,
       ff_cold, ss_cold; channel bench time per corner in the README.
   * - R9
     - Shaper noise under-budgeted: ss_hot ENC 410 e against 400.
     - serious
     - N = 32, Gu 2.4 uS, C1 7.2 pF, C2 4.8 pF; the unit's noise factor measured and budgeted (R13, R15).
     - enc tt and ss_hot: 254.8 e at tt (met; CSA 128.6, parallel 129.2, shaper 170.8, other 50.0 e from the same .noise run) and 479.4 e at ss_hot (missed: parallel 394.0, shaper 186.5, CSA 173.0, other 99.5 e). Open at ss_hot: three attempts and the analysis in doc/failures.md (ENC); the parallel noise of the reset device Mf alone is near the limit.
   * - R10
     - Small triode devices for a small vtune load give 1.5 to 2.5% (3 sigma) of Gm-ratio mismatch.
     - moderate
     - Triode devices of 15 um^2 in the first cut; the second cut's are 5.4 um^2 (w 0.3 um, l 18 um), a
       third of the channel charge on the drain loop (HD3 met), at about 1.7 times one unit's Gm
       mismatch; the DAC buffer is sized for the vtune load.
     - gm_ratio tt sigma (R17); dac_loop ss_cold: phase margin and settling within the 500 ns clock
   * - R11
     - A chop in an odd integration leaves a fifth of the replica's offset.
     - moderate
     - 3 + 3 integrating cycles with a held cycle at the chop, 10 cycles a bit.
     - channel: cal_cycles 62 at tt, ss_hot, ff_cold, ss_cold (limit 64, met); ``make sar-test``
   * - R12
     - Node 1's CM step outlives the pulse at the second cut's lower branch currents (1.1 to 1.6 us).
     - serious
     - Class-AB CM sink on node 1 (NMOS pair, off at rest), turned on about nUt ln 5 above vcm1 by its own
       comparison with vcm1, several uA when on.
     - gm_unit: gm_cm_step_pct 16.1, 13.0, 23.5, 32.7% at tt, ss_hot, ff_cold, ss_cold against 0.5 (missed; open, doc/failures.md); channel tp at 2 and 40 fC and INL at every corner. With the sink's threshold lowered (scratch copies, not kept) tt's spread falls to 0.9%, ss_cold's stays at 14%.
   * - R13
     - The second cut's noise rules still allowed F of 5 to 7.
     - serious
     - Branch bias I/Gu 0.15 V; output sources degenerated by 900 kOhm rppd; inputs on the triode drains.
     - gm_unit: unit_noise_factor at 30 kHz, 160 kHz, 1 MHz 30 kHz 6.03, 160 kHz 4.78, 1 MHz 4.62 at tt; 5.85, 4.44, 4.24 at ss_hot (limit 5 each: 30 kHz missed, open); enc at tt and ss_hot (R9)
   * - R14
     - The cmfb's sense pairs lose their tail at vcm2 = 0.5 V, 1.08 V, 0 C.
     - moderate
     - vcm2 at 0.40 V; sense degeneration 30 kOhm.
     - cmfb_loop ss_cold; startup ss_cold; channel ss_cold operating point
   * - R15
     - A 1 MHz noise factor does not bound the ENC (1/f and node 1's band).
     - serious
     - F reported at three frequencies; gate area of the output and cmfb control devices for 1/f; the ENC
       breakdown from the same .noise run.
     - gm_unit (F at three frequencies); enc tt and ss_hot: enc_csa_e, enc_parallel_e, enc_shaper_e
   * - R16
     - Triode gates that follow the input CM leave the body term: G21 and the replica 5 to 15% apart.
     - serious
     - Triode gates on vtune, every triode-drain CM at the shared vdref.
     - gm_unit: gm_vcm1_vcm2_pct 0.26, 0.40, 0.45, 0.04% at tt, ss_hot, ff_cold, ss_cold (limit 0.5, met); channel tp at every corner
   * - R17
     - The replica's mismatch reading spread 8% sigma against the shaper's 0.5%, unexplained.
     - serious
     - The bench reads a known answer first; the cause is in doc/failures.md (calibration).
     - Known answer: Cr x 1.05 moves the reading by -4.54 to -4.75% in all 30 samples (gm_ratio tt, mismatch; -5 +- 0.3 required, else no ratio figure is printed; also ``make gm-ratio-known``). Spread: sigma 1.10% over 30 samples, against the first cut's 8% (the cause, one ac analysis driving both sides, in doc/failures.md, calibration); 0.84% on the extracted blocks (L5). Fixed.
   * - R18
     - The strobe met the end of integration (about 2 mV late, 1% of Gm), and Cr was trimmed at tt to
       hide it.
     - moderate
     - The comparator samples the held Cr in the decide cycle and the strobe comes on the falling clock
       edge half a cycle later, so no cycle is added; Cr untrimmed.
     - channel: cal_cycles and tp at every corner; cmp_offset tt; ``make sar-test``
   * - R19
     - The pre-calibration pulse landed in the start-up transient.
     - minor
     - The pre-calibration pulse comes after the start-up has settled.
     - channel: tpeak_precal_us 1.019, 1.540, 0.802, 1.202 us at tt, ss_hot, ff_cold, ss_cold; precal_baseline_drift_mv 0.0001 mV or less over the window before the pulse, so the start-up has settled (fixed)
   * - R20
     - INL mixed in the earlier pulses' tails (baseline moved about 1% of full scale).
     - moderate
     - Each amplitude is its peak less the baseline just before its pulse; the residual 25 us after 40 fC
       is its own figure, baseline_shift_mv.
     - lugsail/tests/test_channel_post.py (a known drifting baseline); channel: inl and baseline_shift_mv
       INL 0.07, 1.46, 0.10, 1.37% and baseline_shift_mv -0.60, -1.60, -0.68, -0.48 mV at tt, ss_hot, ff_cold, ss_cold. The measurement is fixed; INL at ss_hot and ss_cold is missed (the gain falls with the charge, R2 and R12), open
   * - C1
     - A 40 fC pulse lifts node 1's CM by 650 fC a side; the single G12 unit cannot remove it at a
       low-noise current, and raising its current costs ENC.
     - serious
     - As suggested: the class-AB sink of R12, off at rest, so it adds no noise at rest.
     - as R12
   * - C2
     - Swapping the replica's input and output together while it integrates adds the unit's input and
       output charge to the integral: calibration 2 to 4% off.
     - moderate
     - One held cycle at the chop, Cr disconnected and the units parked on followers of Cr's own voltage
       (10 cycles a bit, within 64).
     - ``make sar-test`` (hold at the chop); channel: cal_cycles
   * - C3
     - The peak detector's load is part of C2 but had no value or range; 300 fF instead of 50 fF moves tp
       by 3.4%, unseen by calibration.
     - moderate
     - Interface condition: 100 fF a side nominal, +-50 fF (README); the replica carries the nominal copy.
     - ``make channel-load`` (channel tt at 50 and 150 fF a side): at 50 fF a side 1.011 to 1.052 us, at 150 fF 1.024 to 1.064 us, code 31 at both: +-0.6% of tp, unseen by calibration. Both ends miss at 40 fC as the nominal does (listed, channel-load)
   * - L1
     - The triode and subthreshold pairs are single-finger devices, which no common-centroid row can hold.
       Split into two halves in series, 0.3/9 each, the unit's Gm fell 3.6% (2.545 against 2.640 uS), and
       tune_range_high has 7% to spare at ss_hot.
     - moderate
     - Halves of 0.3/8.65 (the Gm of one 0.3/18) and 1/1 for the 1/2 subthreshold devices, drawn ABBA
       between dummies.
     - unit_alone tt (signoff/transconductor.toml): 2.629 uS extracted and on the schematic, row unit_gm;
       gm_unit: tune_range_low and tune_range_high at every corner (extracted)
   * - L2
     - Magic gives each rppd stripe's body a net of its own that only capacitors join to the rest (226 in
       one unit and one cmfb). On the extracted blocks the front end found no DC operating point from any
       guess, the replica's gmin stepping ran past 20 minutes, and the whole channel's past 15 minutes, so
       the channel gave no figure at all.
     - serious
     - The front end's CSA-alone path first (82 s at tt), rshunt=1e12 in the replica's and the channel's
       decks (the replica in 28 s), and KLU in the channel's decks (its operating point in 2.5 minutes).
       The enc bench keeps the sparse solver, because KLU breaks .noise.
     - channel at tt, ss_hot, ff_cold and ss_cold (extracted): op_fe_from_csa_alone and the operating
       point's figures printed at every corner; enc tt and ss_hot
   * - L3
     - The drawn drain loops (gp, gn, up, un: their couplings to other signal nets and the shifts' finger
       metal) cost the unit 5.4 dB of HD3 at ss_cold: -39.56 dBc against -44.99 with no wiring, limit -43.
     - serious
     - The drain loop's nets kept off other signal tracks and their devices' finger metal cut short
       (-41.42), and the error amplifiers' tails doubled to 4 uA (+0.1 mW at tt). Three other attempts are
       in the design failure notes.
     - gm_hd3 (extracted): -50.77, -48.12, -48.08, -43.67 dBc at tt, ss_hot, ff_cold, ss_cold
   * - L4
     - The kit's LU.b rule passes an N+ shape when any part of it lies near a tie, so a long N+ strip
       half of which is 30 um from the nearest tie passes the kit's deck.
     - moderate
     - lugsail/rules.py measures every point of N+ outside a well against the ties (and the wide-metal
       spacing rules), on both blocks in ``make check``. The planted fault nmos_ties_left_out (the unit's
       NMOS rows drawn without their tie strips) reads 46.1 um there.
     - lugsail/tests/test_rules.py (each rule just met and just missed, both orders); ``make rule-check``:
       LU.b worst 4.68 um (unit) and 4.49 um (cmfb); fault nmos_ties_left_out
   * - L5
     - The gm_ratio bench held Cr's difference at DC with a 1e6 H inductor. On the extracted units Newton
       and gmin stepping fail, ngspice fell back on its operating point by transient, and the inductor's
       current never settled in it: the ratio read 0.4 to 0.8% off the DC operating point (sample 1 at tt:
       -3.30% and -3.68% against -2.91% by source stepping).
     - moderate
     - A 1 MOhm resistor holds the difference (real, so k and Cr, read from the imaginary part of 1/v(cr),
       are untouched), and each operating point comes from a 20 us transient, which reaches the source
       stepping's point within 0.002%.
     - gm_ratio tt, mismatch (extracted): its known answer -4.78% in every sample; ``make gm-ratio-known``
   * - L6
     - On the extracted blocks CI ran past its two hours: Magic writes every finger as a device (155 in a
       unit against the schematic's 46), and ngspice's default solver took minutes over their operating
       points.
     - moderate
     - KLU in every deck but the .noise ones, and the benches simulate Magic's netlist with each device's
       parallel fingers merged (``make extracted``, lugsail/fingers.py; the netlist is matched to the
       schematic by ``signoff`` before any bench). The merged unit's Gm agrees with Magic's over the 64
       codes within 3e-6 and its HD3 within 0.3 dB; the channel's 40 fC pulse at ss_cold, where the unit's
       CM recovery sets the peaking time, reads 1.368 us against 1.255 (doc/failures.md).
     - lugsail/tests/test_fingers.py (two fingers drawn either way round, in both orders; devices that are
       not parallel; a garbled or missing netlist fails); ``make check``'s run: 46 and 49 minutes on a clean clone
   * - L7
     - At 85 C with typical or fast NMOS the error amplifier's mirror left saturation at the triode drain's
       low end: HD3 -32.4 dBc at ff, 1.08 V.
     - serious
     - Feeds 0.5/1 um, mirrors 8/4 um, 6 uA tails.
     - hd3_crossings, twelve crossings
   * - L8
     - At ss_cold the shifts carry 24 nA, the common-mode amplifier 18 nA: HD3 -41.6 dBc at vcm1, 8 and
       16 fC pulses long; its loop lacks margin at ss, 1.32 V, 0 C.
     - serious
     - Open; doc/failures.md
     - hd3_vcm1; peaking_8fc_ss_cold, peaking_16fc_ss_cold
   * - L9
     - At ss, 1.32 V, 0 C the triode-drain common-mode loop oscillates, inputs at vcm1 (-15.9 deg).
     - serious
     - Open: the shifts' wells on their gates held it, but cost model agreement at ss_hot.
     - unit_cm_loop; peaking_ss_high_cold (not measured)
   * - S1
     - A second calibration after done (cal_en low, then high again) must start from the top bit and not
       from the last result, and done must fall with cal_en.
     - moderate
     - The search runs from IDLE on every synchronised rising cal_en; done follows cal_en down.
     - sar_bench (548 Gm/C cases from the channel model's replica, each also re-run after done): 0
       failures
   * - S2
     - An abort (cal_en low) inside any bit must leave the DAC on the last complete result, never on a
       trial code, and done low.
     - serious
     - A result register drives the DAC whenever no search runs; the trial register is loaded only while
       one does.
     - sar_bench: aborts at four points of every bit, code and done checked after each; 0 failures
   * - S3
     - cal_en held high through a reset: the search must come out of reset at code 32 with rst on and
       done low, then start one search (the synchroniser sees a rising edge).
     - moderate
     - The synchroniser and state reset asynchronously; a search starts on the first synchronised rise.
     - sar_bench and sar_reset (no output unknown after reset, with the inputs unknown before it and the
       clock stopped): 0 failures, 0 unknown outputs
   * - S4
     - rst_n low in the middle of a search, with cal_en kept high or lowered.
     - moderate
     - As S3: code 32 while rst_n is low; a new search after release if cal_en is high, none if it is low.
     - sar_bench: a reset in the middle of each bit, both ways; 0 failures
   * - S5
     - The plan counts 9 x 6 + start and done <= 58 cycles a search; the logic spends 10 cycles a bit
       (2 clear, 3 integrate, 1 hold, 3 integrate, 1 decide), 62 to 63 from cal_en rising to done against
       the limit of 64.
     - minor
     - None needed: the limit is met with a cycle to spare; the plan's count is wrong, not the logic.
     - channel at every corner: cal_cycles 62.003 (extracted); sar_bench checks done within 64 cycles
   * - S6
     - A synchroniser one flop short (cal taken from the first stage) passes the self-checking bench: it
       moves done by one cycle, which the bench allows.
     - minor
     - None in the logic (two stages as drawn); the bench's blind spot is listed in signoff/pending.
     - open: sar_bench does not see it (a hand-made copy of the logic gave 0 failures)
   * - M1
     - The model took each unit as a pure transconductance at vcm1 and vcm2; the transistor shaper peaked
       up to 2.9% earlier at code 63 (tt) and 4.5% later at code 16 (ss_hot).
     - moderate
     - Two causes, both now in the model: each unit couples its inputs to its outputs through ~33 fF
       (the imaginary part of its Gm), and the shaper's nodes do not sit at vcm1 and vcm2 (below, M2), so
       each group's Gm is read with its inputs, outputs and common-mode control where the shaper holds
       them. Design failure notes, Channel model.
     - model at tt, ss_hot, ff_cold: largest difference 0.39, 2.74 and 0.68% (model; the units and the
       shaper extracted)
   * - M2
     - The shaper's common-mode loops leave its nodes off their levels across the tune range: node 1 from
       +50 mV (code 0) to -47 mV (code 63) about vcm1 at tt, +64 mV at ss_hot code 0; at ss_cold node 2's
       cmfb runs out of range as the code rises (55 mV under vcm2 at the calibrated code 38; ctl2 at
       0.055 V and node 2 at 0.19 V at code 48 against 0.40 V), and the units there read as no
       transconductor (Im(Gm)/w of nanofarads). The unit benches hold its outputs at vcm2 with sources
       and saw none of it.
     - serious
     - Open: the common-mode control's range and gain are the unit's and the cmfb's to widen (both drawn);
       at ss_cold the calibrated code (38) already has node 2 55 mV low. model_agreement stands in
       signoff/pending with this cause. Node 1 above vcm1 also takes from the CSA's 0.2 V of headroom
       (R1) at low codes (ff_cold calibrates to 13, node 1 about 30 mV high there); what the channel loses
       by it is not measured.
     - model at every corner: the shaper's own operating point at codes 0, 16, 32, 48, 63
       (model_node1_code*_v, model_node2_code*_v); open
   * - M3
     - The shaper alone found no rest at its operating point: at ss_cold Newton's point sat 0.38 V off node
       2's rest and a 20 us transient's 4 mV off, so a pulse rode on the settling.
     - moderate
     - Each pulse is the run with the step less the same run without it, both from the same transient
       operating point; a difference of more than 0.1 mV before the step voids the run.
     - model at every corner (shaper_CODE_rest.txt beside each pulse)
   * - M4
     - The model leaves out node 1's common-mode step and the Gm that follows it (gm_cm_step_pct), the
       cause of the channel's peaking time growing with charge and of its INL at ss_hot and ss_cold.
     - moderate
     - Open: its full-range linearity (model_inl) and calibration record (model_calibration) are the
       small-signal biquad's with a3, and say so; the channel's transistor rows judge the rest.
     - model inl_pct at every corner (reported); channel rows peaking_time and inl (transistors)
   * - O1
     - After a supply ramp the CSA starts at its low rail, and its servo takes an uncharacterised time to
       its working point; earlier charges give no pulse, though done is high.
     - moderate
     - None yet; stated in the datasheet.
     - open, no bench
