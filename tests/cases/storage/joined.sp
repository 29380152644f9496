* two cross-coupled pairs joined by a transmission gate
.subckt JOINED VSS VDD CK CKN
M0 b1 a1 VSS VSS nmos_rvt L=2e-08 nfin=1
M1 b1 a1 VDD VDD pmos_rvt L=2e-08 nfin=1
M2 a1 b1 VSS VSS nmos_rvt L=2e-08 nfin=1
M3 a1 b1 VDD VDD pmos_rvt L=2e-08 nfin=1
M4 b2 a2 VSS VSS nmos_rvt L=2e-08 nfin=1
M5 b2 a2 VDD VDD pmos_rvt L=2e-08 nfin=1
M6 a2 b2 VSS VSS nmos_rvt L=2e-08 nfin=1
M7 a2 b2 VDD VDD pmos_rvt L=2e-08 nfin=1
M8 a1 CK a2 VSS nmos_rvt L=2e-08 nfin=1
M9 a2 CKN a1 VDD pmos_rvt L=2e-08 nfin=1
.ends
