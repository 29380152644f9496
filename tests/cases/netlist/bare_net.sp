* made-up two-input nand whose nmos stack node only transistors reach

.subckt PM_NANDTEST_ASAP7_75t_R%A vss 4 3 1
c1 1 vss 0.001f $X=0.081 $Y=0.135
r1 4 1 0.5 $w=1.3e-08 $l=2e-08 $layer=M1
r2 3 1 0.5 $w=1.3e-08 $l=2e-08 $layer=M1
.ends

.subckt PM_NANDTEST_ASAP7_75t_R%B vss 4 3 1
c1 1 vss 0.001f $X=0.135 $Y=0.135
r1 4 1 0.5 $w=1.3e-08 $l=2e-08 $layer=M1
r2 3 1 0.5 $w=1.3e-08 $l=2e-08 $layer=M1
.ends

.subckt NANDTEST_ASAP7_75t_R VSS VDD A B Y
M0 Y N_M0_g noxref_5 VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 noxref_5 N_M1_g VSS VSS nmos_rvt L=2e-08
+ W=8.1e-08 nfin=3 $X=0.125 $Y=0.027
M2 Y N_M2_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.189
M3 Y N_M3_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125 $Y=0.189
x_PM_NANDTEST_ASAP7_75t_R%A vss A N_M0_g N_M2_g
+ PM_NANDTEST_ASAP7_75t_R%A
x_PM_NANDTEST_ASAP7_75t_R%B vss B N_M1_g N_M3_g PM_NANDTEST_ASAP7_75t_R%B
cc_1 N_M0_g N_M1_g 0.0002f $X=0.098 $Y=0.135
.ends
