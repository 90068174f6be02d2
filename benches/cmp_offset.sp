cmp_offset: comparator input offset by a slow differential ramp through repeated decisions
* inn sits at vcm2 (0.40 V); inp ramps from 0.40 V - 5 mV to 0.40 V + 5 mV over 250 decisions (0.04 mV
* each). Both inputs are the replica's Cr (two of node 2's MIMs a side), fed through 10 k. Each decision
* copies the search's decide cycle at 2 MHz: sample high for one 500 ns cycle, the strobe rising on its
* falling clock edge 250 ns later and high for one cycle. The decision is read at the end of the strobe;
* the offset is the input difference at the strobe where outp first goes high, less half a step.
* Figures: offset_mv; delay_ns (strobe 50% to outp 50% at the flipping decision, overdrive within one
* step: the slow case); delay_1mv_ns (strobe to the StrongARM's decision, ~1 mV past the flip). No
* figure is printed unless exactly one flip from low to high is found.
.param tper=1u nstb=250 vspan=10m vlevel=0.40
.param tramp={nstb*tper}
.options method=gear reltol=1e-4 klu

vdd vdd 0 {vdd}
* the bias block's 1 uA into ib, with a source's output resistance
iib vdd ib 1u
rib vdd ib 50meg

* inputs: ramp and fixed level, each into Cr through 10 k; vcm is the bias block's vcm2 tap (~20 k)
vsp sp 0 pwl(0 {vlevel-vspan/2} {tramp} {vlevel+vspan/2})
vsn sn 0 {vlevel}
rsp sp inp 10k
rsn sn inn 10k
xcrp1 inp 0 cap_cmim w=39.58u l=39.58u
xcrp2 inp 0 cap_cmim w=39.58u l=39.58u
xcrn1 inn 0 cap_cmim w=39.58u l=39.58u
xcrn2 inn 0 cap_cmim w=39.58u l=39.58u
vcms cms 0 {vlevel}
rcm cms vcm 20k
ccm vcm 0 1p

* sample and strobe through kit buffers (~100 ps edges), as from the logic in the channel
vsm sm0 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
xbsm sample sm0 vdd 0 sg13g2_buf_1
vck ck0 0 pulse(0 {vdd} {tper/4} 100p 100p {tper/2-100p} {tper})
xbck clk ck0 vdd 0 sg13g2_buf_1
* outputs into kit buffers, as in the channel
xbo1 bo1 outp vdd 0 sg13g2_buf_1
xbo2 bo2 outn vdd 0 sg13g2_buf_1

xdut vdd 0 inp inn vcm sample clk outp outn ib comparator

.save v(inp) v(inn) v(outp) v(clk) v(xdut.oa)

.control
set num_threads=1
let tper = 1u
let nstb = 250
* 1 ns output grid for the decisions below; steps up to 2 ns between the edges (every offset of the
* 30 samples within 0.01 mV of 1 ns steps, in about half the time)
tran 1n 250u 0 2n
set tranplot = $curplot
* decisions and inputs on a 1 ns grid (the strobe's edges are at known times)
linearize v(outp) v(inp) v(inn) v(clk)
let vth = 0.5*vecmax(v(clk))
set vths = $&vth
let dec = vector(nstb)
let vd = vector(nstb)
let k = 0
while k < nstb
  let ir = floor((tper/4 + k*tper + 0.2n)/1n + 0.5)
  let ie = floor((tper/4 + k*tper + tper/2 - 2n)/1n + 0.5)
  let dec[k] = v(outp)[ie] gt vth
  let vd[k] = v(inp)[ir] - v(inn)[ir]
  let k = k + 1
end
* exactly one flip, from low to high
let nflip = 0
let kf = -1
let k = 1
while k < nstb
  if dec[k] ne dec[k-1]
    let nflip = nflip + 1
    if dec[k] > 0.5
      let kf = k
    end
  end
  let k = k + 1
end
if nflip = 1 & kf > 0 & dec[0] < 0.5
  let off = 1e3*(vd[kf] + vd[kf-1])/2
  echo "offset_mv = $&off"
  let tr = tper/4 + kf*tper - 2n
  let tw = tr + tper/2
  set tr0 = $&tr
  set tw0 = $&tw
  let kd = kf + 25
  let tr = tper/4 + kd*tper - 2n
  let tw = tr + tper/2
  set tr1 = $&tr
  set tw1 = $&tw
  set kds = $&kd
  setplot $tranplot
  meas tran tc when v(clk)=$vths rise=1 from=$tr0 to=$tw0
  meas tran to when v(outp)=$vths rise=1 from=$tr0 to=$tw0
  let dly = 1e9*(to - tc)
  echo "delay_ns = $&dly"
  if $kds < nstb
    meas tran tc1 when v(clk)=$vths rise=1 from=$tr1 to=$tw1
    meas tran ta1 when v(xdut.oa)=$vths rise=1 from=$tr1 to=$tw1
    let dly1 = 1e9*(ta1 - tc1)
    echo "delay_1mv_ns = $&dly1"
  end
else
  echo "ERROR: no single low-to-high flip of outp in the ramp (flips $&nflip, first decision $&dec[0]): no offset"
end
.endc
.end
