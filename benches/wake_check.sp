wake-up sequencer, synthesised netlist at transistor level
.include build/rtl/wake.sp

* SUPPLIES
* The receivers get their own supply so that i(vdd) is the sequencer alone.
vdd vdd 0 {vdd}
vrx vrx 0 {vdd}

* CLOCK, 50 MHz, falling edges at 15 ns + k * 20 ns
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
rclk clk_src clk 50

* POWER-DOWN
* Falls first with clk low, rises with clk high and falls again with clk high.
vpd pd_src 0 pwl(0 {vdd} 103.7n {vdd} 103.75n 0 429.3n 0 429.35n {vdd}
+ 611.1n {vdd} 611.15n 0)
rpd pd_src pd 50

* COMPARATOR OUTPUT, changes 1.5 ns after clk falls, two clocks high in five
vcmp cmp_src 0 pulse(0 {vdd} 16.5n 50p 50p 39.95n 100n)
rcmp cmp_src cmp 50

xwake clk pd cmp dout ready vdd 0 wake

* RECEIVERS
xrx_dout dout_b dout vrx 0 sg13g2_inv_1
xrx_ready ready_b ready vrx 0 sg13g2_inv_1
cdout dout 0 10f
cready ready 0 10f

.control
set num_threads=1
save v(vdd) v(clk) v(pd) v(cmp) v(dout) v(ready) i(vdd)
tran 100p 880n

let half = 0.5 * v(vdd)[0]
* A failed meas keeps its old value, so each one is preset to this.
let unset = -1

* READY TIMING
let t_ready = vector(2)
let k = 0
while k lt 2
  let n = k + 1
  let tp = unset
  let tr = unset
  meas tran tp when v(pd)=$&half fall=$&n
  meas tran tr when v(ready)=$&half rise=$&n
  let t_ready[k] = tr - tp
  if tp eq unset or tr eq unset
    let t_ready[k] = 1e-3
  end
  let k = k + 1
end

let tp = unset
let tr = unset
meas tran tp when v(pd)=$&half rise=1
meas tran tr when v(ready)=$&half fall=1
let t_drop = tr - tp
if tp eq unset or tr eq unset
  let t_drop = 1e-3
end

* ready must rise exactly twice
let above = v(ready) gt half
let n = length(above)
let rising = above[1,n-1] gt above[0,n-2]
let ready_edges = mean(rising) * (n - 1)

* DOUT AT THE CONTROLLER EDGES
* Every rising clk edge is checked: dout must be low before ready and equal
* cmp after it.
let dout_errors = 0
let edge = 5.025e-9
while edge lt 879e-9
  let vd = unset
  let vc = unset
  let vr = unset
  meas tran vd find v(dout) at=$&edge
  meas tran vc find v(cmp) at=$&edge
  meas tran vr find v(ready) at=$&edge
  if vd eq unset or vc eq unset or vr eq unset
    let dout_errors = dout_errors + 1
  else
    let want = (vc gt half) and (vr gt half)
    if (vd gt half) ne want
      let dout_errors = dout_errors + 1
    end
  end
  let edge = edge + 20e-9
end

* POWER-DOWN CURRENT, clk running
let ipd = unset
meas tran ipd avg i(vdd) from=470n to=570n

* FIGURES
let t_ready_ns = 1e9 * vecmax(t_ready)
let t_ready_early_ns = 1e9 * vecmin(t_ready)
let t_drop_ns = 1e9 * t_drop
let i_pd_ua = -1e6 * ipd
echo "t_ready_ns = $&t_ready_ns"
echo "t_ready_early_ns = $&t_ready_early_ns"
echo "t_drop_ns = $&t_drop_ns"
echo "ready_edges = $&ready_edges"
echo "dout_errors = $&dout_errors"
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
