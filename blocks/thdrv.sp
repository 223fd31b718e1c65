* Phase drivers shared by the signal and the replica T/H, so that both cells' switches see the same
* edges. With a driver chain in each cell, the two chains' mismatch moved the edges apart and gave
* offsets of 4 to 9 mV rms at slow_cold; with one chain for both the spread is 1.5 mV rms there.
.subckt thdrv phi phs phi_n phi_p phs_n vdd vss

* PHI DRIVERS
* Every stage is twice the per-cell chain it replaces (the 4/8 inverter of tables/delay_slow_cold.csv
* scaled 8 times, about 12 ps 20-80 at one cell's gates), for twice the load. A sharp TG edge matters
* because most of the hold node is sampled when the TG turns off, not by the MIM.
* phi_p turns the PMOS off after the NMOS, so the PMOS gate step lands on the isolated hold node and
* offsets the NMOS feedthrough.
xphi_an phi_b phi vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xphi_ap phi_b phi vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=49.06u pd=32.76u
xphi_bn phi_n phi_b vss vss sg13_lv_nmos w=64u l=0.13u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
xphi_bp phi_n phi_b vdd vdd sg13_lv_pmos w=128u l=0.13u ng=8 as=33.92p ad=24.32p ps=196.24u pd=131.04u
xphi_cn phi_p phi_n vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xphi_cp phi_p phi_n vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=49.06u pd=32.76u

* PHS DRIVERS
* The first stage matches phi's, so both pins load the clock generator alike. The second stage
* drives only the two small bottom-plate switches.
xphs_an phs_b phs vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xphs_ap phs_b phs vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=49.06u pd=32.76u
xphs_bn phs_n phs_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xphs_bp phs_n phs_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* GATE LINES TO BOTH CELLS
xw_phi_n phi_n vss cparasitic c=6f
xw_phi_p phi_p vss cparasitic c=6f
xw_phs_n phs_n vss cparasitic c=6f

.ends thdrv
