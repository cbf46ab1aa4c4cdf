clkgen phase timing, edges and supply current
.csparam low={0.1*vdd}
.csparam half={0.5*vdd}
.csparam high={0.9*vdd}

vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk clk_source clk 1k

xdut vdd 0 clk p1 p1b p1e p1eb p2 p2b pdx pdxb pj pjb pug pugb pcmp pcmpb clkgen

* switch gate loads
cp1 p1 0 100f
cp1b p1b 0 100f
cp1e p1e 0 100f
cp1eb p1eb 0 100f
cp2 p2 0 100f
cp2b p2b 0 100f
cpdx pdx 0 100f
cpdxb pdxb 0 100f
cpj pj 0 100f
cpjb pjb 0 100f
cpug pug 0 100f
cpugb pugb 0 100f
cpcmp pcmp 0 20f
cpcmpb pcmpb 0 20f

.control
set num_threads=1
save clk p1 p1b p1e p1eb p2 p2b pdx pdxb pj pjb pug pugb pcmp pcmpb vvdd#branch
tran 0.1n 13.05u

* the ramps take a few periods to settle, so the last full period (clk rise at 11 us) is measured
meas tran clk_rise when v(clk)=$&half rise=1 from=11u
meas tran pcmp_fall when v(pcmp)=$&half fall=1 from=11u
meas tran pug_rise when v(pug)=$&half rise=1 from=11u
meas tran pdx_fall when v(pdx)=$&half fall=1 from=11u
meas tran pj_fall when v(pj)=$&half fall=1 from=11u
meas tran pug_fall when v(pug)=$&half fall=1 from=11u
meas tran p2_fall when v(p2)=$&half fall=1 from=11u
meas tran p1_rise when v(p1)=$&half rise=1 from=11u
meas tran p1e_rise when v(p1e)=$&half rise=1 from=11u

* out is held until s_ug starts to conduct, the earlier of pug leaving vss and pugb leaving vdd
meas tran pug_onset when v(pug)=$&low rise=1 from=11u
meas tran pugb_onset when v(pugb)=$&high fall=1 from=11u

* clk fall at 12 us
meas tran p1e_fall when v(p1e)=$&half fall=1 from=11u
meas tran p1_fall when v(p1)=$&half fall=1 from=11u
meas tran p2_rise when v(p2)=$&half rise=1 from=11u
meas tran pj_rise when v(pj)=$&half rise=1 from=11u
meas tran pdx_rise when v(pdx)=$&half rise=1 from=11u
meas tran pcmp_rise when v(pcmp)=$&half rise=1 from=11u

let gap_cmp_ug = 1e9*(pug_rise - pcmp_fall)
let ug_onset = pug_onset
if pugb_onset < ug_onset
  let ug_onset = pugb_onset
end
let hold_after_rise = 1e9*(ug_onset - clk_rise)
let phase1_window = 1e9*(p1e_fall - p1_rise)
let ug = 1e9*(pj_fall - pug_rise)
let lead_j = 1e9*(pug_fall - pj_fall)
let hold = 1e9*(pdx_fall - pug_fall)
let freeze = 1e9*(pdx_fall - clk_rise)
let lead_dx = 1e9*(p2_fall - pdx_fall)
let gap21 = 1e9*(p1_rise - p2_fall)
let gap21_p1e = 1e9*(p1e_rise - p2_fall)
let lead_p1e = 1e9*(p1_fall - p1e_fall)
let gap12 = 1e9*(p2_rise - p1_fall)
let gap12_pj = 1e9*(pj_rise - p1_fall)
let gap12_pdx = 1e9*(pdx_rise - p1_fall)
let gap12_pcmp = 1e9*(pcmp_rise - p1_fall)
let p1_high = 1e9*(p1_fall - p1_rise)

* worst 10 to 90% edge
* every loop measure starts from -1 and is counted as missing if it stays there
let missing = 0
let edge = 0
foreach output p1 p1b p1e p1eb p2 p2b pdx pdxb pj pjb pug pugb pcmp pcmpb
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time trig v($output) val=$&low rise=1 td=11u targ v($output) val=$&high rise=1 td=11u
  meas tran fall_time trig v($output) val=$&high fall=1 td=11u targ v($output) val=$&low fall=1 td=11u
  let missing = missing + (rise_time <= 0) + (fall_time <= 0)
  if rise_time > edge
    let edge = rise_time
  end
  if fall_time > edge
    let edge = fall_time
  end
end
let edge = 1e9*edge

* worst output to complement misalignment
let skew = 0
foreach phase p1 p1e p2 pdx pj pug pcmp
  let true_rise = -1
  let true_fall = -1
  let bar_rise = -1
  let bar_fall = -1
  meas tran true_rise when v($phase)=$&half rise=1 from=11u
  meas tran true_fall when v($phase)=$&half fall=1 from=11u
  meas tran bar_rise when v({$phase}b)=$&half rise=1 from=11u
  meas tran bar_fall when v({$phase}b)=$&half fall=1 from=11u
  let missing = missing + (true_rise < 0) + (true_fall < 0) + (bar_rise < 0) + (bar_fall < 0)
  let rise_skew = abs(true_rise - bar_fall)
  let fall_skew = abs(true_fall - bar_rise)
  if rise_skew > skew
    let skew = rise_skew
  end
  if fall_skew > skew
    let skew = fall_skew
  end
end
let skew = 1e9*skew

meas tran supply avg vvdd#branch from=11u to=13u
let idd = -1e6*supply

echo "gap_cmp_ug_ns = $&gap_cmp_ug"
echo "hold_after_rise_ns = $&hold_after_rise"
echo "phase1_window_ns = $&phase1_window"
echo "ug_ns = $&ug"
echo "lead_j_ns = $&lead_j"
echo "hold_ns = $&hold"
echo "freeze_ns = $&freeze"
echo "lead_dx_ns = $&lead_dx"
echo "gap21_ns = $&gap21"
echo "gap21_p1e_ns = $&gap21_p1e"
echo "lead_p1e_ns = $&lead_p1e"
echo "gap12_ns = $&gap12"
echo "gap12_pj_ns = $&gap12_pj"
echo "gap12_pdx_ns = $&gap12_pdx"
echo "gap12_pcmp_ns = $&gap12_pcmp"
echo "p1_ns = $&p1_high"
echo "idd_ua = $&idd"
if missing > 0
  echo "edge_ns = missing"
  echo "skew_ns = missing"
else
  echo "edge_ns = $&edge"
  echo "skew_ns = $&skew"
end
.endc
.end
