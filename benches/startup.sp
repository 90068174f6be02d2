* startup: bias block and shaper from a supply ramp (0 to vdd in 10 us, iref on), branch currents and
* levels at 40 us
* Figures: bias_error_pct (worst |I/I_design - 1| of the six current outputs, %), each branch current (uA),
* vref_v, vcm1_v, vcm2_v, vdref_v, dvref_mv (vrefp - vrefn), vth_mv (vthp - vthn) and their ratio,
* bias_supply_ua (the bias block's vdd current) and bias_own_ua (less its outputs), shaper_supply_ua, and
* the shaper's node levels cm_node1_v, cm_node1n_v, cm_node2_v, cm_node2n_v after the ramp.

* ---- Supply and reference. vdd, the shaper's supply vdds and the reference's own supply refsup ramp
* together from 0; the 10 uA source is ideal (on from t = 0 whatever refsup is), behind 10 MOhm and 0.5 pF
* to ground. The shaper has its own source only so that the bias block's current can be read alone.
vdd vdd 0 pwl(0 0 10u {vdd})
vdds vdds 0 pwl(0 0 10u {vdd})
vrefsup refsup 0 pwl(0 0 10u {vdd})
iiref refsup iref dc 10u
rrefsrc iref 0 10meg
crefsrc iref 0 0.5p

xbias vdd 0 iref ib_csa ib_servo ib_shaper ib_replica ib_dac ib_cmp vref vcm1 vcm2 vrefp vrefn vthp vthn vdref bias

* ---- Consumers: kit NMOS diodes (w=2u l=2u, 1 uA units) behind 0 V sources that read the current
vmcsa ib_csa dcsa 0
xlcsa dcsa dcsa 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmsrv ib_servo dsrv 0
xlsrv dsrv dsrv 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmdac ib_dac ddac 0
xldac ddac ddac 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmcmp ib_cmp dcmp 0
xlcmp dcmp dcmp 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmrep ib_replica drep 0
xlrep1 drep drep 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlrep2 drep drep 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmshp ib_shaper dshp 0

* ---- Voltage outputs: gate loads and wire estimates (the replica's 2.4 pF is switched, not here)
cvref vref 0 50f
cvcm1 vcm1 0 100f
cvcm2 vcm2 0 100f
cvrefp vrefp 0 20f
cvrefn vrefn 0 20f
cvthp vthp 0 20f
cvthn vthn 0 20f
cvdref vdref 0 100f

* ---- The shaper itself takes ib_shaper (its 13 unit and cmfb diodes), with node 1's Cz to a quiet node
* standing for the CSA's output, vtune from a ladder as the DAC would give it near mid-code, and the peak
* detector's 100 fF a side; its common-mode levels are read at the end of the ramp.
.include spice/shaper.sp
xshaper vdds 0 n1p n1n n2p n2n vtune 0 vcm1 vcm2 dshp vdref shaper
xcz n1p czb cap_cmim w=65.3u l=65.3u
rczb czb 0 1k
rvt1 vdds vtune 100k
rvt2 vtune 0 200k
cvt vtune 0 1p
cl2p n2p 0 100f
cl2n n2n 0 100f

.options method=gear reltol=1e-4 klu
.tran 20n 40u

* ---- Figures at the end of the run (no figure is printed from a measure that failed)
.meas tran i_csa find i(vmcsa) at=40u
.meas tran i_servo find i(vmsrv) at=40u
.meas tran i_shaper find i(vmshp) at=40u
.meas tran i_replica find i(vmrep) at=40u
.meas tran i_dac find i(vmdac) at=40u
.meas tran i_cmp find i(vmcmp) at=40u
.meas tran i_vdd find i(vdd) at=40u
.meas tran i_vdds find i(vdds) at=40u
.meas tran v_ref find v(vref) at=40u
.meas tran v_cm1 find v(vcm1) at=40u
.meas tran v_cm2 find v(vcm2) at=40u
.meas tran v_refp find v(vrefp) at=40u
.meas tran v_refn find v(vrefn) at=40u
.meas tran v_thp find v(vthp) at=40u
.meas tran v_thn find v(vthn) at=40u
.meas tran v_dref find v(vdref) at=40u
.meas tran ib_csa_ua param='i_csa*1e6'
.meas tran ib_servo_ua param='i_servo*1e6'
.meas tran ib_shaper_ua param='i_shaper*1e6'
.meas tran ib_replica_ua param='i_replica*1e6'
.meas tran ib_dac_ua param='i_dac*1e6'
.meas tran ib_cmp_ua param='i_cmp*1e6'
.meas tran bias_error_pct param='100*max(max(max(abs(i_csa/10u-1), abs(i_servo/1u-1)), max(abs(i_shaper/13u-1), abs(i_replica/2u-1))), max(abs(i_dac/2u-1), abs(i_cmp/1u-1)))'
.meas tran bias_supply_ua param='-i_vdd*1e6'
.meas tran bias_own_ua param='-i_vdd*1e6 - 1e6*(i_csa+i_servo+i_shaper+i_replica+i_dac+i_cmp)'
.meas tran shaper_supply_ua param='-i_vdds*1e6'
.meas tran vref_v param='v_ref'
.meas tran vcm1_v param='v_cm1'
.meas tran vcm2_v param='v_cm2'
.meas tran vdref_v param='v_dref'
.meas tran dvref_mv param='1000*(v_refp-v_refn)'
.meas tran vth_mv param='1000*(v_thp-v_thn)'
.meas tran vth_over_dvref param='(v_thp-v_thn)/(v_refp-v_refn)'
.meas tran cm_node1_v find v(n1p) at=40u
.meas tran cm_node1n_v find v(n1n) at=40u
.meas tran cm_node2_v find v(n2p) at=40u
.meas tran cm_node2n_v find v(n2n) at=40u
.end
