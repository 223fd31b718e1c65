.subckt preamp inp inn outp outn vbp eq lat vdd vss

* LOCAL LATCH COMPLEMENT
xinvp latb lat vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn latb lat vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TAIL AND INPUT PAIR
* Twenty copies of the bias unit (12u/0.5u at 10 uA), 200 uA at slow_cold. At 0.83 uA/um the
* tail's vdsat is about 0.12 V at slow_cold, so it stays saturated up to about 0.44 V of held
* common mode there.
xtail cs vbp vdd vdd sg13_lv_pmos w=240u l=0.5u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u
* 80u/0.2u carries 95 uA at VSG 0.52 V at slow_cold, the lowest VSG for the area: at L=0.3u
* the density is the same for twice the gate capacitance. Wells at cs.
xpa outn inp cs cs sg13_lv_pmos w=80u l=0.2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xpb outp inn cs cs sg13_lv_pmos w=80u l=0.2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* NEUTRALISERS
* Each input carries a dummy of half the pair device's width with drain and source on the
* opposite output. Off, its two overlap edges give 32 fF from gate to the output, the pair
* device's own gate-to-drain 31 fF, and both follow the overlap oxide over the corners.
* Minimum length, because the overlap does not depend on it and less gate area loads the
* hold node and couples less when the high latch node turns the dummy on.
xna outp inp outp cs sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xnb outn inn outn cs sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* TAIL-CURRENT TAPS
* A 3.95u finger on each input, drains joined, so together they carry 4.7 % of whatever
* the tail delivers, whatever the differential input. The bleeders mirror this current,
* so their share of the pair current stays fixed when the tail loses headroom at high
* input and the diode loads never starve.
xta taps inp cs cs sg13_lv_pmos w=3.95u l=0.2u ng=1 as=1.343p ad=1.343p ps=8.58u pd=8.58u
xtb taps inn cs cs sg13_lv_pmos w=3.95u l=0.2u ng=1 as=1.343p ad=1.343p ps=8.58u pd=8.58u
* While the latch regenerates, the losing side's pair device sits in triode and the taps take
* twice their share, so the taps and the mirror diode are disconnected at lat and vbn holds
* on the bleeder gates. Left connected, vbn rose by 0.1 V in a decision and took 10 ns to
* return.
xtsw taps latb vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DIODE LOADS WITH SWITCHED GATES
* Loads and cross pair share the length and the 2u finger, so the cross-to-diode ratio is
* the width ratio, 0.75, at every corner. Mismatch lifts the loop's ratio to 0.80 on the
* worst of ten seeds at slow_cold, so it cannot rise for gain. L=0.5u would gain 3 % and
* slow the latch by a fifth.
xda outp ga vss vss sg13_lv_nmos w=16u l=0.25u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xdb outn gb vss vss sg13_lv_nmos w=16u l=0.25u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* L=0.25u gate switches, because a minimum-length NMOS is nearly off at slow_cold when
* it passes 0.45 V with its gate at 1.08 V. That left the previous decision on the
* diode gates.
xsa ga latb outp vss sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb gb latb outn vss sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xra ga lat vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb gb lat vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BLEEDERS
* Each bleeder mirrors the taps 8:1 in 9u fingers, 78 % of its side's pair current at
* slow_cold, so each diode load keeps 10.3 to 17 uA over the corners and common modes
* 0.05 to 0.45 V. A larger share raises the gain but starves the loads at slow_cold and
* high input, so the gain of 8.1 at fast_hot and the 10 uA floor at slow_cold bound it
* together. At L=2u and 1.3 uA/um the bleeder stays saturated at fast_hot, where the
* outputs sit at 0.22 V.
* A drain switch opened by lat hands the whole pair current to the cross pair while it
* regenerates. The gates stay on vbn, because switching the 0.9 pF of bleeder gate shared
* its charge with vbn and left the previous decision on the bleeder currents.
xbdsw vbn latb mirror vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbd mirror vbn vss vss sg13_lv_nmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xka ka vbn vss vss sg13_lv_nmos w=72u l=2u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u
xkb kb vbn vss vss sg13_lv_nmos w=72u l=2u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u
xkas outp latb ka vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xkbs outn latb kb vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 150 fF filters vbn against the bleeder drains' steps at lat.
xcbn vbn vss cap_cmim w=10u l=10u

* EQUALISER
* Three fingers, so that each output has two strips and the same junction.
xeq outp eq outn vss sg13_lv_nmos w=3u l=0.25u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u

.ends
