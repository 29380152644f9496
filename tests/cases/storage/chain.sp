* two inverters in a chain
.subckt PM_CHAIN%A vss 2 3 1
c1 1 vss 0.01f
r1 1 2 1.5
r2 1 3 1.5
.ends
.subckt CHAIN VSS VDD IN OUT
NM0 N_M0_d IN VSS VSS nmos_rvt L=2e-08 nfin=1
NM1 N_M1_d IN VDD VDD pmos_rvt L=2e-08 nfin=1
NM2 OUT N_M2_g VSS VSS nmos_rvt L=2e-08 nfin=1
NM3 OUT N_M3_g VDD VDD pmos_rvt L=2e-08 nfin=1
x_PM_CHAIN%A vss N_M0_d N_M1_d N_M2_g N_M3_g N_A_1 PM_CHAIN%A
cfloat_1 N_A_1 VSS 0.01f
.ends
