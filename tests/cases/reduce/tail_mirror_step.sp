* tail_mirror extracted, reference current step
.include kit.spice
.include tail_mirror.spice
vdd vdd 0 {vdd}
iref pm 0 pulse(12.75u 15u 1u 20n 20n 1u 2u)
ri ai 0 40k
r1 a1 0 40k
r2 a2 0 40k
r3 a3 0 40k
ci ai 0 100f
c1 a1 0 100f
c2 a2 0 100f
c3 a3 0 100f
x1 a1 a2 a3 ai pm pm vdd tail_mirror
.tran 1n 4u
.meas tran pm_0900 find v(pm) at=0.9u
.meas tran pm_1010 find v(pm) at=1.01u
.meas tran pm_1500 find v(pm) at=1.5u
.meas tran a1_0900 find v(a1) at=0.9u
.meas tran a1_1010 find v(a1) at=1.01u
.meas tran a1_1030 find v(a1) at=1.03u
.meas tran a1_1500 find v(a1) at=1.5u
.meas tran a1_2030 find v(a1) at=2.03u
.meas tran a2_1030 find v(a2) at=1.03u
.meas tran a3_1030 find v(a3) at=1.03u
.meas tran ai_0900 find v(ai) at=0.9u
.meas tran ai_1030 find v(ai) at=1.03u
.meas tran ai_3500 find v(ai) at=3.5u
.end
