cmp_offset: comparator input offset by slow differential ramps through repeated decisions
* inn sits at vcm2 (0.40 V); inp ramps through it, one step a decision. Both inputs are the replica's Cr
* (two of node 2's MIMs a side), fed through 10 k. Each decision copies the search's decide cycle at
* 2 MHz: sample high for one 500 ns cycle, the strobe rising on its falling clock edge 250 ns later and
* high for one cycle. The decision is read at the end of the strobe. A coarse ramp (24 decisions of
* 0.5 mV over +-6 mV) finds the flip; a fine ramp (0.04 mV a decision) then runs from at least 0.2 mV
* below the coarse flip's low decision to at least 1.1 mV past its high one, its ends on a 0.04 mV grid
* from -5 mV so that its decisions fall on the same levels whatever the coarse flip. The offset is the
* input difference at the fine ramp's strobe where outp first goes high, less half a step.
* Figures: offset_mv; delay_ns (strobe 50% to outp 50% at the flipping decision, overdrive within one
* step: the slow case); delay_1mv_ns (strobe to the StrongARM's decision, 25 steps = 1 mV past the
* flip). No figure is printed unless each ramp has exactly one flip from low to high.
* the coarse ramp; the control below sets the fine one's differential ends vdlo, vdhi and decisions nstb
.param tper=1u nstb=24 vdlo=-6m vdhi=6m vlevel=0.40
.param tramp={nstb*tper}
.options method=gear reltol=1e-4 klu

vdd vdd 0 {vdd}
* the bias block's 1 uA into ib, with a source's output resistance
iib vdd ib 1u
rib vdd ib 50meg

* inputs: ramp and fixed level, each into Cr through 10 k; vcm is the bias block's vcm2 tap (~20 k)
vsp sp 0 pwl(0 {vlevel+vdlo} {tramp} {vlevel+vdhi})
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
* values that outlive a ramp's plots are shell variables: the pass (1 coarse, 2 fine), its decisions
set pass = 1
set ramp = coarse
set nstb = 24
while $pass < 3
  let tstop = $nstb*tper
  set tstops = $&tstop
  * 1 ns output grid for the decisions below; steps up to 10 ns between the edges (four samples run on
  * one ramp of 250 fine decisions: offsets within 0.00004 mV of their 2 ns runs, the same delays)
  tran 1n $tstops 0 10n
  set tranplot = $curplot
  * decisions and inputs on a 1 ns grid (the strobe's edges are at known times)
  linearize v(outp) v(inp) v(inn) v(clk)
  let vth = 0.5*vecmax(v(clk))
  set vths = $&vth
  let nd = $nstb
  let dec = vector(nd)
  let vd = vector(nd)
  let k = 0
  while k < nd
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
  while k < nd
    if dec[k] ne dec[k-1]
      let nflip = nflip + 1
      if dec[k] > 0.5
        let kf = k
      end
    end
    let k = k + 1
  end
  if nflip = 1 & kf > 0 & dec[0] < 0.5
    if $pass = 1
      * the fine ramp: first decision (a quarter step past its start) 0.2 mV or more below the coarse
      * flip's low decision, last one 1.1 mV or more past its high one
      let mlo = floor((vd[kf-1] - 0.2m - 0.01m + 5m)/0.04m)
      let vlo = -5m + 0.04m*mlo
      let nf = ceil((vd[kf] + 1.1m - vlo)/0.04m + 0.75)
      let vhi = vlo + 0.04m*nf
      set nstb = $&nf
      set vlos = $&vlo
      set vhis = $&vhi
      alterparam nstb = $nstb
      alterparam vdlo = $vlos
      alterparam vdhi = $vhis
      reset
      set ramp = fine
      set pass = 2
    else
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
      if $kds < $nstb
        meas tran tc1 when v(clk)=$vths rise=1 from=$tr1 to=$tw1
        meas tran ta1 when v(xdut.oa)=$vths rise=1 from=$tr1 to=$tw1
        let dly1 = 1e9*(ta1 - tc1)
        echo "delay_1mv_ns = $&dly1"
      end
      set pass = 3
    end
  else
    let dec0 = dec[0]
    echo "ERROR: no single low-to-high flip of outp in the $ramp ramp (flips $&nflip, first decision $&dec0): no offset"
    set pass = 3
  end
end
.endc
.end
