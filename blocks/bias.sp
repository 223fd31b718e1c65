* Preamplifier tail bias from the 10 uA reference at the ibias pin.
* In power-down the pin is clamped to vss and vbp to vdd, so no branch conducts.
.subckt bias ibias pd vbp vdd vss

* REFERENCE MIRROR
xn_ref ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 10 uA at gm/ID 7.6, VGS 0.5 V (gmid_nmos_typ, l=1)
xn_mirror vbp ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_ref vbp vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u     ; tail unit, 0.83 uA/um at 10 uA for a low vdsat

* POWER-DOWN CLAMPS
xpd_inv pd_n pd vdd vss sg13g2_inv_1
xn_clamp ibias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; takes the reference current, 10 mV drop
xp_clamp vbp pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; holds the tail off

.ends bias
