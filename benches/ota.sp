ota open-loop gain, slew, offset, input capacitance and supply current

vsup vdd 0 {vdd}
vcma va 0 {vdd/2} ac 1
vcmq vq 0 {vdd/2}
von on 0 {vdd}
voff off 0 0

* gain across the output range
* The loop is closed through 1 GH at DC and opened by 1 F on inn above a few uHz, so each
* instance sits at its own output level while the ac run sees the bare amplifier.
.subckt gaincell vdd va shift=0
ib vdd ibias 10u
rq va inp 1Meg
cq inp 0 10p
xdut vdd 0 ibias inp inn out ota
vs out fb {shift}
lf fb inn 1G
cf inn 0 1
cl out 0 1.5p
.ends
xg1 vdd va gaincell shift=-0.48
xg2 vdd va gaincell shift=-0.24
xg3 vdd va gaincell shift=0
xg4 vdd va gaincell shift=0.24
xg5 vdd va gaincell shift=0.48

* unity gain for offset and supply current
* The bias source hangs on vddu so that idd includes ibias.
vddu vdd vddu 0
ibu vddu ibu 10u
rqu vq inpu 1Meg
cqu inpu 0 10p
xu vddu 0 ibu inpu ou ou ota
clu ou 0 1.5p

* inn capacitance, output held at mid-supply by an inductor loop
ibn vdd ibn 10u
rqn vq inpn 1Meg
cqn inpn 0 10p
xn vdd 0 ibn inpn innn on1 ota
ln on1 innn 1G
cn innac innn 1
vn innac 0 dc 0 ac 1
cln on1 0 1

* slew, inverting gain of one so that the input pair is driven hard at a fixed common mode
ibs vdd ibs 10u
rqs vq inps 1Meg
cqs inps 0 10p
xs vdd 0 ibs inps inns os ota
cfs os inns 0.5p
rfs os inns 1G
cis inns ss 0.5p
rss ss st 1k
vst st 0 pwl(0 {vdd/2} 0.5u {vdd/2} 0.501u {vdd/2+0.4} 2u {vdd/2+0.4} 2.001u {vdd/2-0.4})
cls os 0 1.5p

.control
set num_threads=1
save all

op
let offset = 1000*(v(ou)-v(inpu))
let idd = 1e6*i(vddu)
echo "offset_mv = $&offset"
echo "idd_ua = $&idd"

* voltage injection, with the gain and capacitance instances
ac dec 40 0.1 2G
let a1 = v(xg1.out)/(v(xg1.inp)-v(xg1.inn))
let a2 = v(xg2.out)/(v(xg2.inp)-v(xg2.inn))
let a3 = v(xg3.out)/(v(xg3.inp)-v(xg3.inn))
let a4 = v(xg4.out)/(v(xg4.inp)-v(xg4.inn))
let a5 = v(xg5.out)/(v(xg5.inp)-v(xg5.inn))
let gmin = db(a1[0])
if db(a2[0]) < gmin
  let gmin = db(a2[0])
end
if db(a3[0]) < gmin
  let gmin = db(a3[0])
end
if db(a4[0]) < gmin
  let gmin = db(a4[0])
end
if db(a5[0]) < gmin
  let gmin = db(a5[0])
end
let a3db = db(a3)
meas ac ugf when a3db=0 fall=1
let ugfm = ugf/1e6
let cinv = 1e15*abs(i(vn))/(2*pi*frequency)
meas ac cin find cinv at=1e6
echo "gain_db = $&gmin"
echo "ugf_mhz = $&ugfm"
echo "cin_ff = $&cin"
* slew, 0.4 V down then 0.8 V up, timed from 20% to 80%
* The 1 F and 1 GH parts stall the transient step control, so they are shrunk first.
alter l.xg1.lf = 1e-9
alter c.xg1.cf = 1e-15
alter l.xg2.lf = 1e-9
alter c.xg2.cf = 1e-15
alter l.xg3.lf = 1e-9
alter c.xg3.cf = 1e-15
alter l.xg4.lf = 1e-9
alter c.xg4.cf = 1e-15
alter l.xg5.lf = 1e-9
alter c.xg5.cf = 1e-15
alter ln = 1e-9
alter cn = 1e-15
alter cln = 1e-12
tran 1n 3.5u
let lo20 = v(vq)[0]-0.08
let lo80 = v(vq)[0]-0.32
let hi20 = v(vq)[0]-0.24
let hi80 = v(vq)[0]+0.24
meas tran tfall trig v(os) val=$&lo20 fall=1 targ v(os) val=$&lo80 fall=1
meas tran trise trig v(os) val=$&hi20 rise=1 targ v(os) val=$&hi80 rise=1
let srfall = 0.24/tfall/1e6
let srrise = 0.48/trise/1e6
let sr = srfall
if srrise < sr
  let sr = srrise
end
echo "slew_fall = $&srfall"
echo "slew_rise = $&srrise"
echo "slew_vus = $&sr"
.endc

.end
