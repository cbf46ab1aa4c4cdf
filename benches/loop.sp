majlo loop: ota loop gain in phase 1, phase 2 and the unity-gain interval, Tian probe at the ota output

.include network.inc

vdd vdd 0 {vdd}
ibias_a vdd ibias_a 10u
ibias_b vdd ibias_b 10u
xvcm vdd 0 vcm_q vcm_s vcm_gen

* two copies: a with voltage injection, b with current injection
xa vdd 0 ibias_a vcm_q vcm_s oa_a out_a p1 p1b p2 p2b pj pjb pdx pdxb pug pugb loopnet
va oa_a out_a dc 0 ac 1
xb vdd 0 ibias_b vcm_q vcm_s oa_b out_b p1 p1b p2 p2b pj pjb pdx pdxb pug pugb loopnet
vb oa_b out_b dc 0 ac 0
ib 0 oa_b dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach phase 1 2 3
  foreach level low mid high
    if $phase = 3
      if $level ne mid
        continue
      end
    end
    alterparam ph=$phase
    if $level eq low
      alterparam idc=-0.48n
    end
    if $level eq mid
      alterparam idc=0
    end
    if $level eq high
      alterparam idc=0.48n
    end
    reset
    ac dec 40 1k 2g
    wrdata loop_{$phase}_{$level}.dat v(oa_a) i(va) v(oa_b) i(vb)
  end
end
.endc
.end
