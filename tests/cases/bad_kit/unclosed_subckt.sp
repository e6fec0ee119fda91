* a kit netlist whose only subcircuit is never closed
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M1 Y A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
