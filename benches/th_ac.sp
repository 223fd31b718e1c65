Track-and-hold tracking bandwidth through 50 ohm, from a multi-tone transient
.include blocks/sampler.sp
.include blocks/comparator.sp
.include blocks/bias.sp

.param level=0.25 scale=1
.param a1=2m a2=2m a3=2m a4=2m a5=2m a6=2m a7=2m a8=2m a9=2m a10=2m a11=2m

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* PHASES: A HOLD, THEN TRACK FROM 0.2 NS
* The operating point is a hold, so the boost capacitors start charged, as they are in operation.
* An .ac run cannot be used, because its operating point leaves the boosted gates at leakage level.
vphi phi_source 0 pwl(0 0 0.2n 0 0.25n {vdd})
rphi phi_source phi 50
vphs phs_source 0 {vdd}
rphs phs_source phs 50

* SIGNAL: DC LEVEL AND ELEVEN TONES IN SERIES, THROUGH 50 OHM
* Every tone is a whole number of cycles in the 4 ns window. The phases are spread so that the
* peaks do not line up.
* The operating point is always taken at 0.25 V; both levels move to their target in the first
* 0.1 ns, while the sampler still holds. At slow_cold, with the comparator from its schematic,
* ngspice found no operating point at 0.4 V (Design failures, 'th_ac: operating point at 0.4 V').
vlevel s0 0 pwl(0 0.25 0.1n {level})
vtone1 s1 s0 sin(0 {a1*scale} 0.25g 0 0 0)
vtone2 s2 s1 sin(0 {a2*scale} 1g 0 0 40)
vtone3 s3 s2 sin(0 {a3*scale} 2g 0 0 160)
vtone4 s4 s3 sin(0 {a4*scale} 3g 0 0 0)
vtone5 s5 s4 sin(0 {a5*scale} 4g 0 0 280)
vtone6 s6 s5 sin(0 {a6*scale} 5g 0 0 200)
vtone7 s7 s6 sin(0 {a7*scale} 6g 0 0 160)
vtone8 s8 s7 sin(0 {a8*scale} 7g 0 0 200)
vtone9 s9 s8 sin(0 {a9*scale} 8g 0 0 280)
vtone10 s10 s9 sin(0 {a10*scale} 10g 0 0 40)
vtone11 sig_source s10 sin(0 {a11*scale} 12g 0 0 160)
rsig sig_source vin 50
vthr thr_source 0 pwl(0 0.25 0.1n {level})
rthr thr_source vthr 50
xsampler vin vthr vh_sig vh_thr phi phs vss vdd vss sampler

* COMPARATOR IN TRACK AS THE LOAD, WITH ITS BIAS
iref 0 ibias 10u
rref ibias 0 1meg
cref ibias 0 1p
xbias ibias vss vbp vdd vss bias
veq eq 0 {vdd}
vlat lat 0 0
xcmp vh_sig vh_thr outp outn vbp eq lat vdd vss comparator

* WIRE LOADS OF THE FRONT END
xw_vh_sig vh_sig vss cparasitic c=3f
xw_vh_thr vh_thr vss cparasitic c=3f
xw_vin vin vss cparasitic c=20f
xw_vthr vthr vss cparasitic c=20f
xw_vbp vbp vss cparasitic c=5f

* The extracted netlists' operating point at slow_cold fails to converge without rshunt, and with
* 1e12 ohm it still failed for a sampler whose boost capacitor floats in hold. 1e10 ohm from every
* node carries 100 pA at 1 V, which moves a 100 fF node by under 10 uV in the 6.5 ns run.
.option method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
save v(sig_source) v(vh_sig)
compose frequencies values 0.25e9 1e9 2e9 3e9 4e9 5e9 6e9 7e9 8e9 10e9 12e9
let tones = length(frequencies)
let worst = 1e3
let single_db = 0
let multi_db = 0

* Runs 0 to 2 hold all tones at one level each. Run 3 repeats 0.25 V with the 5 GHz tone alone.
let run = 0
while run lt 4
  let target = 0.1 + 0.15 * run
  if run eq 3
    let target = 0.25
    alterparam a1 = 0
    alterparam a2 = 0
    alterparam a3 = 0
    alterparam a4 = 0
    alterparam a5 = 0
    alterparam a7 = 0
    alterparam a8 = 0
    alterparam a9 = 0
    alterparam a10 = 0
    alterparam a11 = 0
  end
  alterparam level = $&target
  reset
  tran 2p 6.5n 2.5n 2p

  * COHERENT PROJECTION OVER 4 NS
  linearize v(sig_source) v(vh_sig)
  let samples = length(time) - 1
  let window = time[0, samples - 1]
  let source = v(sig_source)[0, samples - 1]
  let held = v(vh_sig)[0, samples - 1]
  let gain_db = vector(tones)
  let index = 0
  while index lt tones
    let omega = 2 * pi * frequencies[index]
    let source_c = mean(source * cos(omega * window))
    let source_s = mean(source * sin(omega * window))
    let held_c = mean(held * cos(omega * window))
    let held_s = mean(held * sin(omega * window))
    let source_mag = sqrt(source_c^2 + source_s^2)
    let held_mag = sqrt(held_c^2 + held_s^2)
    if source_mag gt 0
      let gain_db[index] = 20 * log10(held_mag / source_mag)
    end
    let index = index + 1
  end
  set gains = ( )
  let index = 0
  while index lt tones
    let value = gain_db[index]
    set gains = ( $gains "$&value" )
    let index = index + 1
  end
  set run = "$&run"
  set target = "$&target"
  destroy all

  * Results leave each run through string variables, so every let below lives in the const plot.
  let run = $run
  let gain_db = vector(tones)
  let index = 0
  foreach value $gains
    let gain_db[index] = $value
    let index = index + 1
  end

  * RESPONSE AT EACH TONE, FOR THE DATASHEET
  if run lt 3
    let millivolts = $target * 1000
    let index = 0
    while index lt tones
      let megahertz = frequencies[index] / 1e6
      let value = gain_db[index]
      echo "gain_db_{$&millivolts}mv_{$&megahertz}mhz = $&value"
      let index = index + 1
    end
  end

  if run lt 3
    * -3 DB POINT AGAINST THE 0.25 GHZ TONE, LINEAR IN FREQUENCY BETWEEN TONES
    let relative = gain_db - gain_db[0]
    let bw = -1
    let index = 1
    while index lt tones
      if bw lt 0
        if relative[index] le -3
          let upper = relative[index]
          let lower = relative[index - 1]
          let fraction = (-3 - lower) / (upper - lower)
          let bw = frequencies[index - 1] + fraction * (frequencies[index] - frequencies[index - 1])
        end
      end
      let index = index + 1
    end
    if bw le 0
      echo "error: no -3 dB point below 12 GHz at $target V"
      quit 1
    end
    let bw_ghz = bw / 1e9
    let millivolts = $target * 1000
    echo "bw_ghz_{$&millivolts}mv = $&bw_ghz"
    if bw_ghz lt worst
      let worst = bw_ghz
    end
    if run eq 1
      let multi_db = gain_db[5]
    end
  else
    let single_db = gain_db[5]
  end
  let run = run + 1
end

* SUPERPOSITION: THE 5 GHZ TONE ALONE AGAINST THE SAME TONE AMONG THE OTHERS
let superposition_db = abs(single_db - multi_db)
echo "superposition_db = $&superposition_db"
echo "bw_ghz = $&worst"
.endc

.end
