* idle-aggressor net m4_l140_avq, reduced form, delay_rise_opposite at tt
.include BUILD/kit/header_tt.sp
.include BUILD/kit/R/DFFHQNx1_ASAP7_75t_R.sp
.include BUILD/kit/R/DHLx1_ASAP7_75t_R.sp
* The operating point of some flip-flop decks fails at ngspice's first
* iteration limit and converges at 1000. Each gmin step keeps ngspice's own
* limit, because a raised one let gmin stepping take most of a run's CPU.
.option klu noinit itl1=1000 abstol=1e-11

* SUPPLY
vsupply vdd 0 pwl(0p {vdd} 1781p {vdd} 1782p {vdd})

* DRIVERS AND RECEIVERS
vclock_aggressor clock_aggressor 0 pwl(0p 0 19p 0 20p 0 44p {0.96*vdd} 45p {vdd} 119p {vdd} 120p {vdd} 144p {0.04*vdd} 145p 0 899p 0 900p 0 924p {0.96*vdd} 925p {vdd})
vdata_aggressor data_aggressor 0 pwl(0p 0 119p 0 120p 0 129p {0.9*vdd} 130p {vdd})
x_driver_aggressor 0 vdd clock_aggressor data_aggressor aggressor_0 DFFHQNx1_ASAP7_75t_R
vlatch_aggressor latch_clock_aggressor 0 pwl(0p {vdd} 854p {vdd} 855p {vdd} 879p {0.04*vdd} 880p 0)
x_receiver_aggressor 0 vdd latch_clock_aggressor aggressor_25 q_aggressor DHLx1_ASAP7_75t_R
vclock_victim clock_victim 0 pwl(0p 0 19p 0 20p 0 44p {0.96*vdd} 45p {vdd} 119p {vdd} 120p {vdd} 144p {0.04*vdd} 145p 0 899p 0 900p 0 924p {0.96*vdd} 925p {vdd})
vdata_victim data_victim 0 pwl(0p {vdd} 119p {vdd} 120p {vdd} 129p {0.1*vdd} 130p 0)
x_driver_victim 0 vdd clock_victim data_victim victim_0 DFFHQNx1_ASAP7_75t_R
vlatch_victim latch_clock_victim 0 pwl(0p {vdd} 854p {vdd} 855p {vdd} 879p {0.04*vdd} 880p 0)
x_receiver_victim 0 vdd latch_clock_victim victim_25 q_victim DHLx1_ASAP7_75t_R
rhold_quiet quiet_0 0 2000
vlatch_quiet latch_clock_quiet 0 pwl(0p {vdd} 854p {vdd} 855p {vdd} 879p {0.04*vdd} 880p 0)
x_receiver_quiet 0 vdd latch_clock_quiet quiet_2 q_quiet DHLx1_ASAP7_75t_R

