power_up: whole macro, vdd ramped from 0 in 0.5 us with pd high and clk running, then pd released and 9 decisions read
.include blocks/forhold.sp
.include build/rtl/wake.sp

* SUPPLY RAMP AND REFERENCE
vsupply vdd 0 pwl(0 0 500n {vdd})
iref 0 ibias 10u
rref ibias 0 1meg
cref ibias 0 1p

* CLOCK AND POWER-DOWN THROUGH 50 OHM
* Both come from logic on the ramping supply, so their high level follows vdd. pd falls 3.7 ns
* after the rising edge at 500 ns, so the synchroniser takes the falling edge at 510 ns and ready
* rises on the edge at 750 ns. The decisions of the samples at 750 to 910 ns are read on the
* rising edges at 760 to 920 ns.
vclk_level clk_level 0 pulse(1 0 10n 50p 50p 9.95n 20n)
bclk clk_src 0 v = v(vdd) * v(clk_level)
rclk clk_src clk 50
vpd_level pd_level 0 pwl(0 1 503.7n 1 503.75n 0)
bpd pd_src 0 v = v(vdd) * v(pd_level)
rpd pd_src pd 50

* TONE: 4 X 50 MHZ + 50 MHZ / 32, 0.25 VPP, RISING THROUGH THE THRESHOLD AT 820.36 NS
* Decisions of both signs follow ready. The held difference moves by about 23 mV a sample near
* the crossing, so at most one of the nine samples lies inside the judge's 4 LSB band and at
* least eight are judged, wherever the corner puts the sampling instant.
vsig vin_src 0 sin(0.25 0.125 201.5625meg 0 0 232.6275)
rsig vin_src vin 50
vthr vthr_src 0 0.25
rthr vthr_src vthr 50

* MACRO AND READ-BACK LOAD
xdut vin vthr ibias clk pd dout ready vdd 0 forhold
cdout dout 0 10f
cready ready 0 10f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(clk) v(pd) v(vin) v(vthr) v(dout) v(ready) v(xdut.xfront.vh_sig) v(xdut.xfront.vh_thr) v(xdut.xfront.xsampler.phs_n) v(xdut.xfront.eq)
tran 10p 921n 0 50p
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2

* READY AND DOUT HELD LOW WHILE PD IS HIGH
* Checked against half the instantaneous supply, once vdd has reached half its final level.
* pd's release is looked for after the ramp has ended: while pd follows the ramp through its
* 50 ohm, the gates it drives start to switch near half the final supply at slow_cold, and the
* current they draw can dip pd across that level.
let pd_edge = -1
let ramp_half = -1
meas tran pd_edge when v(pd)=$&half fall=1 from=500n
meas tran ramp_half when v(vdd)=$&half rise=1
if pd_edge lt 500e-9 | ramp_half lt 0
  echo "error: pd release or supply ramp not found"
  quit 1
end
let ready_excess = -1
let dout_excess = -1
let ready_relative = v(ready) - v(vdd) / 2
let dout_relative = v(dout) - v(vdd) / 2
meas tran ready_excess max ready_relative from=$&ramp_half to=$&pd_edge
meas tran dout_excess max dout_relative from=$&ramp_half to=$&pd_edge
if ready_excess ge 0 | dout_excess ge 0
  echo "error: ready or dout asserted while pd is high during or after the ramp"
  quit 1
end
let ready_margin_v = -ready_excess
echo "ready_low_margin_v: $&ready_margin_v"

* READY AFTER PD FALLS
let ready_edge = -1
meas tran ready_edge when v(ready)=$&half rise=1 from=$&pd_edge
if ready_edge lt 0
  echo "error: ready never rises after pd falls"
  quit 1
end
let t_ready_ns = (ready_edge - pd_edge) * 1e9
echo "t_ready_ns = $&t_ready_ns"

* RECORD FOR THE DECISION CHECK, FROM THE END OF THE RAMP
* The check takes its logic threshold from the median supply, so the ramp is left out.
let first = floor(length(time) * mean(time lt 500e-9) + 0.5)
let last = length(time) - 1
let cut_time = time[first,last]
let cut_vdd = v(vdd)[first,last]
let cut_clk = v(clk)[first,last]
let cut_vin = v(vin)[first,last]
let cut_vthr = v(vthr)[first,last]
let cut_dout = v(dout)[first,last]
let cut_ready = v(ready)[first,last]
let cut_sig = v(xdut.xfront.vh_sig)[first,last]
let cut_thr = v(xdut.xfront.vh_thr)[first,last]
let cut_phs = v(xdut.xfront.xsampler.phs_n)[first,last]
let cut_eq = v(xdut.xfront.eq)[first,last]
set ramp_plot = "$curplot"
setplot new
let time = {$ramp_plot}.cut_time
let vdd = {$ramp_plot}.cut_vdd
let clk = {$ramp_plot}.cut_clk
let vin = {$ramp_plot}.cut_vin
let vthr = {$ramp_plot}.cut_vthr
let dout = {$ramp_plot}.cut_dout
let ready = {$ramp_plot}.cut_ready
let vh_sig = {$ramp_plot}.cut_sig
let vh_thr = {$ramp_plot}.cut_thr
let phs = {$ramp_plot}.cut_phs
let eq_phase = {$ramp_plot}.cut_eq
setscale time
set wr_singlescale
set wr_vecnames
wrdata record.txt vdd clk vin vthr dout ready vh_sig vh_thr phs eq_phase
.endc
.end
