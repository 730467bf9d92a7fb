* two-capacitor cell with unit arrays and dummies, written for the reduction tests
.subckt pair a b c vss
X0 vss vss cap_cmim l=10u w=10u
X1 a b cap_cmim l=10u w=10u
X2 a b cap_cmim l=10u w=10u
X3 b c cap_cmim l=5u w=5u
X4 a b cap_cmim l=10u w=10u
X5 a b cap_cmim l=10u w=10u
Cw0 a vss 1.5e-15
.ends
