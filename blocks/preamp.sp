.subckt preamp inp inn outp outn vbp eq lat vdd vss

* LOCAL LATCH COMPLEMENT
xinvp latb lat vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn latb lat vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TAIL AND INPUT PAIR
* Ten copies of the bias unit (8u/0.5u in two fingers at 10 uA), 100 uA. At 1.25 uA/um
* the unit runs at gm/ID 14 (tables/gmid_pmos_slow_cold.csv), so VDSsat is about 0.12 V.
xtail cs vbp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=20 as=15.6p ad=15.2p ps=50.4u pd=47.6u
* 28u/0.3u sits at VSG 0.545 V for 50 uA at slow_cold (tables/gmid_pmos_slow_cold.csv),
* the most the tail headroom allows. The high VSG lifts cs at low input, so the pair
* stays saturated while the latch regenerates, and the narrow pair keeps the
* kickback into the hold nodes down. Wells at cs.
xpa outn inp cs cs sg13_lv_pmos w=28u l=0.3u ng=8 as=5.95p ad=4.76p ps=10.4u pd=2.72u
xpb outp inn cs cs sg13_lv_pmos w=28u l=0.3u ng=8 as=5.95p ad=4.76p ps=10.4u pd=2.72u

* DIODE LOADS WITH SWITCHED GATES
* The loads use the cross pair's length, so the cross-to-diode ratio is set by width
* and holds at 0.65 to 0.72 over the corners. An L=0.13u NMOS carries 4 % of the
* current of an L=0.5u one at the same VGS at slow_cold but 55 % at fast_hot, so mixed
* lengths would let the ratio move tenfold. Loads and cross pair are three times the width their
* currents need, so that the latch nodes stay low enough at lat to keep the pair saturated at 0.1 V
* input (2.70 ns became 2.37 ns at slow_cold in CI's decision run).
xda outp ga vss vss sg13_lv_nmos w=12u l=0.25u ng=6 as=4.08p ad=2.04p ps=16.08u pd=2.04u
xdb outn gb vss vss sg13_lv_nmos w=12u l=0.25u ng=6 as=4.08p ad=2.04p ps=16.08u pd=2.04u
* L=0.25u gate switches, because a minimum-length NMOS is nearly off at slow_cold when
* it passes 0.45 V with its gate at 1.08 V. That left the previous decision on the
* diode gates.
xsa ga latb outp vss sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb gb latb outn vss sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xra ga lat vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb gb lat vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BLEEDERS
* NMOS gm/ID matches the pair's at these levels, so diode and cross pair alone give a
* gain near 3. Each bleeder takes about 40 of the 50 uA and the gain reaches 5.8 to 12.
* Their gates are switched off with the diodes, so the cross pair gets the whole
* tail current while it regenerates.
xbu vbn vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=9.36u pd=4.68u       ; one bias unit, 10 uA
xbd vbn vbn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xka outp ka vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=9.36u pd=0.68u
xkb outn kb vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=9.36u pd=0.68u
xkas ka latb vbn vss sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkbs kb latb vbn vss sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkar ka lat vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkbr kb lat vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 150 fF holds vbn while the bleeder gates are reconnected after each decision.
xcbn vbn vss cap_cmim w=10u l=10u

* EQUALISER
xeq outp eq outn vss sg13_lv_nmos w=3u l=0.25u ng=2 as=1.02p ad=0.51p ps=4.36u pd=0.68u

.ends
