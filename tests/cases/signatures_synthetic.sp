signature readout and share of ones of D on a known bus
.include params.spice
.param tclk={1/1.152e6}

vdda vdda 0 1.8
vd d 0 pulse(0 1.8 {0.3*tclk} 1n 1n {share*tclk - 1n} {tclk})
vdone done 0 pwl(0 0 {done_at} 0 {done_at + 1n} 1)

* one volt a set bit, I until done and Q after
vb0 v0 0 pwl(0 {i0} {done_at} {i0} {done_at + 1n} {q0})
vb1 v1 0 pwl(0 {i1} {done_at} {i1} {done_at + 1n} {q1})
vb2 v2 0 pwl(0 {i2} {done_at} {i2} {done_at + 1n} {q2})
vb3 v3 0 pwl(0 {i3} {done_at} {i3} {done_at + 1n} {q3})
vb4 v4 0 pwl(0 {i4} {done_at} {i4} {done_at + 1n} {q4})
vb5 v5 0 pwl(0 {i5} {done_at} {i5} {done_at + 1n} {q5})
vb6 v6 0 pwl(0 {i6} {done_at} {i6} {done_at + 1n} {q6})
vb7 v7 0 pwl(0 {i7} {done_at} {i7} {done_at + 1n} {q7})
vb8 v8 0 pwl(0 {i8} {done_at} {i8} {done_at + 1n} {q8})
vb9 v9 0 pwl(0 {i9} {done_at} {i9} {done_at + 1n} {q9})
vb10 v10 0 pwl(0 {i10} {done_at} {i10} {done_at + 1n} {q10})
vb11 v11 0 pwl(0 {i11} {done_at} {i11} {done_at + 1n} {q11})
vb12 v12 0 pwl(0 {i12} {done_at} {i12} {done_at + 1n} {q12})
vb13 v13 0 pwl(0 {i13} {done_at} {i13} {done_at + 1n} {q13})
vb14 v14 0 pwl(0 {i14} {done_at} {i14} {done_at + 1n} {q14})
vb15 v15 0 pwl(0 {i15} {done_at} {i15} {done_at + 1n} {q15})
vb16 v16 0 pwl(0 {i16} {done_at} {i16} {done_at + 1n} {q16})
vb17 v17 0 pwl(0 {i17} {done_at} {i17} {done_at + 1n} {q17})

.control
tran 10n 512u 0 200n
.include MEASURE
echo "finished = $&finished"
echo "i11 = $&i11"
echo "i21 = $&i21"
echo "ones_pct = $&ones_pct"
.endc
.end
