* small netlist whose cell subckt is never closed

.subckt PM_INVTEST_ASAP7_75t_R%A vss 2 1
c1 1 vss 0.001f $X=0.081 $Y=0.135
r1 2 1 0.5 $w=1.3e-08 $l=2e-08 $layer=M1
.ends

.subckt INVTEST_ASAP7_75t_R VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08
+ W=5.4e-08 nfin=2 $X=0.071 $Y=0.189
x_PM_INVTEST_ASAP7_75t_R%A vss A N_M0_g PM_INVTEST_ASAP7_75t_R%A

.subckt BUFTEST_ASAP7_75t_R VSS VDD A Y
.ends
