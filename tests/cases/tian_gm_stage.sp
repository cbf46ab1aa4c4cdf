tian probe on a gm stage with a known loop gain of 8.33 and a pole at 9.55 MHz

* inverting gm stage: 1 mS into 100 kohm and 1 pF, divider of 0.5 back to the input
.subckt stage oa out
g1 oa 0 inn 0 1m
ro oa 0 100k
co oa 0 1p
r1 out inn 10k
r2 inn 0 10k
.ends stage

* same probe as the loop bench: a with voltage injection, b with current injection
xa oa_a out_a stage
va oa_a out_a dc 0 ac 1
xb oa_b out_b stage
vb oa_b out_b dc 0 ac 0
ib 0 oa_b dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 2g
wrdata $outfile v(oa_a) i(va) v(oa_b) i(vb)
.endc
.end
