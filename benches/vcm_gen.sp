vcm_gen accuracy, thevenin resistance, kick recovery and noise

xdut vdddut 0 vcm_q vcm_s vcm_gen
vdddut vdddut 0 {vdd} ac 1

* second copy loaded by small sinks for the thevenin resistance
xload vddload 0 vcm_q_load vcm_s_load vcm_gen
vddload vddload 0 {vdd}
iloads vcm_s_load 0 1u
iloadq vcm_q_load 0 100n

* 80 fC triangle into vcm_s at 2 us
ikick 0 vcm_s pwl(0 0 2u 0 2.0005u 160u 2.001u 0)

btemp tkelvin 0 v=temper+273.15

.control
set num_threads=1

tran 0.1n 3u
meas tran vq find v(vcm_q) at=1.9u
meas tran vs find v(vcm_s) at=1.9u
meas tran vqload find v(vcm_q_load) at=1.9u
meas tran vsload find v(vcm_s_load) at=1.9u
meas tran vsupply find v(vdddut) at=1.9u
meas tran isupply find i(vdddut) at=1.9u
meas tran vpeak max v(vcm_s) from=2u to=2.2u
meas tran tpeak max_at v(vcm_s) from=2u to=2.2u
meas tran tk find v(tkelvin) at=1.9u
let vdecay = vs + (vpeak - vs)/exp(1)
let overshoot = v(vcm_s) - vdecay
meas tran tdecay when overshoot=0 fall=1 from=2.001u

let vcmq_err_pct = (vq - vsupply/2)/(vsupply/2)*100
let vcms_err_pct = (vs - vsupply/2)/(vsupply/2)*100
let rth_s = (vs - vsload)/1e-6
let rth_q = (vq - vqload)/1e-7
let rth_s_kohm = rth_s/1e3
let rth_q_kohm = rth_q/1e3
let tau_s_ns = (tdecay - tpeak)*1e9
let c_s_pf = 80e-15/(vpeak - vs)*1e12
let idd_ua = -isupply*1e6
echo "vcmq_err_pct = $&vcmq_err_pct"
echo "vcms_err_pct = $&vcms_err_pct"
echo "rth_s_kohm = $&rth_s_kohm"
echo "rth_q_kohm = $&rth_q_kohm"
echo "tau_s_ns = $&tau_s_ns"
echo "c_s_pf = $&c_s_pf"
echo "idd_ua = $&idd_ua"

* resistor noise against 4kTR at 1 kHz
set kelvin = $&tk
set rs = $&rth_s
set rq = $&rth_q
noise v(vcm_s) vdddut lin 1 1e3 1e3
let noise_ratio_s = onoise_spectrum^2/(4*1.380649e-23*$kelvin*$rs)
echo "noise_ratio_s = $&noise_ratio_s"
noise v(vcm_q) vdddut lin 1 100 100
let noise_ratio_q = onoise_spectrum^2/(4*1.380649e-23*$kelvin*$rq)
echo "noise_ratio_q = $&noise_ratio_q"
.endc
.end
