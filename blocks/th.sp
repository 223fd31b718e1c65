.subckt th in hold phi phs vdd vss

* PHI DRIVERS
* phi_b is 8x the 4/8 inverter of tables/delay_slow_cold.csv into 8x its load (60 fF), about 12 ps 20-80 at the TG gate.
* A sharp TG edge matters because most of the hold node is sampled by the TG, not the MIM. Halving the edge cut k from 66 to 48 ps/V at slow_hot, at the cost of about 45 fF on each pin.
* phi_c turns the PMOS off after the NMOS, so the PMOS gate step lands on the isolated hold node and offsets the NMOS feedthrough.
xphi_an phi_b phi vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xphi_ap phi_b phi vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xphi_bn phi_n phi_b vss vss sg13_lv_nmos w=32u l=0.13u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
xphi_bp phi_n phi_b vdd vdd sg13_lv_pmos w=64u l=0.13u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
xphi_cn phi_p phi_n vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xphi_cp phi_p phi_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* PHS DRIVERS
* The first stage matches phi's, so both pins load the clock generator alike. The second stage
* drives only the small bottom-plate switch.
xphs_an phs_b phs vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xphs_ap phs_b phs vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xphs_bn phs_n phs_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xphs_bp phs_n phs_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* TRANSMISSION GATE
* The NMOS carries the whole 0.1 to 0.4 V range: 67 ohm at 0.4 V at slow_cold. Fingers of 14 um are used because narrower ones have a higher Vth (40u with ng=8 gave 124 ohm).
* The PMOS conducts almost nothing below 0.4 V. Its width is set by feedthrough cancellation: 64u holds the pedestal within 36 mV at every corner (56u gave 47 mV at fast_hot).
* Each device is four separate fingers, so that their length errors average. The kit draws one
* length error for an instance however wide it is, and the transmission gate's charge mismatch
* between the two cells is the largest part of the comparator's offset.
xtg_n1 hold phi_n in vss sg13_lv_nmos w=14u l=0.13u ng=1 as=3.71p ad=2.66p ps=21.53u pd=14.38u
xtg_n2 hold phi_n in vss sg13_lv_nmos w=14u l=0.13u ng=1 as=3.71p ad=2.66p ps=21.53u pd=14.38u
xtg_n3 hold phi_n in vss sg13_lv_nmos w=14u l=0.13u ng=1 as=3.71p ad=2.66p ps=21.53u pd=14.38u
xtg_n4 hold phi_n in vss sg13_lv_nmos w=14u l=0.13u ng=1 as=3.71p ad=2.66p ps=21.53u pd=14.38u
xtg_p1 hold phi_p in vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=4.24p ad=3.04p ps=24.53u pd=16.38u
xtg_p2 hold phi_p in vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=4.24p ad=3.04p ps=24.53u pd=16.38u
xtg_p3 hold phi_p in vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=4.24p ad=3.04p ps=24.53u pd=16.38u
xtg_p4 hold phi_p in vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=4.24p ad=3.04p ps=24.53u pd=16.38u

* BOTTOM PLATE
* xbp is kept small. The charge it releases at phs falling lands partly in the MIM while the TG still
* holds the top plate, and its mismatch between the two cells is a pedestal difference. A 56u switch
* gave about 20 mV between the cells in a typ mismatch sample. 8u adds about 10 ps to the MIM's time
* constant.
* The MIM is 67.3 fF of area plus 1.1 fF of edge, 61.6 fF at cap_bcs.
xbp bottom phs_n vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmim hold bottom cap_cmim w=6.7u l=6.7u

* LOCAL WIRES
xw_hold hold vss cparasitic c=2f
xw_bottom bottom vss cparasitic c=1.5f
xw_phi_n phi_n vss cparasitic c=2f
xw_phi_p phi_p vss cparasitic c=2f
xw_phs_n phs_n vss cparasitic c=2f

.ends th
