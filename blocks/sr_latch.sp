.subckt sr_latch outp outn lat vbp q vdd vss

* LOCAL NMOS BIAS
* A tail unit on vbp feeds an NMOS diode here, so the ramp's drain swing kicks a local gate
* line and never the preamp tail's.
xrrep vbn vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u   ; tail unit, 10 uA
xrdio vbn vbn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; narrow, so the ramp device is narrow
xrbyp vbn vss cap_cmim w=6u l=6u                                                           ; 54 fF against the ramp's kick

* FIRING RAMP
* ramp is held at vdd while lat is low and discharged by the mirrored tail current from lat
* rising, so the firing delay scales with the current that also sets the latch's speed.
* The ramp device is kept at 3u because its overlap and junction, not the MIM, set the ramp's
* capacitance once it is wide. At 16u the doubled current moved fire by 50 ps only.
xrpre ramp lat vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdis ramp vbn rs vss sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u                ; 30 uA
xrsw rs lat vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrcap ramp vss cap_cmim w=2u l=2u                                                          ; 6 fF, sets the delay at slow_hot

* FIRE AND ITS COMPLEMENT
* The first inverter is NMOS-heavy, so it trips near the NMOS threshold. The ramp's swing to
* that point grows with vdd and temperature, as the latch's time constant does.
xf1p fire ramp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf1n fire ramp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf2p firen fire vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; tail and four precharge gates
xf2n firen fire vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CLOCKED INPUT STAGE
* PMOS inputs, because the latch nodes sit at 0.2 to 0.7 V. The lower gate wins, so sb rises
* when outn is below outp, which is v(vin) > v(vthr). Every PMOS in the input path has its
* body on its own source.
xtl ts firen vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xia da outp ts ts sg13_lv_pmos w=8u l=0.25u as=2.72p ad=2.72p ps=16.7u pd=16.7u             ; 2 um2 and 1.6 mV of threshold spread. At L=0.5u it resolved 80 ps later
xib db outn ts ts sg13_lv_pmos w=8u l=0.25u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xca sa sb da da sg13_lv_pmos w=4u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; the cross pairs' spread reaches the inputs at about 1.3 times
xcb sb sa db db sg13_lv_pmos w=4u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xna sa sb vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u               ; 2 um2, the largest share at fast_hot
xnb sb sa vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PRECHARGE TO VSS
xrsa sa firen vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xrsb sb firen vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xrda da firen vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xrdb db firen vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* BUFFERS
* Inverters keep the NAND latch's state-dependent load off sa and sb.
xbap rb sa vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xban rb sa vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbbp sbb sb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbbn sbb sb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NAND LATCH
* sbb low sets q, rb low resets it. Both are high during precharge, so q holds.
xq1p q qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq2p q sbb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq1n q qb qm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq2n qm sbb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1p qb q vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2p qb rb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1n qb q bm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2n bm rb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends
