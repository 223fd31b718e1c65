.subckt latch outp outn vss

* CROSS PAIR
* 3u/0.25u, the diode loads' length. About 5 uA each in track, the whole 50 uA in
* latch. Regeneration takes 120 ps a time constant at 0.4 V input (150 ps at
* slow_hot) but 230 ps at 0.1 V (450 ps at slow_hot), where the pair nears triode.
xxa outp outn vss vss sg13_lv_nmos w=3u l=0.25u ng=2 as=1.02p ad=0.51p ps=4.36u pd=0.68u
xxb outn outp vss vss sg13_lv_nmos w=3u l=0.25u ng=2 as=1.02p ad=0.51p ps=4.36u pd=0.68u

.ends