* WIRES
r_aggressor_0 aggressor_0 aggressor_1 101.004
r_aggressor_1 aggressor_1 aggressor_2 101.004
r_aggressor_2 aggressor_2 aggressor_3 101.004
r_aggressor_3 aggressor_3 aggressor_4 101.004
r_aggressor_4 aggressor_4 aggressor_5 101.004
r_aggressor_5 aggressor_5 aggressor_6 101.004
r_aggressor_6 aggressor_6 aggressor_7 101.004
r_aggressor_7 aggressor_7 aggressor_8 101.004
r_aggressor_8 aggressor_8 aggressor_9 101.004
r_aggressor_9 aggressor_9 aggressor_10 101.004
r_aggressor_10 aggressor_10 aggressor_11 101.004
r_aggressor_11 aggressor_11 aggressor_12 101.004
r_aggressor_12 aggressor_12 aggressor_13 101.004
r_aggressor_13 aggressor_13 aggressor_14 101.004
r_aggressor_14 aggressor_14 aggressor_15 101.004
r_aggressor_15 aggressor_15 aggressor_16 101.004
r_aggressor_16 aggressor_16 aggressor_17 101.004
r_aggressor_17 aggressor_17 aggressor_18 101.004
r_aggressor_18 aggressor_18 aggressor_19 101.004
r_aggressor_19 aggressor_19 aggressor_20 101.004
r_aggressor_20 aggressor_20 aggressor_21 101.004
r_aggressor_21 aggressor_21 aggressor_22 101.004
r_aggressor_22 aggressor_22 aggressor_23 101.004
r_aggressor_23 aggressor_23 aggressor_24 101.004
r_aggressor_24 aggressor_24 aggressor_25 101.004
r_victim_0 victim_0 victim_1 101.004
r_victim_1 victim_1 victim_2 101.004
r_victim_2 victim_2 victim_3 101.004
r_victim_3 victim_3 victim_4 101.004
r_victim_4 victim_4 victim_5 101.004
r_victim_5 victim_5 victim_6 101.004
r_victim_6 victim_6 victim_7 101.004
r_victim_7 victim_7 victim_8 101.004
r_victim_8 victim_8 victim_9 101.004
r_victim_9 victim_9 victim_10 101.004
r_victim_10 victim_10 victim_11 101.004
r_victim_11 victim_11 victim_12 101.004
r_victim_12 victim_12 victim_13 101.004
r_victim_13 victim_13 victim_14 101.004
r_victim_14 victim_14 victim_15 101.004
r_victim_15 victim_15 victim_16 101.004
r_victim_16 victim_16 victim_17 101.004
r_victim_17 victim_17 victim_18 101.004
r_victim_18 victim_18 victim_19 101.004
r_victim_19 victim_19 victim_20 101.004
r_victim_20 victim_20 victim_21 101.004
r_victim_21 victim_21 victim_22 101.004
r_victim_22 victim_22 victim_23 101.004
r_victim_23 victim_23 victim_24 101.004
r_victim_24 victim_24 victim_25 101.004
r_quiet_0 quiet_0 quiet_1 1262.55
r_quiet_1 quiet_1 quiet_2 1262.55
cg_aggressor_0 aggressor_0 0 0.32816f
cg_aggressor_1 aggressor_1 0 0.656319f
cg_aggressor_2 aggressor_2 0 0.656319f
cg_aggressor_3 aggressor_3 0 0.656319f
cg_aggressor_4 aggressor_4 0 0.656319f
cg_aggressor_5 aggressor_5 0 0.656319f
cg_aggressor_6 aggressor_6 0 0.656319f
cg_aggressor_7 aggressor_7 0 0.656319f
cg_aggressor_8 aggressor_8 0 0.656319f
cg_aggressor_9 aggressor_9 0 0.656319f
cg_aggressor_10 aggressor_10 0 0.656319f
cg_aggressor_11 aggressor_11 0 0.656319f
cg_aggressor_12 aggressor_12 0 0.656319f
cg_aggressor_13 aggressor_13 0 0.656319f
cg_aggressor_14 aggressor_14 0 0.656319f
cg_aggressor_15 aggressor_15 0 0.656319f
cg_aggressor_16 aggressor_16 0 0.656319f
cg_aggressor_17 aggressor_17 0 0.656319f
cg_aggressor_18 aggressor_18 0 0.656319f
cg_aggressor_19 aggressor_19 0 0.656319f
cg_aggressor_20 aggressor_20 0 0.656319f
cg_aggressor_21 aggressor_21 0 0.656319f
cg_aggressor_22 aggressor_22 0 0.656319f
cg_aggressor_23 aggressor_23 0 0.656319f
cg_aggressor_24 aggressor_24 0 0.656319f
cg_aggressor_25 aggressor_25 0 0.32816f
cg_victim_0 victim_0 0 0.215139f
cg_victim_1 victim_1 0 0.430277f
cg_victim_2 victim_2 0 0.430277f
cg_victim_3 victim_3 0 0.430277f
cg_victim_4 victim_4 0 0.430277f
cg_victim_5 victim_5 0 0.430277f
cg_victim_6 victim_6 0 0.430277f
cg_victim_7 victim_7 0 0.430277f
cg_victim_8 victim_8 0 0.430277f
cg_victim_9 victim_9 0 0.430277f
cg_victim_10 victim_10 0 0.430277f
cg_victim_11 victim_11 0 0.430277f
cg_victim_12 victim_12 0 0.430277f
cg_victim_13 victim_13 0 0.430277f
cg_victim_14 victim_14 0 0.430277f
cg_victim_15 victim_15 0 0.430277f
cg_victim_16 victim_16 0 0.430277f
cg_victim_17 victim_17 0 0.430277f
cg_victim_18 victim_18 0 0.430277f
cg_victim_19 victim_19 0 0.430277f
cg_victim_20 victim_20 0 0.430277f
cg_victim_21 victim_21 0 0.430277f
cg_victim_22 victim_22 0 0.430277f
cg_victim_23 victim_23 0 0.430277f
cg_victim_24 victim_24 0 0.430277f
cg_victim_25 victim_25 0 0.215139f
cg_quiet_1 quiet_1 0 16.408f
cc_aggressor_victim_0 aggressor_0 victim_0 0.260225f
cc_aggressor_victim_1 aggressor_1 victim_1 0.52045f
cc_aggressor_victim_2 aggressor_2 victim_2 0.52045f
cc_aggressor_victim_3 aggressor_3 victim_3 0.52045f
cc_aggressor_victim_4 aggressor_4 victim_4 0.52045f
cc_aggressor_victim_5 aggressor_5 victim_5 0.52045f
cc_aggressor_victim_6 aggressor_6 victim_6 0.52045f
cc_aggressor_victim_7 aggressor_7 victim_7 0.52045f
cc_aggressor_victim_8 aggressor_8 victim_8 0.52045f
cc_aggressor_victim_9 aggressor_9 victim_9 0.52045f
cc_aggressor_victim_10 aggressor_10 victim_10 0.52045f
cc_aggressor_victim_11 aggressor_11 victim_11 0.52045f
cc_aggressor_victim_12 aggressor_12 victim_12 0.52045f
cc_aggressor_victim_13 aggressor_13 victim_13 0.52045f
cc_aggressor_victim_14 aggressor_14 victim_14 0.52045f
cc_aggressor_victim_15 aggressor_15 victim_15 0.52045f
cc_aggressor_victim_16 aggressor_16 victim_16 0.52045f
cc_aggressor_victim_17 aggressor_17 victim_17 0.52045f
cc_aggressor_victim_18 aggressor_18 victim_18 0.52045f
cc_aggressor_victim_19 aggressor_19 victim_19 0.52045f
cc_aggressor_victim_20 aggressor_20 victim_20 0.52045f
cc_aggressor_victim_21 aggressor_21 victim_21 0.52045f
cc_aggressor_victim_22 aggressor_22 victim_22 0.52045f
cc_aggressor_victim_23 aggressor_23 victim_23 0.52045f
cc_aggressor_victim_24 aggressor_24 victim_24 0.52045f
cc_aggressor_victim_25 aggressor_25 victim_25 0.260225f
cc_victim_quiet_0 victim_0 quiet_1 0.260225f
cc_victim_quiet_1 victim_1 quiet_1 0.52045f
cc_victim_quiet_2 victim_2 quiet_1 0.52045f
cc_victim_quiet_3 victim_3 quiet_1 0.52045f
cc_victim_quiet_4 victim_4 quiet_1 0.52045f
cc_victim_quiet_5 victim_5 quiet_1 0.52045f
cc_victim_quiet_6 victim_6 quiet_1 0.52045f
cc_victim_quiet_7 victim_7 quiet_1 0.52045f
cc_victim_quiet_8 victim_8 quiet_1 0.52045f
cc_victim_quiet_9 victim_9 quiet_1 0.52045f
cc_victim_quiet_10 victim_10 quiet_1 0.52045f
cc_victim_quiet_11 victim_11 quiet_1 0.52045f
cc_victim_quiet_12 victim_12 quiet_1 0.52045f
cc_victim_quiet_13 victim_13 quiet_1 0.52045f
cc_victim_quiet_14 victim_14 quiet_1 0.52045f
cc_victim_quiet_15 victim_15 quiet_1 0.52045f
cc_victim_quiet_16 victim_16 quiet_1 0.52045f
cc_victim_quiet_17 victim_17 quiet_1 0.52045f
cc_victim_quiet_18 victim_18 quiet_1 0.52045f
cc_victim_quiet_19 victim_19 quiet_1 0.52045f
cc_victim_quiet_20 victim_20 quiet_1 0.52045f
cc_victim_quiet_21 victim_21 quiet_1 0.52045f
cc_victim_quiet_22 victim_22 quiet_1 0.52045f
cc_victim_quiet_23 victim_23 quiet_1 0.52045f
cc_victim_quiet_24 victim_24 quiet_1 0.52045f
cc_victim_quiet_25 victim_25 quiet_1 0.260225f

* ANALYSIS
.nodeset v(aggressor_0)=0.7 v(victim_0)=0 v(quiet_0)=0
.tran 2p 1782p 0 2p
.meas tran level_aggressor_edge find v(aggressor_25) at=900.0p
.meas tran level_aggressor_end find v(aggressor_25) at=1780.0p
.meas tran level_victim_edge find v(victim_25) at=900.0p
.meas tran level_victim_end find v(victim_25) at=1780.0p
.meas tran level_quiet_edge find v(quiet_2) at=900.0p
.meas tran level_quiet_end find v(quiet_2) at=1780.0p
.control
set wr_singlescale
set wr_vecnames
run
wrdata waveforms.txt v(clock_victim) v(aggressor_0) v(aggressor_25) v(victim_0) v(victim_25) v(quiet_0) v(quiet_2)
quit
.endc
.end
