.subckt bench_match rfout load vss lser=3.2n
Xbond rfout wire coil l=1n
Xseries wire load coil l={lser}
.ends bench_match

.subckt bench_load rfout load vss lser=3.2n
Xmatch rfout load vss bench_match lser={lser}
Rterm load vss 50
.ends bench_load
