switch cells: on-resistance, charge injection and leakage

* signal switch over the input range (s_pd, s_set, s_r_out, s_r_cm, steering)
xsig a b vdd 0 vdd 0 sw_phase
va a 0 0.5
eb bsense 0 a 0 1
vsense bsense b 1m

* mid-supply switches, s_j size
xmidj m mj vdd 0 vdd 0 sw_j
emj mjsense 0 m 0 1
vmjsense mjsense mj 1m

* mid-supply switches, s_ug and s_dx sizes
xmidug m mug vdd 0 vdd 0 sw_ug
emug mugsense 0 m 0 1
vmugsense mugsense mug 1m
xmiddx m mdx vdd 0 vdd 0 sw_dx
emdx mdxsense 0 m 0 1
vmdxsense mdxsense mdx 1m
vm m 0 {vdd/2}

* s_dx with its dummy on x, x and d both floating, the sizes of the amp level
* x is Co in series with the j island plus the ota input, d is Ca and CA
xdx x d_dx pug pugb vdd 0 sw_dx
xdxdummy x x pugb pug vdd 0 sw_dx_dummy
cx x 0 880f
cd_dx d_dx 0 1.3p

* s_d_cm with its dummy into vcm_s (3.9 kohm, 10 pF), the sizes of the amp level
xdcm d refd pug pugb vdd 0 sw_phase
xdcmdummy d d pugb pug vdd 0 sw_d_dummy
cd d 0 1.2p
rrefd refdsrc refd 3.9k
crefd refd 0 10p
vrefd refdsrc 0 {vdd/2}

* s_j into vcm_s
xj j refj pug pugb vdd 0 sw_j
cj j 0 2.7p
rrefj refjsrc refj 3.9k
crefj refj 0 10p
vrefj refjsrc 0 {vdd/2}

* x switches and their dummies held off, far ends at both ends of the out swing
xleakug outhi xhi 0 vdd vdd 0 sw_ug
xleakugdummy xhi xhi vdd 0 vdd 0 sw_ug_dummy
xleakdx xhi outhi 0 vdd vdd 0 sw_dx
xleakdxdummy xhi xhi vdd 0 vdd 0 sw_dx_dummy
xleakuglo outlo xlo 0 vdd vdd 0 sw_ug
xleakuglodummy xlo xlo vdd 0 vdd 0 sw_ug_dummy
xleakdxlo xlo outlo 0 vdd vdd 0 sw_dx
xleakdxlodummy xlo xlo vdd 0 vdd 0 sw_dx_dummy
vxhi xhi 0 {vdd/2}
vxlo xlo 0 {vdd/2}
vouthi outhi 0 {vdd/2+0.48}
voutlo outlo 0 {vdd/2-0.48}

* phases, opened at 50 ns with 1 ns edges
vph phsrc 0 pwl(0 {vdd} 50n {vdd} 51n 0)
vphb phbsrc 0 pwl(0 0 50n 0 51n {vdd})
rph phsrc pug 100
rphb phbsrc pugb 100
vdd vdd 0 {vdd}

.control
set num_threads=1

dc va 0.2 1.3 0.01
let ron = 1e-3/abs(i(vsense))/1e3
meas dc ron_kohm max ron
let ronj = 1e-3/abs(i(vmjsense))/1e3
let ronug = 1e-3/abs(i(vmugsense))/1e3
let rondx = 1e-3/abs(i(vmdxsense))/1e3
meas dc ron_mid_j max ronj
meas dc ron_mid_ug max ronug
meas dc ron_mid_dx max rondx
let ron_mid_kohm = max(ron_mid_j, max(ron_mid_ug, ron_mid_dx))
echo "ron_mid_kohm = $&ron_mid_kohm"

tran 0.05n 250n
meas tran vx0 find v(x) at=49n
meas tran vdx0 find v(d_dx) at=49n
meas tran vx1 find v(x) at=240n
meas tran vdx1 find v(d_dx) at=240n
meas tran vd0 find v(d) at=49n
meas tran vd1 find v(d) at=240n
meas tran vj0 find v(j) at=49n
meas tran vj1 find v(j) at=240n
let q_x = 880e-15*(vx1-vx0)*1e15
let q_dx = 1.3e-12*(vdx1-vdx0)*1e15
let q_d = 1.2e-12*(vd1-vd0)*1e15
let q_j = 2.7e-12*(vj1-vj0)*1e15
echo "q_x_fc = $&q_x"
echo "q_dx_d_fc = $&q_dx"
echo "q_d_fc = $&q_d"
echo "q_j_fc = $&q_j"

* off currents from an op at a gmin far below them: the default 1e-12 S across every junction
* is counted as leakage wherever the junctions on x do not pair up between nfets and pfets,
* as in the extracted two-finger pfet of s_ug, about 0.8 pA a junction at mid-supply
option gmin=1e-15
op
let leak = max(abs(i(vxhi)), abs(i(vxlo)))*1e12
echo "leak_pa = $&leak"
.endc
.end
