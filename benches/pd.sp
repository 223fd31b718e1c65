pd: supply current in power-down with clk running and stopped
.include blocks/forhold.sp
.include build/rtl/wake.sp

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref 0 ibias 10u
rref ibias 0 1meg
cref ibias 0 1p

* CLOCK AND POWER-DOWN THROUGH 50 OHM
vclk clk_src 0 pulse({vdd} 0 10n 50p 50p 9.95n 20n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 1u {vdd})
rpd pd_src pd 50

* INPUTS THROUGH 50 OHM
vsig vin_src 0 sin(0.25 0.125 201.5625meg)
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
save i(vsupply) v(vdd)

* FROM AN OPERATING POINT WITH PD HIGH, CLK RUNNING
* Every internal node starts at its power-down level, leakage included.
tran 10p 200n 0 100p
meas tran from_rest avg i(vsupply) from=100n to=200n
set from_rest = "$&from_rest"
let vdd_level = v(vdd)[0]
set vdd_level = "$&vdd_level"
destroy all

* FROM AN ACTIVE RUN: PD RISES AFTER FIVE CLOCKS
alter @vpd[pwl] = [ 0 0 103.7e-9 0 103.75e-9 $vdd_level 1e-6 $vdd_level ]
tran 10p 300n 0 100p
meas tran from_active avg i(vsupply) from=200n to=300n
set from_active = "$&from_active"
destroy all

* CLK STOPPED HIGH
alter @vclk[pulse] = [ $vdd_level $vdd_level 0 50e-12 50e-12 9.95e-9 20e-9 ]
alter @vpd[pwl] = [ 0 $vdd_level 1e-6 $vdd_level ]
tran 10p 100n 0 100p
meas tran stopped avg i(vsupply) from=50n to=100n
set stopped = "$&stopped"
destroy all

let i_rest_ua = -$from_rest * 1e6
let i_active_ua = -$from_active * 1e6
let i_pd_stopped_ua = -$stopped * 1e6
let i_pd_ua = i_rest_ua
if i_active_ua gt i_pd_ua
  let i_pd_ua = i_active_ua
end
echo "i_pd_from_rest_ua = $&i_rest_ua"
echo "i_pd_from_active_ua = $&i_active_ua"
echo "i_pd_ua = $&i_pd_ua"
echo "i_pd_stopped_ua = $&i_pd_stopped_ua"
.endc
.end
