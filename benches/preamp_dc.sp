preamp_dc: comparator preamplifier swept up and down with eq open and lat low

.include blocks/comparator.sp
.include blocks/bias.sp

.param vcm=0.25

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ib 10u
rref ib 0 1meg
cref ib 0 1p
xbias ib 0 vbp vdd 0 bias

* INPUTS THROUGH 50 OHM
vsig sig 0 {vcm}
vthr thr 0 {vcm}
rsig sig inp 50
rthr thr inn 50

* CLOCKS HELD
veq eqc 0 0
vlat lat 0 0

xc inp inn outp outn vbp eqc lat vdd 0 comparator

* LOAD REPLICAS
* The comparator may be an extracted netlist whose devices cannot be probed by name, so
* copies of a diode load (16u/0.25u), a cross-pair device (12u/0.25u), the tail (240u/0.5u)
* and a pair device (80u/0.2u) are biased at the comparator's own node voltages. They read
* the diode-load current, the cross-to-diode gm ratio and the saturation voltages of
* nominal devices at that operating point.
ediode_p rdp 0 outp 0 1
xrep_dp rdp rdp 0 0 sg13_lv_nmos w=16u l=0.25u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
ediode_n rdn 0 outn 0 1
xrep_dn rdn rdn 0 0 sg13_lv_nmos w=16u l=0.25u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
egate_x rgx 0 outn 0 1
edrain_x rdx 0 outp 0 1
xrep_x rdx rgx 0 0 sg13_lv_nmos w=12u l=0.25u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
edrain_d rdd 0 outp 0 1
xrep_d rdd rdp 0 0 sg13_lv_nmos w=16u l=0.25u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
ecs rcs 0 xc.xpre.cs 0 1
xrep_tail rcs vbp vdd vdd sg13_lv_pmos w=240u l=0.5u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u
ecs_pair rcsp 0 xc.xpre.cs 0 1
egate_pair rgp 0 inn 0 1
edrain_pair rdpair 0 outp 0 1
xrep_pair rdpair rgp rcsp rcsp sg13_lv_pmos w=80u l=0.2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

.control
set num_threads=1
let bad = 0

* LEAST DIODE-LOAD CURRENT AND HEADROOM OVER THE HELD RANGE
* The tail's margin (vds less vdsat) is least at the top of the range and the pair's at the
* bottom, so each is read at every level and the least is kept; the level where the tail
* leaves saturation is printed beside them.
* Results leave each operating point through string variables, because each op opens a new plot.
set diode_min = 1
set tail_margin = 1
set pair_margin = 1
set tail_limit = 0.05
foreach cm 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45
  alter vsig dc = $cm
  alter vthr dc = $cm
  op
  let least = min(-i(ediode_p), -i(ediode_n))
  let tail = v(vdd) - v(xc.xpre.cs) - @n.xrep_tail.nsg13_lv_pmos[vdss]
  let pair = v(xc.xpre.cs) - v(outp) - @n.xrep_pair.nsg13_lv_pmos[vdss]
  let diode_min = min($diode_min, least)
  let pair_margin = min($pair_margin, pair)
  set diode_min = "$&diode_min"
  set pair_margin = "$&pair_margin"
  echo "common mode $cm V: diode $&least A, tail margin $&tail V, pair margin $&pair V"
  if $cm le 0.4
    let tail_margin = min($tail_margin, tail)
    set tail_margin = "$&tail_margin"
  end
  if tail gt 0
    set tail_limit = $cm
  end
end
alter vsig dc = 0.25
alter vthr dc = 0.25
op
let ratio = @n.xrep_x.nsg13_lv_nmos[gm] / @n.xrep_d.nsg13_lv_nmos[gm]
set ratio = "$&ratio"

* UP SWEEP
dc vsig 0.22 0.28 20u
let x_up = 1e9
let gain_up = 0
let vd = v(inp) - v(inn)
let vo = v(outp) - v(outn)
let slope = deriv(vo) / deriv(vd)
meas dc x_up find vd when vo=0 cross=1
meas dc gain_up find slope when vo=0 cross=1
set x_up = $&x_up
set gain_up = $&gain_up

* DOWN SWEEP
dc vsig 0.28 0.22 -20u
let x_down = -1e9
let vd = v(inp) - v(inn)
let vo = v(outp) - v(outn)
meas dc x_down find vd when vo=0 cross=1
let x_up = $x_up
let gain_up = $gain_up
let diode_min = $diode_min
let tail_margin_mv = $tail_margin * 1e3
let pair_margin_mv = $pair_margin * 1e3

* The sentinels stay if a crossing is missing, and the figures are then withheld.
if abs(x_up) gt 0.03
  let bad = 1
end
if abs(x_down) gt 0.03
  let bad = 1
end
if gain_up le 0
  let bad = 1
end
if diode_min le 0
  let bad = 1
end

if bad = 0
  let hyst = 1000 * abs(x_up - x_down)
  let diode_min_ua = diode_min * 1e6
  echo hysteresis_mv = $&hyst
  echo gain = $&gain_up
  echo gm_ratio = $ratio
  echo diode_min_ua = $&diode_min_ua
  echo "tail_margin_mv = $&tail_margin_mv"
  echo "pair_margin_mv = $&pair_margin_mv"
  echo "tail saturated up to $tail_limit V of common mode"
else
  echo preamp_dc: zero crossing, gain or diode current not found
end
.endc
.end
