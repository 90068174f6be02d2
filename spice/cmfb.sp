* Common-mode feedback for a node pair, gate-input sense
.subckt cmfb vdd vss sensp sensn vcm ctl ib

* Bias from the 1 uA at ib
xmb ib ib vss vss sg13_lv_nmos w=2u l=4u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u              ; 1 uA diode
xmbp pb ib vss vss sg13_lv_nmos w=2u l=4u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u             ; 1 uA into pb
xmpb pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=13.1u pd=8.76u             ; PMOS reference

* Sense pairs, 1 uA tails: the pair's CM rises -> less sense-side current -> ctl rises -> sources deliver less
xta ta pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=13.1u pd=8.76u
xtb tb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=13.1u pd=8.76u
xa1 dd sensp sa1 vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u          ; 32 um^2: offset sigma ~0.7 mV
xa2 dv vcm sa2 vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xb1 dd sensn sb1 vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xb2 dv vcm sb2 vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xra1 ta sa1 vss rppd w=0.5u l=58.1u                                                          ; 30k: node 2's loop gain with ten units
xra2 ta sa2 vss rppd w=0.5u l=58.1u
xrb1 tb sb1 vss rppd w=0.5u l=58.1u
xrb2 tb sb2 vss rppd w=0.5u l=58.1u

* Loads and the 1:2 mirror into ctl
xmdd dd dd vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             ; sense side, 1 uA at balance
xmdv dv dv vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             ; vcm side
xmm1 ctl dd vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmm2 ctl dd vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ctl diode: five copies of the unit's output source, so each unit source carries a fifth of ctl's 2 uA (0.4 uA)
xc1 ctl ctl sc1 vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2 ctl ctl sc2 vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc3 ctl ctl sc3 vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc4 ctl ctl sc4 vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc5 ctl ctl sc5 vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrc1 vdd sc1 vss rppd w=0.5u l=1750u
xrc2 vdd sc2 vss rppd w=0.5u l=1750u
xrc3 vdd sc3 vss rppd w=0.5u l=1750u
xrc4 vdd sc4 vss rppd w=0.5u l=1750u
xrc5 vdd sc5 vss rppd w=0.5u l=1750u

.ends cmfb
