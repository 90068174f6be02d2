* channel: whole channel, calibrated at start-up by the search through d_cosim, then six test charges
* logic = 1: the search runs through d_cosim (benches/channel.py sets 0 for its operating-point run)
.param logic=1
.include spice/shaper.sp
.include spice/replica.sp
.include spice/channel.sp
.include benches/detector.inc

xchannel vdd 0 in outp outn iref clk rst_n cal_en sub_en done code5 code4 code3 code2 code1 code0 channel

* Supply and reference current (10 uA with 10 MOhm and 0.5 pF of source impedance)
vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
iiref refsup iref dc 10u
rrefsrc iref 0 10meg
crefsrc iref 0 0.5p

* PIN diode and the peak detector's load, 100 fF +-50 fF a side (the replica copies the nominal)
.param cdet=100f
xdet in detector
cloadp outp 0 {cdet}
cloadn outn 0 {cdet}

* Test charges drawn from the diode's cathode as 10 ns pulses. 20 fC at code 32 once the start-up has
* settled (the first microseconds after the operating point move the baseline by ~10 mV), then 40 to 2 fC
* after done, 25 us apart (about two reset time constants at tt: the CSA's small-signal reset tau is ~11 us)
.param tq = 1n
.param tw = 9n
.param tpre = 20u
.param ttest = 65u
vinj in injected 0
iinj injected 0 pwl(0 0
+ {tpre} 0 {tpre+tq} 2u {tpre+tq+tw} 2u {tpre+2*tq+tw} 0
+ {ttest} 0 {ttest+tq} 4u {ttest+tq+tw} 4u {ttest+2*tq+tw} 0
+ {ttest+25u} 0 {ttest+25u+tq} 3.2u {ttest+25u+tq+tw} 3.2u {ttest+25u+2*tq+tw} 0
+ {ttest+50u} 0 {ttest+50u+tq} 2.4u {ttest+50u+tq+tw} 2.4u {ttest+50u+2*tq+tw} 0
+ {ttest+75u} 0 {ttest+75u+tq} 1.6u {ttest+75u+tq+tw} 1.6u {ttest+75u+2*tq+tw} 0
+ {ttest+100u} 0 {ttest+100u+tq} 0.8u {ttest+100u+tq+tw} 0.8u {ttest+100u+2*tq+tw} 0
+ {ttest+125u} 0 {ttest+125u+tq} 0.2u {ttest+125u+tq+tw} 0.2u {ttest+125u+2*tq+tw} 0)

* Controls through 1 kOhm: reset released 6 us after the first pulse, calibration enabled 2 us later
* (the search takes 31 us, done near 60 us)
vrst rst_src 0 pwl(0 0 {tpre+6u} 0 {tpre+6u+2n} {vdd})
rrst rst_src rst_n 1k
vcal cal_src 0 pwl(0 0 {tpre+8u} 0 {tpre+8u+2n} {vdd})
rcal cal_src cal_en 1k
vsub sub_src 0 {vdd}
rsub sub_src sub_en 1k

* 2 MHz clock with 2 ns edges, stopped by the bench once done is high
vclk clk_free 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
bclk clk_gated 0 v = v(done) < {0.5*vdd} ? v(clk_free) : 0
rclk clk_gated clk 1k

.options reltol=1e-4 rshunt=1e12 klu
* (method=gear is kept out: with it the XSPICE bridges and d_cosim never advance past time zero;
* KLU, because with the sparse solver the operating point of the extracted blocks ran past 15 minutes
* (2.5 with KLU); rshunt, for the extracted resistor bodies' nets, which only capacitors join to the rest)
* Operating-point guesses near the working state (the CSA's loop and the common-mode loops)
.nodeset v(in)=0.27 v(xchannel.csa_out)=0.58 v(xchannel.vg)=0.22 v(xchannel.pzp)=0.38 v(xchannel.pzn)=0.38
+ v(outp)=0.40 v(outn)=0.40 v(xchannel.rep_outp)=0.30 v(xchannel.rep_outn)=0.50
.save v(outp) v(outn) v(clk) v(cal_en) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(vdd) i(vdd) i(vinj) v(xchannel.rep_outp) v(xchannel.rep_outn) v(xchannel.strobe) v(xchannel.cmp_outp)

.control
tran 10n 198u 0 20n
let vdiff = v(outp) - v(outn)
let injection = i(vinj)
let power = -v(vdd) * i(vdd)
wrdata channel.txt vdiff injection v(clk) v(cal_en) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) power
let held = v(xchannel.rep_outp) - v(xchannel.rep_outn)
wrdata decisions.txt held v(xchannel.strobe) v(xchannel.cmp_outp)
.endc
.end
