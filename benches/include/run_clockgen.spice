* transient and figures of clockgen_bench.spice
save vddfast i(vsupfast)
save p1fast p1dfast p2fast p2dfast cpfast cpbfast dp2fast dbp2fast
save p1slow p1dslow p2slow p2dslow cpslow cpbslow dp2slow dbp2slow
tran 0.1n 7.1u 0 0.5n

.include $ROOT/benches/include/measure_clockgen.spice
