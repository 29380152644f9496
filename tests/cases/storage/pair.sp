* cross-coupled inverter pair with an output inverter
.subckt PAIR VSS VDD OUT
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=1
NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=1
NM2 N_M2_d N_M2_g VSS VSS nmos_rvt L=2e-08 nfin=1
NM3 N_M3_d N_M3_g VDD VDD pmos_rvt L=2e-08
+ nfin=1
NM4 OUT N_M4_g VSS VSS nmos_rvt L=2e-08 nfin=2
NM5 OUT N_M5_g VDD VDD pmos_rvt L=2e-08 nfin=2
x_PM_PAIR%A vss N_M0_d N_M1_d N_M2_g N_M3_g N_M4_g N_M5_g PM_PAIR%A
x_PM_PAIR%B vss N_M2_d N_M3_d N_M0_g N_M1_g N_B_1
+ PM_PAIR%B
cc_1 N_M0_d N_M2_d 0.02f
cfloat_1 N_B_1 VSS 0.01f
.ends
.subckt PM_PAIR%A vss 2 3 4 5 6 7
c1 2 vss 0.01f
r1 2 3 1.5
r2 2 4 1.5
r3 4 5 2.0
r4 5 6 2.0
r5 6 7 2.0
.ends
.subckt PM_PAIR%B vss 2 3 4 5 1
c1 1 vss 0.01f
r1 1 2 1.5
r2 1 3 1.5
r3 1 4 2.0
r4 4 5 2.0
.ends
