ladder taps, source resistance and disabled current

xdut vref 0 en enb t_set t_pdlo t_pdhi t_ref t_lo t_hi ladder
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 100
ven ensrc 0 {vdd}
venb enbsrc 0 0
ren ensrc en 1k
renb enbsrc enb 1k
vdd vdd 0 {vdd}

* test currents, one tap at a time
iset 0 t_set 0
ipdlo 0 t_pdlo 0
ipdhi 0 t_pdhi 0
iref 0 t_ref 0
ilo 0 t_lo 0
ihi 0 t_hi 0

.control
set num_threads=1

op
let step_mv = (v(t_pdhi) - v(t_pdlo))*1e3
let lo_ratio = (v(t_lo) - v(t_ref))/(v(t_pdhi) - v(t_pdlo))
let hi_ratio = (v(t_hi) - v(t_ref))/(v(t_pdhi) - v(t_pdlo))
let set_mv = v(t_set)*1e3
echo "step_mv = $&step_mv"
echo "lo_ratio = $&lo_ratio"
echo "hi_ratio = $&hi_ratio"
echo "set_mv = $&set_mv"

set worstval = 0
foreach tap set pdlo pdhi ref lo hi
  let before = v(t_$tap)
  set before = $&before
  alter i$tap dc = 100n
  op
  let rsrc = (v(t_$tap) - $before)/100e-9/1e3
  if rsrc > $worstval
    set worstval = $&rsrc
  end
  alter i$tap dc = 0
  op
end
echo "rsrc_kohm = $worstval"

alter ven dc = 0
alter venb dc = {vdd}
tran 1u 20u
meas tran ioff find i(vrefsrc) at=19u
let ioff_na = abs(ioff)*1e9
echo "ioff_na = $&ioff_na"
.endc
.end
