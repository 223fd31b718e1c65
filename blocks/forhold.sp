* Forhold macro top level, with estimated wire loads between the blocks.
* frontend is everything analog; the macro adds the sequencer netlist built by make rtl (build/rtl/wake.sp).
.subckt frontend vin vthr ibias clk pd cmp vdd vss

* BIAS AND PHASES
xbias ibias pd vbp vdd vss bias
xclkgen clk pd phi phs eq lat vdd vss clkgen

* SIGNAL AND REPLICA TRACK-AND-HOLD
xsampler vin vthr vh_sig vh_thr phi phs pd vdd vss sampler

* COMPARATOR AND OUTPUT LATCH
xcmp vh_sig vh_thr outp outn vbp eq lat vdd vss comparator
xsr outp outn lat vbp cmp vdd vss sr_latch

* ESTIMATED WIRE LOADS
* Phase lines run from clkgen to the T/H drivers, about 150 um of Metal2 each; the hold nodes are short and drawn alike.
xw_phi phi vss cparasitic c=15f
xw_phs phs vss cparasitic c=15f
xw_eq eq vss cparasitic c=6f
xw_lat lat vss cparasitic c=8f
xw_vh_sig vh_sig vss cparasitic c=3f
xw_vh_thr vh_thr vss cparasitic c=3f
xw_outp outp vss cparasitic c=2f
xw_outn outn vss cparasitic c=2f
xw_vbp vbp vss cparasitic c=5f
xw_clk clk vss cparasitic c=10f
xw_vin vin vss cparasitic c=20f
xw_vthr vthr vss cparasitic c=20f

.ends frontend

.subckt forhold vin vthr ibias clk pd dout ready vdd vss
xfront vin vthr ibias clk pd cmp vdd vss frontend
xwake clk pd cmp dout ready vdd vss wake
xw_cmp cmp vss cparasitic c=5f
.ends forhold
