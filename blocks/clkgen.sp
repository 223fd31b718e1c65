.subckt clkgen clk pd phi phs eq lat vdd vss

* INPUT AND POWER-DOWN GATING
* a is high while clk is low and the macro is awake.
* A NOR of its own with a wide PMOS stack, because a's rise sets the sampling instant and a drives
* the phs stage's 20u of gate. The kit's NOR2_2 took 0.27 ns to raise a at slow_cold.
xgate_pa a_p pd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xgate_pb a clk a_p vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xgate_na a clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xgate_nb a pd vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xgate_inv a_n a vdd vss sg13g2_inv_2              ; drives the slower eq and lat paths

* PULSE END
xpulse_1 pulse_1 a vdd vss sg13g2_inv_2
xpulse_2 pulse_2 pulse_1 vdd vss sg13g2_inv_2
xpulse_3 a_dn pulse_2 vdd vss sg13g2_inv_4

* PHS: LOW FROM A RISING UNTIL A_DN FALLS
* One NAND stage drives thdrv directly, one stage fewer than a NAND and a buffer. a is low in
* power-down, so phs rests high there and the bottom plates stay grounded. Held low in power-down,
* the floating bottom plates cost the operating point at slow_cold.
xphs_na phs a phs_m vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xphs_nb phs_m a_dn vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xphs_pa phs a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xphs_pb phs a_dn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u    ; ends the pulse

* PHI: LOW FROM A RISING UNTIL LAT HAS FALLEN, AND IN POWER-DOWN
* pd_late holds phi low for a delay cell after pd falls, so that a, rising with pd falling while
* clk is low, takes over before pd lets go and phi cannot pulse.
xpd_late pd_late pd vdd vss sg13g2_dlygate4sd3_1
xphi_nor phi_1 pd pd_late a lat vdd vss sg13g2_nor4_2
xphi_inv phi_2 phi_1 vdd vss sg13g2_inv_1
xphi_drv phi phi_2 vdd vss sg13g2_inv_2              ; only thdrv's small phi chain
* thdrv opens the switches from phs_n and uses phi only to end the hold, so phi's fall needs only
* to land inside the bottom-plate pulse.

* EQ: OPENS ONCE THE BOTTOM PLATES HAVE SETTLED
* eq starts to fall 68 ps (slow_cold) and 43 ps (fast_hot) after the held difference has settled
* within 0.1 mV. Timed from the pulse end through a NAND, eq opened later, and the whole front end's
* operating point failed at slow_cold for some input levels, so eq and lat keep their own chains.
xeq_dly eq_d a_n vdd vss sg13g2_dlygate4sd2_1
xeq_buf1 eq_b1 eq_d vdd vss sg13g2_buf_1
xeq_buf2 eq_b2 eq_b1 vdd vss sg13g2_buf_1
xeq_drv eq eq_b2 vdd vss sg13g2_buf_2

* LAT: RISES ABOUT 0.37 NS AFTER EQ OPENS AT SLOW_COLD, FALLS WITH CLK RISING
xlat_dly1 lat_d1 a_n vdd vss sg13g2_dlygate4sd3_1  ; the decision budget's largest share
xlat_dly2 lat_d2 lat_d1 vdd vss sg13g2_dlygate4sd2_1
xlat_nor lat_1 a_n lat_d2 vdd vss sg13g2_nor2_2
xlat_drv lat lat_1 vdd vss sg13g2_buf_4

.ends clkgen
