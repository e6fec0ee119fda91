* a kit netlist with a subcircuit opened inside another
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
.subckt BUFx2_ASAP7_75t_R VSS VDD A Y
M1 Y A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends
