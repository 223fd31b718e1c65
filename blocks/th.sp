.subckt th in hold phs_n off off_n off_late clear pd vdd vss

* SWITCH
* boost sits about 0.9 VDD above the input in track, so Ron moves only with the body effect
* (59 to 70 ohm over 0.1 to 0.4 V at slow_cold). Two instances, so that their length errors average.
xsw1 hold boost in vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsw2 hold boost in vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xtg_p hold off in vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; off rises before boost falls, so it opens first

* DUMMY
* Half the switch width in all, split over two phases. On off alone it left up to -55 mV at
* slow_cold, on off_late alone up to +84 mV at typ, because the input side takes most of the
* channel charge while boost falls.
xdummy_a hold off hold vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xdummy_b hold off_late hold vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* POWER-DOWN REST
* The switches are open in power-down, so the hold node would float on leakage. At slow_cold the
* operating point of the whole macro failed to converge with it floating.
xrest hold pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* HOLD CAPACITOR AND BOTTOM PLATE
* 123 fF nominal, 111 fF at cap_bcs. At 150 fF the 2.5 GHz loss reached 2.7 dB at slow_hot.
xmim hold bottom cap_cmim w=9u l=9u
* 8u. The bottom plate floats while the top switch opens. With 16u the held difference between
* signal and replica moved by 1.2 mV from 0.1 to 0.4 V on the worst mismatch seed at slow_cold, and
* offset_shift missed; scaling device groups of the extracted cell showed this switch's width as the
* one strong lever. The likely mechanism: a wider switch's drain junction holds the floating plate
* more firmly, so more of the top switch's level-dependent charge stays on the hold node.
* In track the switch is in series with the MIM; with 8u th_ac gives 4.15 GHz at slow_hot (CI of
* 5599be9).
* The common-mode pedestal rises with it (about 50 mV at slow_cold, 20 mV with 16u); the replica
* carries the same pedestal, so it cancels at the trip point.
xbp bottom phs_n vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* BOOST CAPACITOR
* Its bottom plate is on base, which the input drives, so that plate's parasitic does not divide
* the boost. 600 fF against about 100 fF on boost and top keeps the gate drive within 0.02 V over
* the input range.
xboost top base cap_cmim w=20u l=20u
xcharge top boost vdd top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; well on top, the highest node
xlink boost link top top sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* xinput is kept small. Its lag, base following the input by about 0.3 ns at slow_cold with 1u,
* offsets the held value's memory of the level at the start of track. With 1u a step of 0.3 V
* 30 ps before the sample still left 0.5 mV of memory and the decision at slow_cold missed. At
* 0.5u the decision at slow_cold is 2.40 ns with the sampler's schematic and 2.28 ns drawn, and k
* is 19 ps/V at slow_cold (16 with 0.7u, 26 with 0.4u, where offset_shift missed at slow_cold).
xinput base boost in vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear base clear vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* xpre lifts boost to VDD minus a threshold from vdd at the start of track, so the boost capacitor
* loses less charge to the gate. It is off once boost passes vdd.
xpre vdd off_n boost vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* GATE PULL-DOWN
* The cascode holds xpull's drain below VDD while boost is above it.
xcascode boost vdd mid vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xpull mid off vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* LINK GATE
* A NAND whose NMOS side ends on base: link follows base in track, so xlink sees VDD from gate
* to source, and goes to vdd as soon as phs_n falls, so xlink is off before boost is pulled down.
* The phs_n device sits at base, so that link_mid never floats below vss.
xlink_pa link phs_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xlink_pb link off_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlink_na link off_n link_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlink_nb link_mid phs_n base vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends th
