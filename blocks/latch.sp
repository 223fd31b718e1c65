.subckt latch outp outn vss

* CROSS PAIR
* The diode loads' length and finger, three quarters of their width. At lat each device takes
* its side's whole pair current, 95 to 125 uA; 12u keeps its VGS low enough that the high
* node stays below the pair's common source at 0.1 V input.
xxa outp outn vss vss sg13_lv_nmos w=12u l=0.25u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xxb outn outp vss vss sg13_lv_nmos w=12u l=0.25u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

.ends
