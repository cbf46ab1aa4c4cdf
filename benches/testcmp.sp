testcmp trip point by bisection, and supply current

.param astep=0.768 hisel=0 enable=1
xdut vdd 0 en a t_ref t_lo t_hi pcmp az_sel hi_sel dout testcmp
vdd vdd 0 {vdd}

* amplifier output, high during the auto-zero sample, then stepped down; it is valid
* only until s_ug closes 3 ns after each pcmp fall and sits at vdd/2 for 400 ns after that
va asrc 0 pwl(0 {vdd/2+0.384} 1.203u {vdd/2+0.384} 1.205u {vdd/2} 1.603u {vdd/2}
+ 1.65u {vdd/2+0.384-astep} 3.203u {vdd/2+0.384-astep} 3.205u {vdd/2})
ra asrc a 2k

* ladder taps, 6 mV units, through the ladder source resistance
vtref trefsrc 0 0.150
vtlo tlosrc 0 0.906
vthi thisrc 0 0.930
rtref trefsrc t_ref 100k
rtlo tlosrc t_lo 100k
rthi thisrc t_hi 100k

* control, 1 ns edges
ven ensrc 0 {enable*vdd}
vpdx pdxsrc 0 pwl(0 0 0.2u 0 0.201u {vdd} 1.2u {vdd} 1.201u 0 2.2u 0 2.201u {vdd} 3.2u {vdd} 3.201u 0)
vazsel azselsrc 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vhisel hiselsrc 0 {hisel*vdd}
ren ensrc en 1k
rpdx pdxsrc pcmp 1k
razsel azselsrc az_sel 1k
rhisel hiselsrc hi_sel 1k

* the default charge tolerance moves the trip point of the floating input nodes by about 0.5 mV
.option reltol=1e-4 vntol=1e-8 abstol=1e-14 chgtol=1e-17

.control
set num_threads=1

* supply current, auto-zero closed and powered down
tran 1n 1u
meas tran ion avg i(vdd) from=0.8u to=1u
let idd_on_ua = -ion*1e6
echo "idd_on_ua = $&idd_on_ua"
alterparam enable = 0
reset
tran 1n 1u
meas tran ioff avg i(vdd) from=0.8u to=1u
let idd_off_na = abs(ioff)*1e9
echo "idd_off_na = $&idd_off_na"
alterparam enable = 1

* trip point of the output step, ten halvings each side
set worst = 0
foreach case 0 1
  alterparam hisel = $case
  if $case = 0
    set threshold = 0.756
  else
    set threshold = 0.780
  end
  let low = $threshold - 0.03
  let high = $threshold + 0.03
  set lowval = $&low
  set highval = $&high
  repeat 10
    let mid = ($lowval + $highval)/2
    set midval = $&mid
    alterparam astep = $midval
    reset
    tran 1n 3.5u
    meas tran dfinal find v(dout) at=3.4u
    meas tran supply find v(vdd) at=3.4u
    if dfinal > supply/2
      set highval = $midval
    else
      set lowval = $midval
    end
  end
  let error = (($lowval + $highval)/2 - $threshold)*1e3
  echo "decision_error_$case = $&error"
  if abs(error) > abs($worst)
    set worst = $&error
  end
end
echo "decision_error_mv = $worst"
.endc
.end
