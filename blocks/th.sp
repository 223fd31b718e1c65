.subckt th in hold phi_n phi_p phs_n vdd vss

* TRANSMISSION GATE
* The NMOS carries the whole 0.1 to 0.4 V range: 67 ohm at 0.4 V at slow_cold. Fingers of 14 um are used because narrower ones have a higher Vth (40u with ng=8 gave 124 ohm).
* The PMOS conducts almost nothing below 0.4 V. Its width is set by feedthrough cancellation: 64u holds the pedestal within 36 mV at every corner (56u gave 47 mV at fast_hot).
* Each device is four separate fingers, so that their length errors average. The kit draws one
* length error for an instance however wide it is.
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

.ends th
