* ten units from vss to vdd, taps one unit apart, three wiring capacitors
.subckt ladder vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7 r0 r1 r2 r3 r4 r5 r6 r7
X0 vss t7 vss rhigh l=7.52u w=2.6u b=0
X1 t7 t6 vss rhigh l=7.52u w=2.6u b=0
X2 t6 t5 vss rhigh l=7.52u w=2.6u b=0
X3 t5 t4 vss rhigh l=7.52u w=2.6u b=0
X4 t4 t3 vss rhigh l=7.52u w=2.6u b=0
X5 t3 t2 vss rhigh l=7.52u w=2.6u b=0
X6 t2 t1 vss rhigh l=7.52u w=2.6u b=0
X7 t1 t0 vss rhigh l=7.52u w=2.6u b=0
X8 t0 n1 vss rhigh l=7.52u w=2.6u b=0
X9 n1 vdd vss rhigh l=7.52u w=2.6u b=0
X10 vref r0 vss rhigh l=7.52u w=2.6u b=0
X11 t0 vdd cap_cmim l=10u w=10u
C0 n1 vss 1f
C1 t3 vss 2e-15
C2 t5 t4 1.0f
C3 r0 t6 0.5f
.ends ladder
