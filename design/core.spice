* majlo core: ota and capacitor array, the part that is drawn
* the ota output oa and the array's out plates are joined one level up, so the loop bench can break
* the loop between them on the extracted core

.subckt core vdd vss ibias vcm_q j x d r oa out s1
xota vdd vss ibias vcm_q x oa ota
xcap j x d r out s1 vss cap_array
.ends core
